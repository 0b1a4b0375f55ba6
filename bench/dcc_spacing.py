#!/usr/bin/env python3
"""Rising-edge spacing at the lane inputs with duty codes 0 and 31 on alternate paths, run by signoff as the command bench 'dcc'.

The duty corrector must move only the falling edge, so the spacing of rising edges must not follow the codes.
The ring runs in band 34 at the preset voltage, which is near 4.5 GHz at tt.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from loop import measure, waves  # noqa: E402

BAND = 34
CODES = (0, 31, 0, 31, 0, 31, 0, 31)
STOP = 6e-9
SETTLED = 3.5e-9


def main():
    env = loop.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    clocks = [f"v(clk{k})" for k in range(8)]
    text = loop.top(env, BAND, 0.325 * vdd / 0.70, loop=False, stop=STOP, codes=CODES, saved=" ".join(clocks))
    data = waves.read_wrdata(loop.simulate(folder, "dcc", text), clocks)
    time = data["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise loop.BenchError(f"the run stopped at {time[-1]:.4g} s")

    rises = [measure.crossings(time, data[name], vdd / 2) for name in clocks]
    falls = [measure.crossings(time, data[name], vdd / 2, rising=False) for name in clocks]
    rises = [edges[edges > SETTLED] for edges in rises]
    period = 1 / np.mean([measure.frequency(edges) for edges in rises])
    worst = measure.spacing_error(rises, period)
    duty = [measure.duty_cycle(rise, fall, period) * 100 for rise, fall in zip(rises, falls)]
    print(f"frequency: {1 / period / 1e9:.4f} GHz")
    print("duty by path: " + " ".join(f"{value:.2f}" for value in duty))
    print(f"spacing_mixed_ps = {worst * 1e12:.4f}")
    print(f"duty_code0_pct = {np.mean(duty[0::2]):.3f}")
    print(f"duty_code31_pct = {np.mean(duty[1::2]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, ValueError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
