#!/usr/bin/env python3
"""Plot the lock transient of one loop bench run: phase error per reference cycle and the control voltage."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import measure, waves  # noqa: E402

PERIOD = 4e-9


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, help="the loop run's joined waveforms (loop.txt in the bench's folder)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)

    data = waves.read_wrdata(args.waves, ["v(ref)", "v(fb)", "v(vctrl)"])
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], args.vdd / 2)
    fb = measure.crossings(time, data["v(fb)"], args.vdd / 2)
    errors, counts = measure.phase_errors(ref, fb, PERIOD, record=(time[0], time[-1]))
    window = ref[(ref - PERIOD / 2 >= time[0]) & (ref + PERIOD / 2 <= time[-1])]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(window * 1e9, errors * 1e12, ".", markersize=3)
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
    main(sys.argv[1:])
