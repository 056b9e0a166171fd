#!/usr/bin/env python3
"""Draws the datasheet plots from the run folders of a sign-off run."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def butterfly(run, output):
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
    figure.tight_layout()
    figure.savefig(output)


def trim(log, output):
    text = log.read_text()
    split = [float(re.search(rf"code{code}_split_mv = (\S+)", text).group(1)) for code in range(8)]
    access = [float(re.search(rf"code{code}_access_ns = (\S+)", text).group(1)) for code in range(8)]
    figure, split_axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    split_axes.plot(range(8), split, "o-", color="tab:blue")
    split_axes.axhline(50, color="tab:blue", linestyle=":")
    split_axes.set_xlabel("TRIM code")
    split_axes.set_ylabel("bitline split at SAE (mV)", color="tab:blue")
    access_axes = split_axes.twinx()
    access_axes.plot(range(8), access, "s-", color="tab:red")
    access_axes.set_ylabel("read access (ns)", color="tab:red")
    split_axes.set_title("trim sweep")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--margins", type=Path, required=True, help="a cell_margins run folder")
    parser.add_argument("--trim", type=Path, required=True, help="the run.log of a trim run")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    butterfly(args.margins, HERE / f"butterfly_{args.corner}.png")
    trim(args.trim, HERE / f"trim_{args.corner}.png")


if __name__ == "__main__":
    main()
