import importlib.util
import math
from pathlib import Path

import numpy as np

# the loop equations are loaded by path, because bench/loop.py shadows model/loop.py for scripts in bench/
_SPEC = importlib.util.spec_from_file_location("rxpll_loop_equations", Path(__file__).resolve().parents[1] / "model" / "loop.py")
_EQUATIONS = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(_EQUATIONS)
closed_loop = _EQUATIONS.closed_loop

BOLTZMANN = 1.380649e-23


def read_columns(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames whose columns are exactly names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data lines")
    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in names]:
        raise ValueError(f"{path}: columns {lines[0]}, expected {names}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: short or non-finite rows")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the first column does not increase")
    return {name: table[:, k] for k, name in enumerate(names)}


def rising_edges(time, values, level, low):
    """Times at which values rises through level, linearly interpolated, each counted only when values has been
    below low since the edge before it.

    A kick that lands on a falling edge just below level can lift the node back over it for a picosecond, and a
    plain crossing would count that as an extra edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("need matching time and value records of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase and every value must be finite")
    if not low < level:
        raise ValueError(f"the arming level {low:.4g} V must lie below the edge level {level:.4g} V")

    above = values >= level
    candidates = np.nonzero(~above[:-1] & above[1:])[0]
    armed = np.nonzero(values < low)[0]
    kept = []
    last = -1
    for index in candidates:
        position = np.searchsorted(armed, last, side="right")
        if position < armed.size and armed[position] <= index:
            kept.append(index)
            last = index
    kept = np.array(kept, dtype=int)
    v0, v1 = values[kept], values[kept + 1]
    t0, t1 = time[kept], time[kept + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def isf_from_kicks(edges, kick_times, charge, width=0.0, settle=1.2):
    """Impulse sensitivity of a node from its rising edges in one run with kicks of equal charge at known times.

    The edges are fitted as a straight line in the cycle count plus one step at each kick, so the run is its own
    reference. Edges within settle cycles after a kick are left out while its amplitude recovers, and each gap
    between kicks must keep at least one edge. The phase of a kick is its centre measured from the preceding
    edge, in cycles. Returns the phases (sorted, 0 to 1) and the edge delay per unit charge (s/C) at each, so a
    kick that makes later edges arrive later gives a positive value.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if charge == 0 or kick_times.size < 2:
        raise ValueError("need a nonzero charge and at least two kicks")
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least four increasing edge times")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.25):
        raise ValueError("a cycle differs from the median by more than a quarter, so the kicks are not small")
    centres = kick_times + width / 2
    if centres[0] <= edges[0] or centres[-1] >= edges[-1]:
        raise ValueError("a kick lies outside the edges")

    after = edges[:, None] > centres[None, :]
    design = np.column_stack([np.ones(edges.size), np.arange(edges.size), after])
    keep = ~np.any(after & (edges[:, None] < centres[None, :] + settle * period), axis=1)
    if np.unique(np.searchsorted(centres, edges[keep])).size != centres.size + 1:
        raise ValueError("no edge between two kicks, space them further apart")
    solution, *_ = np.linalg.lstsq(design[keep], edges[keep], rcond=None)
    fitted, steps = solution[1], solution[2:]
    if np.any(np.abs(steps) > period / 4):
        raise ValueError("a kick moved the edges by more than a quarter period, so the kicks are not small")

    phases = np.array([(centre - edges[edges <= centre][-1]) / fitted for centre in centres])
    order = np.argsort(phases)
    return phases[order], steps[order] / charge


def periodic(phases, values, at):
    """Values of a periodic function of phase (cycles) sampled at phases, linearly interpolated at at."""
    return np.interp(np.mod(at, 1.0), phases, values, period=1.0)


def fit_flicker(frequency, psd, low=1e5, high=1e9):
    """White level and flicker coefficient of a PSD as white + flicker / f, fitted on relative error."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    chosen = (frequency >= low) & (frequency <= high)
    if chosen.sum() < 4 or np.any(psd[chosen] <= 0):
        raise ValueError("too few positive points to fit white and flicker noise")
    weights = 1 / psd[chosen]
    design = np.column_stack([np.ones(chosen.sum()), 1 / frequency[chosen]]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, psd[chosen] * weights, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def log_interp(at, frequency, psd):
    """A PSD interpolated on log scales, zero where it was zero."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("a noise spectrum is short, negative or not finite")
    values = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return np.where(values > 1e-299, values, 0.0)


def phase_noise_dbc(frequency_out, time_psd):
    """Single-sideband phase noise in dBc/Hz from the PSD of the time deviation (s^2/Hz)."""
    return 10 * np.log10((2 * math.pi * frequency_out) ** 2 * np.asarray(time_psd) / 2)


def rms(frequency, psd, low, high):
    """Square root of the PSD's integral from low to high, trapezoidal on the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, 2001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2))


class Budget:
    """Output time-deviation PSD of each noise source of the loop, in s^2/Hz.

    The ring's own noise comes from its impulse sensitivity and the noise current of one stage at bias points
    spread over a cycle, as white plus flicker at each point, summed over nodes; it is high-passed by the loop.
    The input-referred noise of the V-to-I with the bias that feeds the ring's rail, and the filter resistor's
    thermal noise, reach the ring through the fractional tuning gain and are high-passed too. The pump's noise with both currents on, weighted by the
    reset pulse's share of the cycle, and the reference floor are low-passed by the loop.
    """

    def __init__(self, *, loop, fout, kvco, isf, stage_spectra, nodes, tuning, pump, pump_duty, reference_dbc, fref,
                 temperature=25.0, frequency=None):
        self.frequency = np.geomspace(1e5, 1e9, 801) if frequency is None else np.asarray(frequency, dtype=float)
        f = self.frequency
        self.fout = fout
        gain = kvco / fout
        phases, sensitivity = isf
        points = np.arange(len(stage_spectra)) / len(stage_spectra)
        g = periodic(phases, sensitivity, points)
        fits = np.array([fit_flicker(*spectrum) for spectrum in stage_spectra])
        white = nodes * np.mean(g ** 2 * fits[:, 0])
        flicker = nodes * np.mean(g * np.sqrt(fits[:, 1])) ** 2
        self.isf_rms = float(np.sqrt(np.mean(g ** 2)))
        self.isf_mean = float(np.mean(g))

        omega = 2 * math.pi * f
        closed = closed_loop(loop, f)
        low_pass = np.abs(closed) ** 2
        high_pass = np.abs(1 - closed) ** 2

        s = 1j * omega
        divider = (1 / (s * loop.c2)) / (loop.r + 1 / (s * loop.c1) + 1 / (s * loop.c2))
        resistor = 4 * BOLTZMANN * (temperature + 273.15) * loop.r * np.abs(divider) ** 2
        tuning_psd = log_interp(f, *tuning)
        pump_psd = log_interp(f, *pump)
        period = 1 / fref
        reference = 2 * 10 ** (reference_dbc / 10) / (2 * math.pi * fref) ** 2

        self.sources = {
            "ring_thermal": white / omega ** 2 * high_pass,
            "ring_flicker": flicker / f / omega ** 2 * high_pass,
            "vtoi": gain ** 2 * tuning_psd / omega ** 2 * high_pass,
            "resistor": gain ** 2 * resistor / omega ** 2 * high_pass,
            "pump": pump_duty * pump_psd * (period / loop.icp) ** 2 * low_pass,
            "reference": reference * low_pass,
        }

    def total(self):
        return sum(self.sources.values())

    def jitter(self, low, high):
        """RMS time jitter (s) from low to high for each source and for their sum (key total)."""
        result = {name: rms(self.frequency, psd, low, high) for name, psd in self.sources.items()}
        result["total"] = rms(self.frequency, self.total(), low, high)
        return result

    def save(self, path):
        names = list(self.sources)
        with open(path, "w") as handle:
            handle.write(" ".join(["frequency", *names, "total"]) + "\n")
            columns = [self.frequency] + [phase_noise_dbc(self.fout, self.sources[name]) for name in names]
            columns.append(phase_noise_dbc(self.fout, self.total()))
            for row in zip(*columns):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
