#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import noise  # noqa: E402

SOURCES = ["ring_thermal", "ring_flicker", "vtoi", "resistor", "pump", "reference", "phase_generator", "divider",
           "total"]
LABELS = {"ring_thermal": "ring, white", "ring_flicker": "ring, flicker", "vtoi": "V-to-I and bias",
          "resistor": "filter resistor", "pump": "pump", "reference": "reference floor",
          "phase_generator": "phase generator", "divider": "divider and detector", "total": "sum"}


def main(argv):
    parser = argparse.ArgumentParser(description="plot the phase noise estimate of a model bench run by source")
    parser.add_argument("table", type=Path, help="phase_noise.txt in the bench's work folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    table = noise.read_columns(args.table, ["frequency", *SOURCES])
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for name in SOURCES:
        axes.semilogx(table["frequency"], table[name], label=LABELS[name],
                      color="black" if name == "total" else None, linewidth=1.0,
                      linestyle="--" if name == "total" else "-")
    axes.axvspan(1e6, 1e8, color="0.92", zorder=0)
    axes.set_xlim(1e5, 1e9)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, "estimate from simulated sensitivities and device noise", fontsize=6, ha="right",
                va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
