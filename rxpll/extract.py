import math

import numpy as np


def filter_admittance(r, c1, c2, f):
    """Admittance of C2 in parallel with R in series with C1."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def filter_ac_lines(name):
    """Sources, filter and control of the AC run that fit_filter reads: the filter cell driven at the preset
    voltage with its preset gate off. The run writes frequency, yr and yi to name.txt and echoes
    name_end_reached."""
    return ["vdd vdd 0 {vdd}", "vpreset_level vpreset 0 {0.325*vdd/0.7}", "vpreset_off preset 0 0",
            "vdrive vctrl 0 dc {0.325*vdd/0.7} ac 1", "xfilter vctrl vpreset preset vdd 0 filter",
            ".ac dec 20 1k 10g",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
            "let yr = -real(i(vdrive))", "let yi = -imag(i(vdrive))",
            f"wrdata {name}.txt yr yi", f"echo {name}_end_reached", ".endc", ".end"]


def fit_filter(f, admittance, tolerance=0.01):
    """R, C1 and C2 of a second-order loop filter from its admittance at the control node.

    f must span well below and above the zero at 1/(2 pi R C1). The fit minimises the relative error of the
    admittance over every point; it raises ValueError when the worst point still misses by more than
    tolerance, because the network is then not the expected one.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 6:
        raise ValueError("need at least six matching frequency and admittance points")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(y)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be finite, positive and increasing")
    omega = 2 * math.pi * f
    capacitance = y.imag / omega
    if capacitance[0] <= 0 or y.real.max() <= 0:
        raise ValueError("the admittance is not that of a capacitive network")

    # start from the asymptotes: all of C at the lowest point, C2 and 1/R at the highest
    total = capacitance[0]
    c2 = max(capacitance[-1], total * 1e-3)
    r = 1 / y.real.max()
    start = np.log([r, max(total - c2, total * 1e-3), c2])

    def residual(logs):
        model = filter_admittance(*np.exp(logs), f)
        ratio = model / y - 1
        return np.concatenate([ratio.real, ratio.imag])

    logs = start
    damping = 1e-3
    cost = np.sum(residual(logs) ** 2)
    for _ in range(200):
        base = residual(logs)
        jacobian = np.empty((base.size, 3))
        for k in range(3):
            shifted = logs.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = logs + step
        trial_cost = np.sum(residual(trial) ** 2)
        if trial_cost < cost:
            logs, cost, damping = trial, trial_cost, damping / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 5
    r, c1, c2 = np.exp(logs)
    worst = float(np.max(np.abs(filter_admittance(r, c1, c2, f) / y - 1)))
    if worst > tolerance:
        raise ValueError(f"the filter fit misses by {worst:.2%} at worst")
    return float(r), float(c1), float(c2)


def lock_point(voltages, frequencies, target):
    """Control voltage at which the oscillator reaches target, and its fractional gain there (1/V).

    A quadratic through the points nearest the crossing gives both, so the gain is the local slope over the
    frequency there rather than an average over the band. The points must rise with voltage around the crossing.
    """
    v = np.asarray(voltages, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if v.shape != f.shape or v.size < 3:
        raise ValueError("need at least three points of voltage and frequency")
    if np.any(np.diff(v) <= 0):
        raise ValueError("voltages must increase")
    if not f.min() <= target <= f.max():
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside {f.min() / 1e9:.4f} to {f.max() / 1e9:.4f} GHz")
    above = int(np.nonzero(f >= target)[0][0])
    if above == 0:
        above = 1
    first = min(max(above - 2, 0), v.size - 3)
    chosen = slice(first, first + 3)
    if np.any(np.diff(f[chosen]) <= 0):
        raise ValueError("the frequency does not rise with voltage near the lock point")
    a, b, c = np.polyfit(v[chosen], f[chosen], 2)
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= v[chosen][0] - 1e-9) & (roots <= v[chosen][-1] + 1e-9)]
    if roots.size != 1:
        raise ValueError("no single crossing of the target near the lock point")
    voltage = float(roots[0])
    slope = 2 * a * voltage + b
    if slope <= 0:
        raise ValueError("the tuning gain is not positive at the lock point")
    return voltage, float(slope / target)


def search_band(frequency_of, target, bits=7):
    """Band that the controller's search picks: the fastest band whose frequency does not exceed target.

    frequency_of(band) gives the frequency at the preset voltage, and a larger code is slower. Bits are decided
    from the top, each keeping the trial band when it runs above the target, as the RTL does. The RTL's count
    can also pass over a band that runs less than 0.39% below the target, which this exact rule never does.
    Returns the band and the list of (band, frequency) pairs it read. Raises ValueError when no band brackets
    the target.
    """
    read = []
    faster = 0
    for bit in reversed(range(bits)):
        trial = faster | 1 << bit
        frequency = frequency_of(trial)
        read.append((trial, frequency))
        if frequency > target:
            faster = trial
    if faster == (1 << bits) - 1:
        raise ValueError("every band runs above the target")
    if faster == 0:
        frequency = frequency_of(0)
        read.append((0, frequency))
        if frequency <= target:
            raise ValueError("every band runs at or below the target")
        return 1, read
    return faster + 1, read


def lock_time(errors, start_cycle, period, tolerance=5e-12, tail=10):
    """Time from the start of cycle start_cycle until the phase error stays within tolerance of its final mean.

    errors holds one entry per reference cycle (NaN where a cycle has no single feedback edge). The last tail
    cycles set the final mean and must all be valid. Raises ValueError when the record ends out of lock.
    """
    errors = np.asarray(errors, dtype=float)
    if not 0 <= start_cycle < errors.size - tail:
        raise ValueError(f"cycle {start_cycle} leaves fewer than {tail} cycles in a record of {errors.size}")
    last = errors[-tail:]
    if np.any(np.isnan(last)):
        raise ValueError("a cycle in the final mean has no single feedback edge")
    mean = last.mean()
    with np.errstate(invalid="ignore"):
        outside = ~(np.abs(errors[start_cycle:] - mean) <= tolerance)
    if outside[-tail:].any():
        raise ValueError("the record ends out of lock")
    bad = np.nonzero(outside)[0]
    settled = 0 if bad.size == 0 else int(bad[-1]) + 1
    return settled * period


def pump_currents(widths, charges):
    """UP and DN currents from the net charge of pump cycles and their UP and DN pulse widths.

    widths holds (up width, down width) pairs in seconds and charges the net charge into the control node of
    each case in coulombs, which is up current times up width less down current times down width. Two cases
    with different ratios of widths are needed, for example the reference leading and then lagging.
    """
    up, down = _pump_fit(widths, charges, extra=False)
    return up, down


def pump_charges(widths, charges):
    """UP and DN currents and the charge that every cycle adds besides them, from the net charge of pump cycles
    and their UP and DN pulse widths.

    Each case's net charge into the control node is up current times up width, less down current times down
    width, plus the extra charge (switch charge, and any offset of the detector's pulses). Three cases whose
    widths differ, for example the reference leading, lagging and aligned, are needed.
    """
    up, down, extra = _pump_fit(widths, charges, extra=True)
    return up, down, extra


def _pump_fit(widths, charges, extra):
    least = 3 if extra else 2
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.shape != (charges.size, 2) or charges.size < least or not np.all(np.isfinite(widths)):
        raise ValueError(f"need a pair of pulse widths for each of at least {least} charges")
    if np.any(widths <= 0) or not np.all(np.isfinite(charges)):
        raise ValueError("pulse widths must be positive and charges finite")
    # widths in ns keep the columns of one scale, so the condition number speaks of the cases alone
    columns = [widths[:, 0] * 1e9, -widths[:, 1] * 1e9] + ([np.ones(charges.size)] if extra else [])
    system = np.column_stack(columns)
    if np.linalg.cond(system) > 1e3:
        raise ValueError("the cases do not tell UP, DN" + (" and the extra charge" if extra else "") + " apart")
    solution, *_ = np.linalg.lstsq(system, charges, rcond=None)
    up, down = solution[0] * 1e9, solution[1] * 1e9
    if not (up > 0 and down > 0):
        raise ValueError(f"pump currents of {up:.4g} and {down:.4g} A are not both positive")
    return (float(up), float(down), *(float(value) for value in solution[2:]))


def loop_rows(figures):
    """Worst figures over N from per-N dicts of bandwidth (Hz), margin (degrees) and loop gain (any unit).

    Returns the least and greatest bandwidth, the least margin and the spread of the loop gain as the ratio of
    its largest to its smallest value less one.
    """
    if not figures:
        raise ValueError("no figures to summarise")
    values = list(figures.values())
    for row in values:
        if not all(math.isfinite(row[key]) for key in ("bw", "pm", "k")) or row["k"] <= 0:
            raise ValueError("a figure is missing or not finite")
    gains = [row["k"] for row in values]
    return {"bw_min": min(row["bw"] for row in values), "bw_max": max(row["bw"] for row in values),
            "pm_min": min(row["pm"] for row in values), "spread": max(gains) / min(gains) - 1}
