#!/usr/bin/env python3
"""Write the synthetic ring waveforms that tests/test_tuning.py reads.

The files are tuning_two_windows.txt, tuning_eight_phases.txt, tuning_eight_phases_nodes.txt,
tuning_plate_recovery.txt, tuning_stopped_short.txt, tuning_no_swing.txt and tuning_garbled.txt, in the form
ngspice wrdata gives with
wr_singlescale and wr_vecnames. They are written to the folder given as the only
argument, or next to this script. The reader takes the first line as the vector
names, so the files cannot say in themselves that they are generated.
"""

import sys
from pathlib import Path

import numpy as np

STEP = 4e-12
POINTS = 651
SWITCH = 1.3e-9
FREQUENCIES = (4.0e9, 3.6e9)
RAILS = (0.48, 0.47)
CURRENTS = (-1.2e-3, -1.1e-3)
PHASES = 8
STOPPED_POINTS = 500
FLAT = 0.02
GARBLED_POINT = 39
# lowest and highest level of each node before and after SWITCH
NODE_LEVELS = {
    "v(xring.xbank0.bot0)": ((0.10, 0.50), (-0.10, 0.60)),
    "v(xphasegen.xdcc0.m)": ((-0.12, 0.66), (0.02, 0.72)),
}

# plates of bits 0 and 1: bit 0 turns off at 0.6 ns and on at 1.5 ns, bit 1 turns on at 0.6 ns and off at 1.9 ns.
# An off plate recovers as HOLD_LEVEL - depth exp(-t / tau) from its turn-off, with one deeper bank each.
HOLD_LEVEL = 0.35
ON_LEVEL = 0.10
# bit 0 after it turns on again, lower than any recovery, so that a reading past the turn-on shows
LATE_LEVEL = -0.40
RECOVERY = {0: (0.6e-9, 1.5e-9, 0.5e-9, 0.5, 3, 0.6), 1: (1.9e-9, None, 0.25e-9, 0.6, 6, 0.7)}


def text(names, columns):
    lines = [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines) + "\n"


def supply(time):
    first = time < SWITCH
    return np.where(first, RAILS[0], RAILS[1]), np.where(first, CURRENTS[0], CURRENTS[1])


def swing(phase):
    return 0.25 + 0.25 * np.sin(phase)


def single_phase_cases():
    time = STEP * np.arange(POINTS)
    frequency = np.where(time < SWITCH, *FREQUENCIES)
    phase = np.concatenate([[0.0], np.cumsum(2 * np.pi * frequency[:-1] * np.diff(time))])
    rail, current = supply(time)
    names = ["time", "v(ph0)", "v(xring.vring)", "i(vddr)"]

    two_windows = text(names, [time, swing(phase), rail, current])
    lines = two_windows.splitlines(keepends=True)
    stopped = "".join(lines[:1 + STOPPED_POINTS])

    # damage the time field, so the line still has its four fields
    lines[1 + GARBLED_POINT] = lines[1 + GARBLED_POINT].replace("e", "x", 1)

    return {
        "tuning_two_windows.txt": two_windows,
        "tuning_stopped_short.txt": stopped,
        "tuning_no_swing.txt": text(names, [time, np.full(POINTS, FLAT), rail, current]),
        "tuning_garbled.txt": "".join(lines),
    }


def eight_phase_case():
    # these phases are the closed form at the times as written, not the summed phase above,
    # and the two round differently in the last digit
    time = np.round(STEP * np.arange(POINTS), 15)
    cycles = FREQUENCIES[0] * np.minimum(time, SWITCH) + FREQUENCIES[1] * np.maximum(time - SWITCH, 0)
    phases = [swing(2 * np.pi * (cycles - k / PHASES)) for k in range(PHASES)]
    rail, current = supply(time)
    names = ["time"] + [f"v(ph{k})" for k in range(PHASES)] + ["v(xring.vring)", "i(vddr)"]
    nodes = []
    for first, second in NODE_LEVELS.values():
        low = np.where(time < SWITCH, first[0], second[0])
        high = np.where(time < SWITCH, first[1], second[1])
        nodes.append((low + high) / 2 + (high - low) / 2 * np.sin(2 * np.pi * FREQUENCIES[0] * time))
    return {"tuning_eight_phases.txt": text(names, [time, *phases, rail, current]),
            "tuning_eight_phases_nodes.txt": text(["time", *NODE_LEVELS], [time, *nodes])}


def plate_recovery_case():
    time = np.round(STEP * np.arange(POINTS), 15)
    names, columns = ["time"], [time]
    for bank in range(PHASES):
        for bit, (off, on, tau, depth, deep_bank, deep) in RECOVERY.items():
            depth = deep if bank == deep_bank else depth
            recovery = HOLD_LEVEL - depth * np.exp(-np.maximum(time - off, 0) / tau)
            if bit == 0:
                level = np.where(time < off, ON_LEVEL, np.where(time > on, LATE_LEVEL, recovery))
            else:
                level = np.where(time < 0.6e-9, HOLD_LEVEL, np.where(time < off, ON_LEVEL, recovery))
            names.append(f"v(xring.xbank{bank}.bot{bit})")
            columns.append(level)
    return {"tuning_plate_recovery.txt": text(names, columns)}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    for name, content in {**single_phase_cases(), **eight_phase_case(), **plate_recovery_case()}.items():
        (folder / name).write_text(content)


if __name__ == "__main__":
    main()
