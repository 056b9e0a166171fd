#!/usr/bin/env python3
"""Figures of a whole-macro deck, from its waves and the schedule typed out beside it."""

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import macro  # noqa: E402
from measure.waves import WaveError, read_waves  # noqa: E402

NS = 1e-9


def row_cells(row):
    return [f"v(xsram.xarray.xcol{column}.xcell{row}.q)" for column in range(macro.WORD_BITS)]


def figures(bench, schedule, waves, supply):
    period = schedule["period_ns"] * NS
    reads = [macro.Read(read["edge_ns"] * NS, read["word"], read["previous"], read["code"])
             for read in schedule["reads"]]
    down = schedule.get("power_down")
    down = None if down is None else (down[0] * NS, down[1] * NS)
    if bench == "trim":
        return macro.trim_figures(waves, reads, supply, period)
    if bench == "wakeup":
        if len(reads) != 1 or down is None:
            raise WaveError("the wake-up schedule needs one read after one power-down")
        return macro.wakeup_figures(waves, reads[0], supply, period, down)
    if bench == "energy":
        patterns = {}
        for name, pattern in schedule["patterns"].items():
            writes = [(write["edge_ns"] * NS, write["word"], row_cells(write["row"]))
                      for write in pattern["writes"]]
            window = [edge * NS for edge in pattern["window_ns"]]
            patterns[name] = macro.energy_figures(waves, window, writes, supply, period, schedule["blocks"])
        figures = macro.write_patterns(patterns)
        read_window = [edge * NS for edge in schedule["read_window_ns"]]
        figures.update(macro.read_energy_figures(waves, read_window, reads, supply, period, schedule["blocks"]))
        return figures
    if bench == "leakage":
        return macro.leakage_figures(waves, [edge * NS for edge in schedule["window_ns"]], supply,
                                     schedule["blocks"])
    raise WaveError(f"no figures for bench {bench}")


def main():
    if len(sys.argv) != 2:
        print("usage: macro_post.py BENCH", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        schedule = json.loads((ROOT / "build" / "benches" / f"{bench}.json").read_text())
        values = figures(bench, schedule, read_waves(folder / "waves.data"), supply)
    except (KeyError, ValueError, OSError, WaveError) as error:
        print(f"macro_post {bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
