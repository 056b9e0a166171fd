#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# keep numpy's blas on one thread, because its idle workers spin on every
# core while the runs go in parallel
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import CurveError, lobes, read_curves, read_snm, write_margin  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CurveError(f"{name} is not set")
    return value


def measure(folder, supply):
    curves = {}
    for mode in ("read", "write_q_low", "write_qb_low"):
        path = folder / f"{mode}.data"
        curves[mode] = read_curves(path, supply)
        try:
            lobes(curves[mode])
        except CurveError as error:
            raise CurveError(f"{path}: {error}") from None

    snm = read_snm(curves["read"])
    margin = write_margin(curves["write_q_low"], curves["write_qb_low"])
    return snm, margin


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            supply = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise CurveError("SIGNOFF_VDD is not a number") from None
        snm, margin = measure(folder, supply)
    except CurveError as error:
        print(f"cell_margins_post: {error}", file=sys.stderr)
        return 1

    print(f"read_snm_mv = {snm * 1e3:.1f}")
    print(f"write_margin_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
