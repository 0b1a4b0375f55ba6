import math

import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period, record=None):
    """Feedback edge time minus reference edge, one entry per reference cycle.

    A reference edge r is used only when its window [r - period/2,
    r + period/2) lies inside the feedback record, given as (start, stop).
    Without a record the span from the first to the last feedback edge is
    taken, which hides a divider that stops early, so pass the simulated
    span where it is known. An entry is NaN unless exactly one feedback
    edge falls in its window. Positive means feedback lags.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.sort(np.asarray(fb_edges, dtype=float))
    if record is None:
        if fb_edges.size == 0:
            return np.array([]), np.array([], dtype=int)
        record = (fb_edges[0], fb_edges[-1])
    start, stop = record
    half = period / 2

    inside = (ref_edges - half >= start) & (ref_edges + half <= stop)
    ref_edges = ref_edges[inside]

    low = np.searchsorted(fb_edges, ref_edges - half, side="left")
    high = np.searchsorted(fb_edges, ref_edges + half, side="left")
    counts = high - low
    errors = np.full(ref_edges.size, np.nan)
    single = counts == 1
    errors[single] = fb_edges[low[single]] - ref_edges[single]
    return errors, counts


def _final_mean(errors, tail):
    errors = np.asarray(errors, dtype=float)
    if tail < 1 or errors.size < tail:
        raise ValueError(f"{errors.size} cycles, need at least {tail}")
    last = errors[-tail:]
    if np.any(np.isnan(last)):
        raise ValueError("a cycle in the final mean has no single feedback edge")
    return last.mean()


def locked_cycles(errors, counts, tolerance=5e-12, tail=10):
    """Consecutive cycles at the end of the record that sit within
    tolerance of the mean error of the last tail cycles, each with exactly
    one feedback edge."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if counts.shape != errors.shape:
        raise ValueError("errors and counts differ in length")
    mean = _final_mean(errors, tail)
    with np.errstate(invalid="ignore"):
        good = (counts == 1) & (np.abs(errors - mean) <= tolerance)
    failed = np.nonzero(~good)[0]
    if failed.size == 0:
        return int(errors.size)
    return int(errors.size - 1 - failed[-1])


def static_phase(errors, tail=10):
    """Magnitude of the mean error of the last tail cycles, seconds."""
    return float(abs(_final_mean(errors, tail)))


def average_power(t, p, start, stop):
    """Time average of p(t) over [start, stop], trapezoidal."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] has no width")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, p)], p[inside], [np.interp(stop, t, p)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def frequency(edges):
    """Mean frequency from a run of edges of one direction."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges, need at least 2")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not increase")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def spacing_deviations(rises, period):
    """Deviation of each adjacent rising-edge interval from period / len(rises), one row a cycle.

    rises holds one array of rising-edge times for each phase, in phase order. Each cycle starts at an
    edge of phase 0 and takes the first edge of every other phase after it, then the next edge of phase 0.
    """
    if len(rises) < 2:
        raise ValueError("need at least two phases")
    rises = [np.asarray(edges, dtype=float) for edges in rises]
    step = period / len(rises)
    rows = []
    for start, end in zip(rises[0][:-1], rises[0][1:]):
        following = [edges[edges > start] for edges in rises[1:]]
        if any(edges.size == 0 for edges in following):
            break
        sequence = np.array([start, *(edges[0] for edges in following), end])
        if np.any(np.diff(sequence) <= 0):
            raise ValueError("the phases do not rise in order")
        rows.append(np.diff(sequence) - step)
    if not rows:
        raise ValueError("no full cycle of every phase")
    return np.array(rows)


def spacing_error(rises, period):
    """Largest deviation of adjacent rising edges from period / len(rises) (see spacing_deviations)."""
    return float(np.abs(spacing_deviations(rises, period)).max())


def spacing_sigma(deviations):
    """RMS of interval deviations pooled over runs, each run an array from spacing_deviations."""
    runs = [np.asarray(run, dtype=float) for run in deviations]
    if not runs or any(run.ndim != 2 or run.size == 0 for run in runs):
        raise ValueError("need at least one run of interval deviations, one row a cycle")
    if len({run.shape[1] for run in runs}) != 1:
        raise ValueError("the runs do not have the same number of phases")
    pooled = np.concatenate([run.ravel() for run in runs])
    if not np.all(np.isfinite(pooled)):
        raise ValueError("an interval deviation is not finite")
    return float(np.sqrt(np.mean(pooled ** 2)))


def duty_cycle(rises, falls, period):
    """Mean share of the period from each rising edge to the next falling edge."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    if not highs:
        raise ValueError("no falling edge follows a rising edge")
    return float(np.mean(highs) / period)


def window_duty(time, values, level, start, stop):
    """Duty at the crossings of level and the mean of values over whole periods, from the rising edges in [start, stop).

    Returns (duty, mean). Every rising edge but the last needs one falling edge before the next rising edge,
    and the rising edges must lie within a tenth of a period of even spacing.
    """
    rises = crossings(time, values, level)
    falls = crossings(time, values, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges in [{start:.6g}, {stop:.6g}), need at least 2")
    highs = []
    for rise, following in zip(rises[:-1], rises[1:]):
        later = falls[(falls > rise) & (falls < following)]
        if later.size != 1:
            raise ValueError(f"{later.size} falling edges between the rising edges at {rise:.6g} and {following:.6g}")
        highs.append(later[0] - rise)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    if np.any(np.abs(np.diff(rises) - period) > 0.1 * period):
        raise ValueError(f"the rising edges in [{start:.6g}, {stop:.6g}) are not evenly spaced")
    return float(np.mean(highs) / period), average_power(time, values, rises[0], rises[-1])


def sar_code(duty_high, bits=5):
    """The controller's successive approximation: from the top bit down, a bit stays set unless duty_high(code) is true."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if not duty_high(trial):
            code = trial
    return code


def chopped_trim(means, trip_low, trip_high):
    """Codes that the trim rule picks from a table of detector input levels by code and the trip levels with chop
    low and high: (code with chop low, code with chop high, kept code).

    Each search ends on the last code below its trip, half a step short of the crossing on average, so the
    kept code is (low + high + 2) // 2, held at the top code, as the controller computes it.
    """
    means = np.asarray(means, dtype=float)
    bits = int(np.log2(means.size))
    if means.size < 2 or 1 << bits != means.size:
        raise ValueError(f"a table of {means.size} codes is not a whole number of bits")
    if not np.all(np.isfinite(means)) or not (math.isfinite(trip_low) and math.isfinite(trip_high)):
        raise ValueError("a level is not finite")
    low = sar_code(lambda code: means[code] > trip_low, bits)
    high = sar_code(lambda code: means[code] > trip_high, bits)
    return low, high, kept_code(low, high, bits)


def kept_code(low, high, bits=5):
    """The code that the trim keeps from its searches with chop low and high."""
    return min((low + high + 2) // 2, (1 << bits) - 1)


def trip_point(inputs, outputs, level):
    """The input at which outputs crosses level in a sweep, which must cross exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size != outputs.size or inputs.size < 2:
        raise ValueError("the sweep needs two or more points of input and output")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the sweep input does not increase")
    found = np.concatenate((crossings(inputs, outputs, level), crossings(inputs, outputs, level, rising=False)))
    if found.size != 1:
        raise ValueError(f"the output crosses {level:.4g} {found.size} times")
    return float(found[0])


def tail_drift(errors, tail=10):
    """Change of the mean error from the tail cycles before the last tail cycles to the last ones, seconds."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * tail:
        raise ValueError(f"{errors.size} cycles, need at least {2 * tail}")
    last, before = errors[-tail:], errors[-2 * tail:-tail]
    if np.any(np.isnan(last)) or np.any(np.isnan(before)):
        raise ValueError("a cycle in the tail has no single feedback edge")
    return float(abs(last.mean() - before.mean()))


def count_cycles(ref_edges, fb_edges, clock_edges, period, ratio):
    """Reference cycles that hold exactly one feedback edge in [r - period/2, r + period/2), followed by a next
    feedback edge with exactly ratio rising clock edges from the one to the other."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.sort(np.asarray(fb_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if ref_edges.size == 0:
        raise ValueError("no reference edges")
    good = 0
    for ref in ref_edges:
        inside = fb_edges[(fb_edges >= ref - period / 2) & (fb_edges < ref + period / 2)]
        if inside.size != 1:
            continue
        following = fb_edges[fb_edges > inside[0]]
        if following.size == 0:
            continue
        clocks = np.count_nonzero((clock_edges >= inside[0]) & (clock_edges < following[0]))
        good += int(clocks == ratio)
    return good


def correction_right(errors, vctrl):
    """Whether the loop corrects a phase error the right way over a run of pumped cycles: the last three cycles'
    mean error is smaller in magnitude than the first, and vctrl, sampled at the same reference edges, moves with
    the sign of the first error (a lagging feedback edge must speed the oscillator up)."""
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.shape != vctrl.shape or errors.size < 4:
        raise ValueError("need at least four cycles of error and vctrl, of equal length")
    if np.any(np.isnan(errors)) or np.any(np.isnan(vctrl)):
        raise ValueError("a cycle has no single feedback edge or no vctrl")
    if errors[0] == 0:
        raise ValueError("the first error is zero, so there is no sign to correct")
    smaller = abs(errors[-3:].mean()) < abs(errors[0])
    moved = np.sign(vctrl[-1] - vctrl[0]) == np.sign(errors[0])
    return bool(smaller and moved)


def agreement_pct(model, settling):
    """RMS of the cycle-by-cycle difference of two phase-error sequences as a share of the settling sequence's RMS, %."""
    model = np.asarray(model, dtype=float)
    settling = np.asarray(settling, dtype=float)
    if model.shape != settling.shape or model.size == 0:
        raise ValueError(f"sequences of {model.size} and {settling.size} cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(settling))):
        raise ValueError("a cycle has no finite phase error")
    scale = np.sqrt(np.mean(settling ** 2))
    if scale == 0:
        raise ValueError("the settling sequence is zero")
    return float(100 * np.sqrt(np.mean((model - settling) ** 2)) / scale)


def whole_crossings(t, cycles):
    """Times at which a rising count of cycles passes each whole number, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if t.shape != cycles.shape or t.size < 2:
        raise ValueError("time and cycles differ in length or hold fewer than two points")
    if np.any(np.diff(cycles) < 0):
        raise ValueError("the cycle count falls")
    passed = np.floor(cycles)
    times = []
    for index in np.nonzero(np.diff(passed) > 0)[0]:
        for whole in np.arange(passed[index] + 1, passed[index + 1] + 1):
            share = (whole - cycles[index]) / (cycles[index + 1] - cycles[index])
            times.append(t[index] + share * (t[index + 1] - t[index]))
    return np.array(times)


def ramp_rc_delay(rise, tau):
    """Delay from the mid-point of a linear ramp of length rise to the mid-point crossing of the ramp after a
    first-order low pass of time constant tau, seconds."""
    if not (rise > 0 and tau >= 0 and math.isfinite(rise) and math.isfinite(tau)):
        raise ValueError(f"no delay for a ramp of {rise} s into a time constant of {tau} s")
    if tau == 0:
        return 0.0

    def level(time):
        # output as a share of the swing, time counted from the start of the ramp
        if time <= rise:
            return (time - tau * -math.expm1(-time / tau)) / rise
        return 1 - tau / rise * math.expm1(rise / tau) * math.exp(-time / tau)

    low, high = 0.0, rise + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return (low + high) / 2 - rise / 2


def fastest_edge(t, v, low, high):
    """Shortest time between a crossing of low and the next crossing of high (rising) or of high and the next
    crossing of low (falling), over every whole edge in the record."""
    times = []
    for rising in (True, False):
        starts = crossings(t, v, low if rising else high, rising)
        ends = crossings(t, v, high if rising else low, rising)
        for start in starts:
            later = ends[ends > start]
            if later.size:
                times.append(later[0] - start)
    if not times:
        raise ValueError("no whole edge between the two levels")
    return float(min(times))


def partial_trim(levels, trip_low, trip_high, bits=5):
    """The trim rule of chopped_trim on a table that holds only some codes: {code: level}.

    Returns (low, high, kept, missing). A code that a search reads and the table lacks is answered from a
    straight line through its measured neighbours so that the search can go on, and is listed in missing;
    the codes are valid only when missing is empty.
    """
    if not levels:
        raise ValueError("an empty table of levels")
    known = sorted(levels)
    if known[0] < 0 or known[-1] >= 1 << bits:
        raise ValueError(f"a code outside 0 to {(1 << bits) - 1}")
    values = [levels[code] for code in known]
    if not all(math.isfinite(value) for value in values) or not (math.isfinite(trip_low) and math.isfinite(trip_high)):
        raise ValueError("a level is not finite")
    missing = set()

    def above(trip):
        def decide(code):
            if code in levels:
                return levels[code] > trip
            missing.add(code)
            return float(np.interp(code, known, values)) > trip
        return decide

    low = sar_code(above(trip_low), bits)
    high = sar_code(above(trip_high), bits)
    return low, high, kept_code(low, high, bits), sorted(missing)


def sar_reads(answers, bits=5):
    """Every code that the successive approximation reads on its way to any of the given answers."""
    read = set()
    for answer in answers:
        def decide(code):
            read.add(code)
            return code > answer
        if sar_code(decide, bits) != answer:
            raise ValueError(f"answer {answer} is outside 0 to {(1 << bits) - 1}")
    return read
