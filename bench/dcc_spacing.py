#!/usr/bin/env python3
"""Rising-edge spacing at the lane inputs with duty codes 0 and 31 on alternate paths, run by signoff as the command bench 'dcc'.

The duty corrector must move only the falling edge, so the spacing of rising edges must not follow the codes.
The ring runs in band 34 at the preset voltage at every corner: 4.05 GHz at tt, 2.91 GHz at ss_hot and 5.63 GHz at
ff_cold. Runs in range on a copy (4.48 GHz at ss_hot, 3.48 GHz at ff_cold) moved the spacing by at most 0.007 ps
with codes from 0 to 28 on alternate paths, so one band serves.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import phases  # noqa: E402

BAND = 34
CODES = (0, 31) * 4
# the window is four periods of this length, which holds four whole periods at ss_hot (2.91 GHz)
PERIOD = 1 / 2.8e9


def main():
    env = phases.environment()
    deck = phases.Deck(env, phases.read_cells(env))
    preset = 0.325 * deck.vdd / 0.70
    mixed = phases.fixed(deck, Path(env["dir"]), None, BAND, preset, PERIOD, CODES, "mixed")
    duty, spacing, period = mixed["duty"], mixed["spacing"], mixed["period"]
    print(f"frequency: {1 / period / 1e9:.4f} GHz")
    print("duty by path: " + " ".join(f"{value * 100:.2f}" for value in duty))
    print(f"spacing_mixed_ps = {spacing * 1e12:.4f}")
    print(f"duty_code0_pct = {np.mean(duty[0::2]) * 100:.3f}")
    print(f"duty_code31_pct = {np.mean(duty[1::2]) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (phases.BenchError, ValueError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
