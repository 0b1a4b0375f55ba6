import math
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

import loop as equations  # noqa: E402

SIGMA_ONE_FIN = 12e-3


def threshold_offset(seed, cell, device, nfin):
    """Threshold offset of one FinFET in volts, fixed by the seed, the cell and the device name alone."""
    if nfin < 1:
        raise ValueError(f"{cell}.{device} has {nfin} fins")
    generator = np.random.default_rng([seed, zlib.crc32(f"{cell}.{device}".lower().encode())])
    return SIGMA_ONE_FIN / math.sqrt(nfin) * float(generator.standard_normal())


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, keyed by the given names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data lines")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    result = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name!r}")
        result[name] = data[:, header.index(name.lower())]
    return result


def mismatch_pct(up, down):
    """UP/DN mismatch in percent of the mean current, point by point."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise ValueError("UP and DN currents differ in length or are empty")
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("a pump current is zero or flows the wrong way")
    return 200 * (up - down) / (up + down)


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values.flat[index]), index


def fundamental(time, values, period, start, cycles):
    """Amplitude of the component at 1/period of values over whole cycles from start.

    The drift is removed as the straight line through the two ends, which a periodic wave leaves alone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + cycles * period
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"{cycles} cycles from {start:.6g} s do not lie inside the record [{time[0]:.6g}, {time[-1]:.6g}]")
    grid = start + (np.arange(cycles * 400) + 0.5) * period / 400
    sampled = np.interp(grid, time, values)
    ends = np.interp([start, stop], time, values)
    sampled = sampled - (ends[1] - ends[0]) * (grid - start) / (stop - start)
    phase = 2 * np.pi * (grid - start) / period
    return float(2 * abs(np.mean(sampled * np.exp(-1j * phase))))


def spur_dbc(ripple, gain, reference):
    """Sideband of narrow-band FM: ripple amplitude in V at the reference, gain in Hz/V, reference in Hz."""
    if not (ripple > 0 and gain > 0 and reference > 0):
        raise ValueError("ripple, gain and reference must all be positive")
    return 20 * math.log10(gain * ripple / (2 * reference))


def fractional_gain(volts, hertz):
    """(1/f) df/dv at the middle of two points, in 1/V."""
    (low, high), (f_low, f_high) = volts, hertz
    if not high > low or f_low <= 0 or f_high <= 0:
        raise ValueError("the gain needs two increasing voltages and positive frequencies")
    return (f_high - f_low) / (high - low) / ((f_high + f_low) / 2)


def frequency(time, values, start):
    """Mean frequency of the rising crossings of the mid level after start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    late = time >= start
    if late.sum() < 3:
        raise ValueError(f"no record after {start:.6g} s")
    level = (values[late].max() + values[late].min()) / 2
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:] & late[1:])[0]
    edges = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges after {start:.6g} s, need at least 3")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def charge_per_cycle(time, current, period, first, cycles, offset):
    """Mean charge a cycle of current over whole cycles, starting offset into cycle first."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start = first * period + offset
    stop = start + cycles * period
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"{cycles} cycles from {start:.6g} s do not lie inside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / cycles)


def pulse_width(time, values, level, start, stop):
    """Mean width of the pulses above level that both rise and fall inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    above = values > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    edges = time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    rising = above[index + 1]
    widths = [falling - rise for rise, falling, up, down in zip(edges[:-1], edges[1:], rising[:-1], rising[1:])
              if up and not down and rise >= start and falling <= stop]
    if not widths:
        raise ValueError(f"no whole pulse above {level:.4g} in [{start:.6g}, {stop:.6g}]")
    return float(np.mean(widths))


def loop_margin(current, fraction, r, c1, c2, reference, divide=18):
    """Phase margin in degrees and closed-loop bandwidth in Hz of the loop from the pump current, the ring's
    fractional gain (1/V) and the filter. At one fractional gain the loop gain Icp R Kvco / N, with Kvco equal
    to the fraction times N times the reference, is the same at every N."""
    values = (current, fraction, r, c1, c2, reference, divide)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"loop values {values} must all be finite and positive")
    loop = equations.Loop(icp=current, r=r, c1=c1, c2=c2, kvco=fraction * divide * reference, n=divide,
                          fref=reference)
    return equations.phase_margin(loop), equations.bandwidth(loop)


def controller_band(frequency_at, target, bits=7, ends=(32, 64)):
    """The band that the controller's search picks for target, and every frequency read on the way.

    The controller's binary search ends on the fastest band that runs below target, the band after the slowest
    that runs at or above it, so a band exactly at target counts as too fast. Here that band is closed in from
    the binary search's first two trials, each next band guessed from the line of the period against the band
    code through the two bands read nearest the target. The search fails where the controller sets cal_fail
    (band 127 at or above target, or band 0 below it), and wherever a higher band read so far runs no slower
    than a lower one. The bench compares frequencies, not 256-cycle counts, so a band less than one count
    (0.39%) below target, which the controller may take as too fast, is taken as slow here. frequency_at(band)
    gives Hz at the preset voltage.
    """
    measured = {}
    top = (1 << bits) - 1

    def at(band):
        value = float(frequency_at(band))
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"band {band} gave {value} Hz")
        measured[band] = value
        # a higher code must run slower, or the search's answer means nothing
        codes = sorted(measured)
        for low, high in zip(codes, codes[1:]):
            if measured[high] >= measured[low]:
                raise ValueError(f"band {high} runs at {measured[high] / 1e9:.4f} GHz, no slower than band {low} "
                                 f"at {measured[low] / 1e9:.4f} GHz")

    def guess(fast, slow):
        nearest = sorted(measured, key=lambda band: abs(1 / measured[band] - 1 / target))[:2]
        (first, f_first), (last, f_last) = sorted((band, measured[band]) for band in nearest)
        slope = (1 / f_last - 1 / f_first) / (last - first)
        band = first + (1 / target - 1 / f_first) / slope
        return int(min(max(math.ceil(band), fast + 1), slow - 1))

    for band in reversed(ends):
        at(band)
    for _ in range(2 * bits):
        fast = max((band for band, hertz in measured.items() if hertz >= target), default=-1)
        slow = min((band for band, hertz in measured.items() if hertz < target), default=top + 1)
        if fast == top:
            raise ValueError(f"band {top} runs at or above {target / 1e9:.4f} GHz")
        if slow == 0:
            raise ValueError(f"band 0 runs below {target / 1e9:.4f} GHz")
        if slow == fast + 1:
            return slow, measured
        at(guess(fast, slow))
    raise ValueError(f"no band found for {target / 1e9:.4f} GHz in {2 * bits} trials after the first two")
