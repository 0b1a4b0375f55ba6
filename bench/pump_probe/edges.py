"""Edge times, pulse widths and charge per cycle from the transient's wrdata file."""

import sys

import numpy as np

NAMES = "up dn dummy vctrl trim imeter upb dnb ref fb updrain dndrain".split()
OFFSETS = (0, 0, 5, -5, 20, -20, 1000, -1000, 0)
PERIOD = 4e-9


def crossings(time, values, low, high, threshold):
    window = (time > low) & (time < high)
    t, v = time[window], values[window] - threshold
    index = np.nonzero(v[:-1] * v[1:] < 0)[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def main(path, vdd):
    data = np.loadtxt(path)
    time = data[:, 0]
    trace = {name: data[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    for cycle, offset in enumerate(OFFSETS):
        base = (cycle + 1) * PERIOD
        low, high = base - 1.4e-9, base + 2.6e-9
        window = (time > low) & (time < high)
        charge = np.trapezoid(trace["imeter"][window], time[window])
        ref = crossings(time, trace["ref"], low, high, vdd / 2)[0]
        fb = crossings(time, trace["fb"], low, high, vdd / 2)[0]
        up = crossings(time, trace["up"], low, high, vdd / 2)
        dn = crossings(time, trace["dn"], low, high, vdd / 2)
        print(f"offset {offset:6d} ps  fb-ref {(fb - ref) * 1e12:7.1f} ps  "
              f"up {np.round((up - base) * 1e12, 1)}  dn {np.round((dn - base) * 1e12, 1)}  "
              f"charge {charge * 1e15:8.3f} fC  dummy {trace['dummy'][window].min():.3f}..{trace['dummy'][window].max():.3f}")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) > 2 else 0.7)
