import importlib.util
import math
import re
from pathlib import Path

import numpy as np

from rxpll import mismatch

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
    """Output time-deviation PSD of each noise source of the loop, in s^2/Hz. It is an estimate from simulated
    sensitivities and device noise, because ngspice's devices are silent in a transient.

    The ring's own noise comes from its impulse sensitivity and the noise current of one stage at bias points
    spread over a cycle, as white plus flicker at each point, summed over nodes; it is high-passed by the loop.
    The input-referred noise of the V-to-I with the bias that feeds the ring's rail, and the filter resistor's
    thermal noise, reach the ring through the fractional tuning gain and are high-passed too. The pump's noise
    with both currents on, weighted by the reset pulse's share of the cycle, and the reference floor are
    low-passed by the loop. The phase generator's edge noise (an EdgeNoise) adds at the output unfiltered. The
    divider's and detector's edge noise is referred to their input and low-passed like the reference, so in band
    it moves the output's edges by as much time as it moves fb.
    """

    def __init__(self, *, loop, fout, kvco, isf, stage_spectra, nodes, tuning, pump, pump_duty, reference_dbc, fref,
                 phase_generator, divider, temperature=25.0, frequency=None):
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
        share = (1 / (s * loop.c2)) / (loop.r + 1 / (s * loop.c1) + 1 / (s * loop.c2))
        resistor = 4 * BOLTZMANN * (temperature + 273.15) * loop.r * np.abs(share) ** 2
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
            "phase_generator": phase_generator.time_psd(f),
            "divider": divider.time_psd(f) * low_pass,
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


# edge noise of the phase generator and the divider

CHANNEL_KINDS = "nr"


def subcircuits(text):
    """Cells of a SPICE text as {name: (ports, elements)}, each element (name, kind, nodes, rest).

    Devices (N or M) give drain, gate, source and bulk, resistors and capacitors their two nodes, and subcircuit
    calls (X) their connections with the cell's name as rest.
    """
    cells, current = {}, None
    for line in mismatch.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"a .subckt line inside a cell or without a name: {line}")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
            continue
        if keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a cell")
            cells[current[0]] = (current[1], current[2])
            current = None
            continue
        if current is None or keyword.startswith("."):
            continue
        kind = keyword[0]
        if kind in "nm":
            match = re.match(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", line)
            if not match:
                raise ValueError(f"a device line with fewer than four nodes and a model: {line}")
            nodes = tuple(word.lower() for word in match.group(2, 3, 4, 5))
            current[2].append((match.group(1), "n", nodes, match.group(6) + match.group(7)))
        elif kind in "rc":
            match = re.match(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$", line)
            if not match:
                raise ValueError(f"a two-terminal line without a value: {line}")
            current[2].append((match.group(1), kind, (match.group(2).lower(), match.group(3).lower()), match.group(4)))
        elif kind == "x":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ValueError(f"a subcircuit call without nodes: {line}")
            current[2].append((words[0], "x", tuple(plain[:-1]), plain[-1]))
        else:
            current[2].append((words[0], kind, (), line))
    if current is not None:
        raise ValueError(f"cell {current[0]} has no .ends")
    return cells


def flatten(cells, cell, instance, connections):
    """Devices, resistors and capacitors of one instance with ngspice's hierarchical node names.

    Each element comes back as (instance.name, kind, nodes, rest). A port takes the node it is connected to, an
    inner node the name instance.node, and ground stays 0.
    """
    if cell not in cells:
        raise ValueError(f"no cell {cell}")
    ports, elements = cells[cell]
    if len(ports) != len(connections):
        raise ValueError(f"{instance} gives {len(connections)} nodes to {cell}, which has {len(ports)} ports")
    names = dict(zip(ports, connections))

    def outer(node):
        if node in ("0", "gnd"):
            return "0"
        return names.get(node, f"{instance}.{node}")

    flat = []
    for name, kind, nodes, rest in elements:
        mapped = tuple(outer(node) for node in nodes)
        if kind == "x":
            flat += flatten(cells, rest, f"{instance}.{name.lower()}", mapped)
        elif kind in "nrc":
            flat.append((f"{instance}.{name.lower()}", kind, mapped, rest))
        else:
            raise ValueError(f"{instance}.{name}: element of kind {kind} is not supported in a noise stage")
    return flat


def gates(elements):
    """Nodes that drive a device's gate."""
    return {nodes[1] for _, kind, nodes, _ in elements if kind == "n"}


def _channel(kind, nodes):
    if kind == "n":
        return (nodes[0], nodes[2])
    if kind == "r":
        return nodes
    return ()


def stage(elements, node, fixed):
    """Elements that drive node: every device or resistor whose channel reaches it directly or through inner
    nodes of a stack, which are nodes that drive no gate and are not fixed. Capacitors on those nodes are kept.

    Returns the elements and the set of stack nodes.
    """
    signals = gates(elements)
    reached, stack, chosen = {node}, set(), set()
    for _ in range(len(elements) + 1):
        grown = False
        for index, (_, kind, nodes, _) in enumerate(elements):
            channel = _channel(kind, nodes)
            if index in chosen or not any(end in reached for end in channel):
                continue
            chosen.add(index)
            grown = True
            for end in channel:
                if end not in reached and end not in signals and end not in fixed and end != "0":
                    reached.add(end)
                    stack.add(end)
        if not grown:
            break
    kept = [element for index, element in enumerate(elements)
            if index in chosen or (element[1] == "c" and any(end in reached for end in element[2]))]
    if not any(element[1] == "n" for element in kept):
        raise ValueError(f"no device drives {node}")
    return kept, stack


def all_crossings(time, values, level):
    """Times at which values crosses level in either direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def trace(elements, fixed, crossings, output, time, inputs, lookback):
    """The nodes whose switching sets the edge of output at time, traced back to one of inputs.

    A node is on the path when it drives a gate of the stage of a node on the path and last crossed within
    lookback before that node did. Parallel inputs that both switched are both kept, which can only add noise.
    Every node on the path must have such a trigger, so that a stage slower than lookback fails the trace and
    does not cut a branch short. Returns [(node, crossing time)] in the order of crossing, the inputs left out.
    """
    path, reached = [], set()
    pending = [(output, time)]
    seen = {output}
    for _ in range(4 * len(elements) + 1):
        if not pending:
            break
        node, when = pending.pop()
        path.append((node, when))
        driven, _ = stage(elements, node, fixed)
        triggers = 0
        for gate in sorted({nodes[1] for _, kind, nodes, _ in driven if kind == "n"} - fixed):
            if gate not in crossings:
                raise ValueError(f"no waveform for {gate}, which drives the stage of {node}")
            before = crossings[gate][crossings[gate] < when]
            if before.size == 0 or when - before[-1] > lookback:
                continue
            triggers += 1
            if gate in inputs:
                reached.add(gate)
            elif gate not in seen:
                seen.add(gate)
                pending.append((gate, float(before[-1])))
        if not triggers:
            raise ValueError(f"nothing that drives {node} switched within {lookback:.3g} s before its edge at {when:.6g} s")
    if not reached:
        raise ValueError(f"the edge of {output} at {time:.6g} s traces back to none of {sorted(inputs)}")
    return sorted(path, key=lambda item: item[1])


def slope_at(time, values, when, level, band):
    """Slope (V/s) of values where it crosses level at when, from a line through the points within band of level
    around that crossing, or the two points that bracket it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    index = int(np.searchsorted(time, when)) - 1
    if index < 0 or index + 1 >= time.size:
        raise ValueError(f"the crossing at {when:.6g} s lies outside the record")
    low, high = index, index + 1
    while low > 0 and abs(values[low - 1] - level) <= band:
        low -= 1
    while high + 1 < time.size and abs(values[high + 1] - level) <= band:
        high += 1
    if high - low >= 2:
        return float(np.polyfit(time[low:high + 1], values[low:high + 1], 1)[0])
    return float((values[high] - values[low]) / (time[high] - time[low]))


def stage_jitter(white, flicker, current, slope, swing):
    """Edge jitter of one stage whose output is driven by current (A) and crosses the switching point at slope.

    The noise current acts for the time the output takes from its rail to the switching point at that slope,
    tau = swing / |slope|, and a charge q moves the crossing by q / current. White noise (one-sided white, A^2/Hz)
    gives a variance of white * tau / (2 current^2) for each edge; flicker noise (flicker / f) is slow against
    the edge, so the time moves by i tau / current and its PSD is flicker tau^2 / current^2 / f. Current and
    slope must have the same sign. Returns (variance in s^2, flicker coefficient in s^2).
    """
    if not all(math.isfinite(value) for value in (white, flicker, current, slope, swing)):
        raise ValueError("a stage's noise, current or slope is not finite")
    if white < 0 or flicker < 0 or swing <= 0:
        raise ValueError("negative noise or no swing")
    if current == 0 or slope == 0 or (current > 0) != (slope > 0):
        raise ValueError(f"the stage drives {current:.4g} A where its output moves at {slope:.4g} V/s")
    tau = swing / abs(slope)
    return white * tau / (2 * current ** 2), flicker * tau ** 2 / current ** 2


class EdgeNoise:
    """Time-deviation PSD of a train of edges at rate, from the summed white variance of each edge and the summed
    flicker coefficient of its stages: 2 variance / rate, flat to rate / 2, plus flicker / f."""

    def __init__(self, variance, flicker, rate):
        if not (variance >= 0 and flicker >= 0 and rate > 0):
            raise ValueError("edge noise needs a variance and flicker coefficient of at least 0 and a rate above 0")
        self.variance, self.flicker, self.rate = float(variance), float(flicker), float(rate)

    @classmethod
    def of_stages(cls, stages, rate):
        """stages: (white, flicker, current, slope, swing) of every stage on the edge's path."""
        parts = [stage_jitter(*values) for values in stages]
        if not parts:
            raise ValueError("an edge with no stage")
        return cls(sum(part[0] for part in parts), sum(part[1] for part in parts), rate)

    def time_psd(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return 2 * self.variance / self.rate + self.flicker / frequency

    def __add__(self, other):
        if other.rate != self.rate:
            raise ValueError("edge trains at different rates")
        return EdgeNoise(self.variance + other.variance, self.flicker + other.flicker, self.rate)


def read_values(path, names):
    """One row written by wrdata after an operating point, as {name: value}; the header must hold every name once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise ValueError(f"{path}: not one header and one row of equal length")
    header = [name.lower() for name in lines[0]]
    try:
        row = [float(word) for word in lines[1]]
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    result = {}
    for name in names:
        if header.count(name.lower()) != 1:
            raise ValueError(f"{path}: column {name} is missing or repeated")
        result[name] = row[header.index(name.lower())]
        if not math.isfinite(result[name]):
            raise ValueError(f"{path}: {name} is not finite")
    return result


def held_stage_lines(index, elements, stack, output, bias):
    """Deck lines of one stage held at a bias point: every node but the output and the stack nodes is held by a
    source at its voltage in bias, and the output through the zero-volt source vsense{index}, whose current
    hsense{index} turns into the voltage sense{index} (1 V/A). vout{index} carries the AC input."""

    def name(node):
        return "0" if node == "0" else f"s{index}_" + re.sub(r"[^a-z0-9_]", "_", node.lower())

    nodes = sorted({node for _, _, ends, _ in elements for node in ends} - {"0"})
    missing = [node for node in nodes if node not in stack and node not in bias]
    if missing:
        raise ValueError(f"no bias for {', '.join(missing)} in the stage of {output}")
    lines = [f"* stage {index}: {output}"]
    for number, node in enumerate(node for node in nodes if node not in stack and node != output):
        lines.append(f"vh{index}_{number} {name(node)} 0 {bias[node]:.6f}")
    lines += [f"vout{index} {name(output)}_held 0 dc {bias[output]:.6f} ac 1",
              f"vsense{index} {name(output)}_held {name(output)} 0",
              f"hsense{index} sense{index} 0 vsense{index} 1"]
    for number, (element, kind, ends, rest) in enumerate(elements):
        lines.append(f"{kind}{index}_{number} {' '.join(name(node) for node in ends)} {rest}")
    return lines
