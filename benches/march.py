#!/usr/bin/env python3
"""Runs the parts of the march side by side, one ngspice thread each, and prints the totals."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARTS = [f"march_{pattern}_{half}" for pattern in ("checkerboard", "inverse", "walking")
         for half in ("low", "high")]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
# the march costs about 150 CPU minutes a corner, so CI runs it at the typical corner alone
CI_CORNERS = ("tt",)


class MarchError(Exception):
    pass


def figures(log_text, names):
    """The last value printed under each name, which must be a number."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MarchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MarchError("not printed: " + ", ".join(missing))
    return found


def check_log(log_text):
    for marker in ("Timestep too small", "simulation(s) aborted", "Error:", "failed!"):
        if marker in log_text:
            raise MarchError(f"ngspice reported '{marker}'")


def combine(results):
    """Totals over the parts: words add up, the power-down levels take their worst."""
    total = {"words_correct": 0.0, "retained_words": 0.0, "vddp_before_wake_v": 0.0,
             "dout_pd_max_v": 0.0}
    for name, values in results.items():
        total["words_correct"] += values["words_correct"]
        if "walking" in name:
            total["retained_words"] += values["retained_words"]
            total["vddp_before_wake_v"] = max(total["vddp_before_wake_v"], values["vddp_before_wake_v"])
            total["dout_pd_max_v"] = max(total["dout_pd_max_v"], values["dout_pd_max_v"])
    return total


def deck_text(part, header, netlist):
    lines = (ROOT / "benches" / f"{part}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def needed(part):
    names = ["words_correct"]
    if "walking" in part:
        names += ["retained_words", "vddp_before_wake_v", "dout_pd_max_v"]
    return names


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CI_CORNERS and os.environ.get("MARCH_ALL_CORNERS") != "1":
        print(f"march: not run at {corner}: it runs at {', '.join(CI_CORNERS)} in CI, "
              "and at other corners with MARCH_ALL_CORNERS=1", file=sys.stderr)
        return 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    environment = dict(os.environ, PDK="ihp-sg13g2")

    runs = {}
    for part in PARTS:
        work = folder / part
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, work / ".spiceinit")
        (work / "run.sp").write_text(deck_text(part, header, netlist))
        log = open(work / "run.log", "w")
        runs[part] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment), log)

    results, failures = {}, []
    for part, (process, log) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        log.close()
        text = (folder / part / "run.log").read_text(errors="replace")
        try:
            if code != 0:
                raise MarchError(f"ngspice exited with {code}")
            check_log(text)
            results[part] = figures(text, needed(part))
        except MarchError as error:
            failures.append(f"{part}: {error}")
        print(f"{part}_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")

    if failures:
        for failure in failures:
            print("march: " + failure, file=sys.stderr)
        return 1
    for name, value in combine(results).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
