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


def spacing_error(rises, period):
    """Largest deviation of adjacent rising edges from period / len(rises).

    rises holds one array of rising-edge times for each phase, in phase order. Each cycle starts at an
    edge of phase 0 and takes the first edge of every other phase after it, then the next edge of phase 0.
    """
    if len(rises) < 2:
        raise ValueError("need at least two phases")
    rises = [np.asarray(edges, dtype=float) for edges in rises]
    step = period / len(rises)
    worst, cycles = 0.0, 0
    for start, end in zip(rises[0][:-1], rises[0][1:]):
        following = [edges[edges > start] for edges in rises[1:]]
        if any(edges.size == 0 for edges in following):
            break
        sequence = np.array([start, *(edges[0] for edges in following), end])
        if np.any(np.diff(sequence) <= 0):
            raise ValueError("the phases do not rise in order")
        worst = max(worst, float(np.abs(np.diff(sequence) - step).max()))
        cycles += 1
    if cycles == 0:
        raise ValueError("no full cycle of every phase")
    return worst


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
