#!/usr/bin/env python3
"""Access, split and read-failure probability at every trim code and corner, from the model alone."""

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import read  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
PARAMETERS = ROOT / "model" / "parameters.json"
RUNS = ROOT / "build" / "model" / "runs" / "spec" / "model"
OUT = ROOT / "build" / "model"


def load(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise read.ModelError(f"{path}: {error}") from None
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict):
        raise read.ModelError(f"{path}: no corners")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise read.ModelError(f"{path}: no parameters for {', '.join(missing)}")
    return corners


def gather(runs):
    """One parameter table from the last bench run's folder of each corner."""
    corners = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "model_parameters.json"
        try:
            corners[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise read.ModelError(f"{path}: {error}") from None
    return {"note": "written by model/table.py --gather from the model bench's runs, do not edit",
            "runs": str(runs),
            "corners": corners}


def rows(corners):
    table = []
    for corner in CORNERS:
        for code in range(read.TRIM_CODES):
            result = read.predict(corners[corner], code)
            table.append({"corner": corner, "code": code, "access_ns": result["access"] * 1e9,
                          "split_mv": result["split"] * 1e3, "p_fail_column": result["column_failure"],
                          "p_fail_word": result["word_failure"]})
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--gather", type=Path, nargs="?", const=RUNS,
                        help="rewrite the parameter table from the bench runs in this folder first")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    try:
        if args.gather:
            args.parameters.write_text(json.dumps(gather(args.gather), indent=1) + "\n")
        table = rows(load(args.parameters))
    except read.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "model.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    print(f"{'corner':6} {'code':>4} {'access ns':>10} {'split mV':>9} {'column fail':>12} {'word fail':>10}")
    for row in table:
        print(f"{row['corner']:6} {row['code']:4d} {row['access_ns']:10.3f} {row['split_mv']:9.1f} "
              f"{row['p_fail_column']:12.3g} {row['p_fail_word']:10.3g}")
    print(f"parameters from {args.parameters}, table in {args.out / 'model.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
