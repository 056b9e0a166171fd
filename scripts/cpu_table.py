#!/usr/bin/env python3
"""Prints the CPU time of each bench of a sign-off run as a Markdown table.

Deck runs report ngspice's own analysis time (rusage) in run.log; command benches
print NAME_cpu_s figures of their own in command.log.
"""

import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
COMMAND = re.compile(r"^(?:\w+_)?cpu_s = (\S+)", re.M)


class TableError(Exception):
    pass


def run_seconds(folder):
    """CPU seconds of one run folder, or None where it reports none."""
    command = folder / "command.log"
    if command.exists():
        found = COMMAND.findall(command.read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    log = folder / "run.log"
    if log.exists():
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    return None


def bench_times(spec):
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs[run.name] = run_seconds(run)
        if runs:
            benches[bench.name] = runs
    if not benches:
        raise TableError(f"{spec}: no bench folders")
    return benches


def table(benches):
    lines = ["| bench | runs | CPU-min | largest run (CPU-min) |", "|---|---|---|---|"]
    total = 0.0
    for name, runs in benches.items():
        missing = [run for run, seconds in runs.items() if seconds is None]
        if missing:
            lines.append(f"| {name} | {len(runs)} | not reported by {', '.join(missing[:3])} | |")
            continue
        seconds = sum(runs.values())
        total += seconds
        largest = max(runs, key=runs.get)
        lines.append(f"| {name} | {len(runs)} | {seconds / 60:.1f} | {runs[largest] / 60:.1f} ({largest}) |")
    lines.append(f"| all reported | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off folder, such as build/signoff/ebepacketsram")
    args = parser.parse_args()
    try:
        print(table(bench_times(args.run / "spec")))
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
