#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float = 80e-6
    r: float = 3.6e3
    c1: float = 43e-12
    c2: float = 1.43e-12
    kvco: float = 0.40 * 4.5e9
    n: int = 18
    fref: float = 250e6

    def scaled(self, rscale=1.0, cscale=1.0, gain=1.0):
        return replace(self, r=self.r * rscale, c1=self.c1 * cscale,
                       c2=self.c2 * cscale, kvco=self.kvco * gain)


def filter_impedance(loop, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    series = loop.r + 1 / (s * loop.c1)
    return series / (1 + s * loop.c2 * series)


def open_loop(loop, f):
    """Loop gain from PFD phase error around to divided phase.

    The PFD and pump give Icp/(2 pi) per radian, the ring 2 pi Kvco/s, and
    the pump acts half a reference period late on average.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    delay = np.exp(-s / (2 * loop.fref))
    return loop.icp / (2 * math.pi) * filter_impedance(loop, f) * 2 * math.pi * loop.kvco / s / loop.n * delay


def closed_loop(loop, f):
    """Output phase over reference phase, divided by N."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def _bisect(function, low, high, count=200):
    # geometric bisection on a sign change of function
    flow = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        fmiddle = function(middle)
        if (fmiddle > 0) == (flow > 0):
            low, flow = middle, fmiddle
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)


def crossover(loop):
    """Frequency in Hz at which the open-loop gain falls through 1."""
    def excess(f):
        return abs(open_loop(loop, f)) - 1
    grid = np.logspace(3, 10, 701)
    above = np.abs(open_loop(loop, grid)) >= 1
    last = np.nonzero(above)[0]
    if last.size == 0 or last[-1] == grid.size - 1:
        raise ValueError("no crossover between 1 kHz and 10 GHz")
    index = last[-1]
    return _bisect(excess, grid[index], grid[index + 1])


def phase_margin(loop):
    """Degrees of phase above -180 at the crossover."""
    angle = np.angle(open_loop(loop, crossover(loop)), deg=True)
    return float(180 + angle) if angle <= 0 else float(angle - 180)


def bandwidth(loop):
    """Highest frequency in Hz at which the closed loop is 3 dB down."""
    level = 1 / math.sqrt(2)

    def excess(f):
        return abs(closed_loop(loop, f)) - level
    grid = np.logspace(3, 10, 701)
    above = np.abs(closed_loop(loop, grid)) >= level
    last = np.nonzero(above)[0]
    if last.size == 0 or last[-1] == grid.size - 1:
        raise ValueError("no -3 dB point between 1 kHz and 10 GHz")
    index = last[-1]
    return _bisect(excess, grid[index], grid[index + 1])


def natural_frequency(loop):
    """Hz, of the second-order loop without C2 and delay."""
    return math.sqrt(loop.icp * loop.kvco / loop.n / loop.c1) / (2 * math.pi)


def damping(loop):
    omega = 2 * math.pi * natural_frequency(loop)
    return loop.r * loop.c1 * omega / 2


def _expm(matrix):
    # scaling and squaring on a truncated series, enough for a 3 x 3 loop
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_response(loop, step, cycles, frequency_error=0.0):
    """Phase error in seconds (fb lag) at each reference edge after a step.

    The pump charge Icp * error is dropped onto C2 at each reference edge,
    so the reset pulse and the finite up/dn widths are ignored. A nonzero
    frequency_error starts the oscillator that fraction fast, with both
    filter capacitors charged to the matching control voltage.
    """
    period = 1 / loop.fref
    fout = loop.n * loop.fref
    # states: C1 voltage, vctrl, phase error
    matrix = np.array([
        [-1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1), 0],
        [1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2), 0],
        [0, -loop.kvco / fout, 0],
    ])
    transition = _expm(matrix * period)
    offset = frequency_error * fout / loop.kvco
    state = np.array([offset, offset, float(step)])
    errors = np.empty(cycles)
    for cycle in range(cycles):
        errors[cycle] = state[2]
        state[1] += loop.icp * state[2] / loop.c2
        state = transition @ state
    return errors


def slow_poles(loop):
    """Time constants in seconds of the two real closed-loop poles of the loop without C2 and delay,
    slowest first, or an empty list when the loop is underdamped."""
    omega = 2 * math.pi * natural_frequency(loop)
    zeta = damping(loop)
    if zeta <= 1:
        return []
    root = math.sqrt(zeta ** 2 - 1)
    return [1 / (omega * (zeta - root)), 1 / (omega * (zeta + root))]


def tail(loop=None, step=50e-12, cycles=125):
    """Print what sets the slow tail of a phase-step response: the closed-loop poles, the filter zero and
    the responses from the exact frequency and from small start frequency errors."""
    loop = loop or Loop()
    period = 1 / loop.fref
    print(f"natural frequency {natural_frequency(loop) / 1e6:.3f} MHz, damping {damping(loop):.3f}")
    print("closed-loop poles: " + ", ".join(f"{tau * 1e9:.1f} ns" for tau in slow_poles(loop)))
    print(f"filter zero R C1: {loop.r * loop.c1 * 1e9:.1f} ns")
    for error in (0.0, 2e-4, 3.5e-4, 5e-4, 1e-3):
        errors = step_response(loop, step, cycles, frequency_error=error)
        low = int(np.argmin(errors))
        later = [errors[int(t / period)] * 1e12 for t in (200e-9, 300e-9, 400e-9)]
        print(f"start {error * 100:+.3f}% fast: least {errors[low] * 1e12:7.2f} ps at {low * period * 1e9:5.0f} ns, "
              f"then {later[0]:6.2f}, {later[1]:6.2f}, {later[2]:6.2f} ps at 200, 300, 400 ns")


def main(argv):
    if argv[:1] == ["tail"]:
        tail()
        return 0
    loop = Loop()
    rows = [
        ("crossover", crossover(loop) / 1e6, "MHz"),
        ("bandwidth", bandwidth(loop) / 1e6, "MHz"),
        ("phase margin", phase_margin(loop), "deg"),
        ("natural frequency", natural_frequency(loop) / 1e6, "MHz"),
        ("damping", damping(loop), ""),
    ]
    for name, value, unit in rows:
        print(f"{name:18s} {value:8.3f} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
