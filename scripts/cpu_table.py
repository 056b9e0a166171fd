#!/usr/bin/env python3
"""Prints the CPU time of each bench of a sign-off run as a Markdown table.

Deck runs leave ngspice.stat, the kernel's /proc stat line of their ngspice process copied at the
end of the deck, whose user and system times (fields 14 and 15, in clock ticks) are the run's CPU
time. ngspice's own "Total analysis time" is elapsed time, which also counts the time a run waits
for a core, so it is not used. Command benches print NAME_cpu_s figures of their own in command.log.
"""

import argparse
import os
import re
import sys
from pathlib import Path

# the stat line: pid, the command in parentheses, then the fields from the state on
STAT = re.compile(r"^\d+ \(.*\) (.+)$")
COMMAND = re.compile(r"^(?:\w+_)?cpu_s = (\S+)", re.M)


class TableError(Exception):
    pass


def run_seconds(folder):
    """CPU seconds of one run folder, or None where it reports none."""
    command = folder / "command.log"
    if command.exists():
        found = COMMAND.findall(command.read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    stat = folder / "ngspice.stat"
    if stat.exists():
        return stat_seconds(stat.read_text(errors="replace"), os.sysconf("SC_CLK_TCK"))
    return None


def stat_seconds(text, ticks_per_second):
    """User plus system seconds from a /proc stat line."""
    match = STAT.match(text.strip())
    fields = match.group(1).split() if match else []
    # fields 14 and 15 of the line are the 12th and 13th after the command
    if len(fields) < 13 or not fields[11].isdigit() or not fields[12].isdigit():
        raise TableError(f"not a /proc stat line: {text.strip()[:60]!r}")
    return (int(fields[11]) + int(fields[12])) / ticks_per_second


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
