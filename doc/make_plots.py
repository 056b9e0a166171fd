#!/usr/bin/env python3
"""Draws the datasheet plots from the run folders of a sign-off run and from the model."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from measure.waves import read_waves  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CODES = range(8)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)


def butterfly(run):
    data = np.loadtxt(run / "read.data", skiprows=1)
    sweep, qb_read, q_read = data[:, 0], data[:, 1], data[:, 2]
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(sweep, qb_read, label="QB with Q held")
    axes.plot(q_read, sweep, label="Q with QB held")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("read butterfly, RWL high, bitlines at VDD")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_aspect("equal")
    save(figure, "butterfly_tt.png")


def write_curves(run):
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    for name, label in (("write_q_low", "BL low"), ("write_qb_low", "BLB low")):
        data = np.loadtxt(run / f"{name}.data", skiprows=1)
        axes.plot(data[:, 0], data[:, 1], label=f"QB against Q, {label}")
        axes.plot(data[:, 2], data[:, 0], linestyle="--", label=f"Q against QB, {label}")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("write-mode curves, WWL high")
    axes.legend(loc="upper right", fontsize=7)
    axes.set_aspect("equal")
    save(figure, "write_curves_tt.png")


def trim_figures(log):
    text = log.read_text()
    figures = {}
    for name in ("split_mv", "access_ns"):
        values = []
        for code in CODES:
            found = re.search(rf"code{code}_{name} = (\S+)", text)
            if found is None:
                raise SystemExit(f"{log}: no code{code}_{name}")
            values.append(float(found.group(1)))
        figures[name] = values
    return figures


def model_rows(path):
    rows = {}
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            rows[(row["corner"], int(row["code"]))] = {key: float(value) for key, value in row.items()
                                                       if key not in ("corner", "code")}
    return rows


def trim(spec, model):
    figure, (split_axes, access_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        simulated = trim_figures(spec / "trim" / corner / "post.log")
        split_axes.plot(CODES, simulated["split_mv"], "o", color=color, label=f"{corner} transistors")
        access_axes.plot(CODES, simulated["access_ns"], "o", color=color, label=f"{corner} transistors")
        if model:
            split_axes.plot(CODES, [model[(corner, code)]["split_mv"] for code in CODES], "-", color=color,
                            label=f"{corner} model")
            access_axes.plot(CODES, [model[(corner, code)]["access_ns"] for code in CODES], "-",
                             color=color, label=f"{corner} model")
    split_axes.axhline(50, color="black", linestyle=":")
    split_axes.set_xlabel("TRIM code")
    split_axes.set_ylabel("bitline split at SAE (mV)")
    access_axes.set_xlabel("TRIM code")
    access_axes.set_ylabel("read access (ns)")
    access_axes.legend(fontsize=6, ncol=2)
    save(figure, "trim.png")


def failure(model):
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        values = [max(model[(corner, code)]["p_fail_word"], 1e-30) for code in CODES]
        axes.semilogy(CODES, values, "o-", color=f"C{index}", label=corner)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("read-failure probability of a word")
    axes.set_ylim(1e-30, 1)
    axes.legend(fontsize=8)
    save(figure, "read_failure.png")


def wakeup(run):
    waves = read_waves(run / "waves.data")
    time = waves.time * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in (("v(clk)", "CLK"), ("v(xsram.sleep)", "SLEEP"), ("v(xsram.vddp)", "VDDP"),
                        ("v(dout0)", "DOUT[0]")):
        axes.plot(time, waves[name], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_xlim(time[-1] - 60, time[-1])
    axes.legend(fontsize=8, loc="center left")
    axes.set_title("wake-up at tt")
    save(figure, "wakeup_tt.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off folder, such as build/signoff/ebepacketsram")
    parser.add_argument("--model", type=Path, help="the table that make model writes")
    args = parser.parse_args()
    spec = args.run / "spec"
    model = model_rows(args.model) if args.model else None
    butterfly(spec / "cell_margins" / "tt_sample_1")
    write_curves(spec / "cell_margins" / "tt_sample_1")
    trim(spec, model)
    if model:
        failure(model)
    wakeup(spec / "wakeup" / "tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
