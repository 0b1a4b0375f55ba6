#!/usr/bin/env python3
"""Plot the lock transient of the loop bench's settling run: phase error per reference cycle and the control voltage."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import waves  # noqa: E402


def read_errors(path):
    """The bench's table of reference edge time, phase error and feedback edge count, one row a cycle."""
    with open(path) as handle:
        if handle.readline().split() != ["time", "error", "count"]:
            raise ValueError(f"{path}: not a phase error table")
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    return table[:, 0], table[:, 1]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder, holding loop.txt and phase_errors.txt")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    data = waves.read_wrdata(args.folder / "loop.txt", ["v(vctrl)"])
    edges, errors = read_errors(args.folder / "phase_errors.txt")
    time = data["time"]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(edges * 1e9, errors * 1e12, ".", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    step = max(1, len(time) // 4000)
    lower.plot(time[::step] * 1e9, data["v(vctrl)"][::step] * 1e3, linewidth=0.8)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
