#!/usr/bin/env python3
"""Plot the tuning curves of one tuning bench run: ring frequency against vctrl for each band it simulated."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

import tuning  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="tuning.csv in the bench's folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    curves = tuning.curves_of(tuning.read_table(args.table))
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for band, (voltages, frequencies) in sorted(curves.items()):
        axes.plot(voltages * 1e3, frequencies / 1e9, "-", color="tab:blue", linewidth=0.7, marker=".", markersize=3)
        axes.annotate(str(band), (voltages[-1] * 1e3, frequencies[-1] / 1e9), fontsize=5, xytext=(2, 0),
                      textcoords="offset points", va="center")
    for edge in (tuning.LOW_HZ, tuning.HIGH_HZ):
        axes.axhline(edge / 1e9, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (mV)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xlim(tuning.CLAMP[0] * 1e3 - 5, tuning.CLAMP[1] * 1e3 + 20)
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main(sys.argv[1:])
