#!/usr/bin/env python3
"""Runs the three parts of the march side by side, one ngspice thread each, and prints the totals."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.macro import Read, march_figures  # noqa: E402
from measure.waves import WaveError, read_waves  # noqa: E402
from make_decks import deck_path, deck_text as filled_deck  # noqa: E402

DECKS = ROOT / "benches"
SCHEDULES = ROOT / "build" / "benches"
# the checkerboard and its inverse, each over the other, and the walking ones over power-down
PARTS = ["march_checkerboard", "march_inverse", "march_retention"]
# the kit ships slow, typical and fast cell libraries only, and the skewed corners run at
# 1.08 V like the slow one
LIBRARIES = {"tt": "typ", "ss": "slow", "ff": "fast", "sf": "slow", "fs": "slow"}
LOG_ERRORS = ("Timestep too small", "simulation(s) aborted", "Error", "failed!")


class MarchError(Exception):
    pass


def check_log(text):
    for marker in LOG_ERRORS:
        if marker in text:
            raise MarchError(f"ngspice reported '{marker}'")


def schedule(part):
    path = SCHEDULES / f"{part}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MarchError(f"{path}: {error}") from None
    reads = [Read(read["edge_ns"] * 1e-9, read["word"]) for read in data["reads"]]
    down = data.get("power_down")
    return data["period_ns"] * 1e-9, reads, None if down is None else (down[0] * 1e-9, down[1] * 1e-9)


def deck_text(part, header, netlist, library):
    path = deck_path(part, DECKS)
    try:
        lines = filled_deck(part, path).splitlines()
    except OSError as error:
        raise MarchError(f"{path}: {error.strerror}") from None
    body = [line.replace("$ROOT", str(ROOT)).replace("{library}", library) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def measure(folder, part, supply):
    period, reads, power_down = schedule(part)
    check_log((folder / "run.log").read_text(errors="replace"))
    try:
        return march_figures(read_waves(folder / "waves.data"), reads, supply, period, power_down)
    except WaveError as error:
        raise MarchError(str(error)) from None


def combine(results):
    """Totals over the parts: words add up, the power-down levels come from the part that has one."""
    total = {"words_correct": 0}
    for values in results.values():
        total["words_correct"] += values["words_correct"]
        for name in ("retained_words", "vddp_before_wake_v", "dout_pd_max_v"):
            if name in values:
                if name in total:
                    raise MarchError(f"two parts print {name}")
                total[name] = values[name]
    if "retained_words" not in total:
        raise MarchError("no part went through power-down")
    return total


def main():
    corner = os.environ.get("SIGNOFF_PROCESS", "")
    if corner not in LIBRARIES:
        print(f"march: no cell library for process '{corner}'", file=sys.stderr)
        return 1
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"march: environment: {error}", file=sys.stderr)
        return 1
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    environment = dict(os.environ, PDK="ihp-sg13g2")

    runs, failures = {}, []
    for part in PARTS:
        work = folder / part
        work.mkdir(parents=True, exist_ok=True)
        try:
            (work / "run.sp").write_text(deck_text(part, header, netlist, LIBRARIES[corner]))
        except MarchError as error:
            failures.append(f"{part}: {error}")
            continue
        shutil.copy(spiceinit, work / ".spiceinit")
        log = open(work / "run.log", "w")
        runs[part] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment), log)

    results = {}
    for part, (process, log) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        print(f"{part}_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
        try:
            if process.returncode != 0:
                raise MarchError(f"ngspice exited with {process.returncode}")
            results[part] = measure(folder / part, part, supply)
        except MarchError as error:
            failures.append(f"{part}: {error}")

    try:
        if failures:
            raise MarchError("; ".join(failures))
        total = combine(results)
    except MarchError as error:
        print(f"march: {error}", file=sys.stderr)
        return 1
    for name, value in total.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
