#!/usr/bin/env python3
"""Tuning curves of the ring with its phase-generator load, run by signoff as the command bench 'tuning'."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import cores, measure, waves  # noqa: E402

LEVELS = ["spice/params.spice", "spice/ring.spice", "spice/phasegen.spice"]

LOW_HZ = 3.5e9
HIGH_HZ = 4.5e9
CENTRE_HZ = 4.0e9
CLAMP = (0.20, 0.45)
PRESET = 0.325
NOMINAL_SUPPLY = 0.70
BAND_BITS = 7
DCC_MID = 16
GRID_HZ = 1e6

# the period is close to linear in the code, so three bands place the rest
COARSE_BANDS = (0, 64, 127)
# sized for ss_hot, the slowest corner, at 1.6 periods or more
COARSE_WINDOWS = (0.35e-9, 0.75e-9, 1.2e-9)
# at ss_hot band 127 was still 0.5% off 0.3 ns after the jump from band 64
COARSE_SETTLE = 0.8e-9
FIRST_SETTLE = 1.0e-9
# a band change settles to 0.05% within 150 ps, a vctrl step needs about 300 ps for 0.1%
BAND_SETTLE = 0.15e-9
# a carry that turns several bits off settles with a tail of about 80 ps (band 32 was still 0.3% off at 240 ps),
# so each bit turned off past the first adds this much
CARRY_SETTLE = 60e-12
LEVEL_SETTLE = 0.4e-9
WINDOW = 0.2e-9
SLOW_MARGIN = 1.1
EDGE = 20e-12
PHASES = 8
SAVED = [f"v(ph{k})" for k in range(PHASES)] + ["v(xring.vring)", "i(vddr)"]
# with eight phases a window of 1.25 periods holds at least two whole periods of each direction
WINDOW_PERIODS = 1.25
MIN_PERIODS = 4
MAX_SPREAD = 5e-3
# a run that stops with too small a time step is repeated on the next rung, with a largest step under the fastest
# edge and chgtol nearer the charge of the smallest nodes (a few tenths of a femtofarad)
LADDER = (("4p", ""), ("2p", ""), ("2.5p", "chgtol=1e-15"), ("2.5p", "chgtol=1e-16"), ("2p", "chgtol=1e-16"))
# ff_cold starts on the second rung so that no run is repeated. At 4p its runs stopped just after a band or vctrl
# step, with or without chgtol=1e-15; 2.5p with chgtol=1e-15 passed both stops for about 20% more iterations,
# where chgtol=1e-16 at 4p took 2.4 times as many. A band chunk of run U at ff_cold took 88,793 Newton
# iterations at 2p against 111,388 at 2.5p with chgtol=1e-15, which rejected 5,980 time points, and its ring
# read within 0.03% of it in every 2 ns window.
FIRST_RUNG = {"ff_cold": 1}
CHUNK_WORKERS = 2
WIDENINGS = 4

# nodes of the node rows; the correctors' and buffers' outputs are nets of the phase generator or of the deck, so
# they are listed here rather than found in the cells
BANK = "capbank"
BANK_INSTANCES = [f"xring.xbank{k}" for k in range(PHASES)]
CORRECTOR = "dcc"
CORRECTOR_INSTANCES = [f"xphasegen.xdcc{k}" for k in range(PHASES)]
BUFFER = "phbuf"
BUFFER_INSTANCES = [f"xphasegen.xbuf{k}" for k in range(PHASES)]
CORRECTOR_OUTPUTS = ["tap"] + [f"xphasegen.tap{k}" for k in range(1, PHASES)] + [f"xphasegen.clkb{k}" for k in range(PHASES)]
BUFFER_OUTPUTS = [f"clk{k}" for k in range(PHASES)]
PLATE = "bot{bit}"

# a plate that was just turned off starts from its on level and creeps back to mid-supply through its hold, which is
# the band search's transient rather than the band's own level, so the node rows leave it out for this many hold
# time constants (resistor times the plate's capacitors; the switch's junctions add a few percent)
RECOVERY_CONSTANTS = 5
# the node rows' floor, against which a recovering plate is timed
RECOVERED = -0.05
# an off plate starts where its cycle would put it: the hold's level plus its share of the phase's distance from the
# phase's mean, with the phases swinging from ground to about 0.7 of the supply (0.68 at ff_cold, 0.74 at ss_hot)
MIDPOINT = "vmid"
MIDPOINT_SHARE = 0.5
RING_SWING = 0.7

HOLD_TEMPS = (-40, 110)
HOLD_SUPPLIES = (0.665, 0.735)
HOLD_POINTS = 21
HOLD_MARGIN = 1.3


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd", "temp")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff (signoff sim signoff/rxpll.toml tuning)") from None


def subcircuit(netlist, cell):
    """Ports and device lines (as fields) of a subcircuit, from a netlist's text."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            body, ports = [], set(fields[2:])
        elif body is not None and fields[0].lower().startswith(".ends"):
            break
        elif body is not None and not fields[0].startswith(("*", ".")):
            body.append(fields)
    else:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return ports, body


def internal_nets(netlist, cell):
    """Nets of a subcircuit that are not its ports, from a netlist's text."""
    ports, body = subcircuit(netlist, cell)
    nets = set()
    for fields in body:
        kind = fields[0][0].lower()
        if kind in "nm":
            terminals = fields[1:5]
        elif kind in "rcld":
            terminals = fields[1:3]
        elif kind == "x":
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
        else:
            raise ValueError(f"{cell}: cannot read the nets of {fields[0]}")
        if len(terminals) < 2:
            raise ValueError(f"{cell}: {fields[0]} has too few nets")
        nets.update(terminals)
    return sorted(nets - ports - {"0"})


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def spice_value(text, known):
    """A value as a netlist gives it: a number with an optional scale, or a product of numbers and known parameters."""
    product = 1.0
    for factor in text.strip().strip("{}'\"").split("*"):
        factor = factor.strip().lower()
        if factor in known:
            product *= known[factor]
            continue
        match = NUMBER.fullmatch(factor)
        if not match:
            raise ValueError(f"cannot read the value {text}")
        product *= float(match[1]) * SCALES.get(match[2], 1.0)
    return product


def parameters(*texts):
    """.param values of some SPICE texts; a later text wins, as ngspice keeps the last value given."""
    known = {}
    for text in texts:
        for line in text.splitlines():
            fields = line.split(None, 1)
            if len(fields) < 2 or fields[0].lower() != ".param":
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", fields[1]):
                known[name.lower()] = spice_value(value, known)
    return known


def plate_constants(netlist, cell, known, bits=BAND_BITS):
    """Each bit's plate as {bit: (hold time constant, coupling)}.

    The time constant is the plate's one resistor times every capacitor on it, and the coupling is the largest of
    those capacitors, the bank's own, over their sum.
    """
    _, body = subcircuit(netlist, cell)
    constants = {}
    for bit in range(bits):
        plate = PLATE.format(bit=bit)
        resistors = [fields for fields in body if fields[0][0].lower() == "r" and plate in fields[1:3]]
        capacitors = [spice_value(fields[3], known) for fields in body if fields[0][0].lower() == "c" and plate in fields[1:3]]
        if len(resistors) != 1 or not capacitors:
            raise ValueError(f"{cell}: {plate} needs one hold resistor and a capacitor, has {len(resistors)} and "
                             f"{len(capacitors)}")
        constants[bit] = (spice_value(resistors[0][3], known) * sum(capacitors), max(capacitors) / sum(capacitors))
    return constants


def switch_events(pairs, starts):
    """(time, bit, turned on) for every band bit that changes, at the start of the pair that changes it."""
    events = []
    for (before, _), (after, _), start in zip(pairs, pairs[1:], starts[1:]):
        for bit in range(BAND_BITS):
            if (before ^ after) >> bit & 1:
                events.append((start, bit, bool(after >> bit & 1)))
    return events


def recovering(events, plates, start):
    """Bits still off at start that were turned off less than RECOVERY_CONSTANTS hold time constants before it."""
    latest = {}
    for time, bit, on in sorted(events):
        if time <= start:
            latest[bit] = (time, on)
    return {bit for bit, (time, on) in latest.items() if not on and start - time < RECOVERY_CONSTANTS * plates[bit][0]}


def plate_nodes(bits, instances=BANK_INSTANCES):
    return {f"{instance}.{PLATE.format(bit=bit)}" for instance in instances for bit in bits}


def plate_recovery(time, found, events):
    """Worst recovery of the plates after each turn-off, up to the bit's next turn-on or the run's end.

    Returns (lowest level, its node, longest time from a turn-off to the plate's last point below RECOVERED), or
    None where no bit turns off. found holds the plate waves by node name.
    """
    worst = None
    for start, bit, on in events:
        if on:
            continue
        stop = min([time[-1]] + [other for other, again, turned_on in events if again == bit and turned_on and other > start])
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"fewer than two points after bit {bit} turns off at {start:.4g} s")
        nodes = sorted(plate_nodes([bit]))
        missing = [node for node in nodes if node not in found]
        if missing:
            raise BenchError(f"no wave of {missing[0]}")
        for node in nodes:
            values = found[node][inside]
            if not np.all(np.isfinite(values)):
                raise BenchError(f"{node} is not finite after {start:.4g} s")
            below = time[inside][values < RECOVERED]
            low = (float(values.min()), node, float(below[-1] - start) if below.size else 0.0)
            if worst is None:
                worst = low
            worst = (min(worst[0], low[0]), worst[1] if worst[0] <= low[0] else low[1], max(worst[2], low[2]))
    return worst


def node_groups(netlist):
    """Saved node names of the bank and of the corrector with its buffers, each group in its own list."""
    bank = [f"{instance}.{net}" for instance in BANK_INSTANCES for net in internal_nets(netlist, BANK)]
    corrector = [f"{instance}.{net}" for instance in CORRECTOR_INSTANCES for net in internal_nets(netlist, CORRECTOR)]
    corrector += [f"{instance}.{net}" for instance in BUFFER_INSTANCES for net in internal_nets(netlist, BUFFER)]
    corrector += CORRECTOR_OUTPUTS + BUFFER_OUTPUTS
    return {"bank": bank, "corrector": corrector}


def node_extremes(time, waves, windows):
    """Lowest and highest level over the windows of every node: (low, its node, high, its node).

    A window that the run does not reach, or that holds fewer than two points, fails.
    """
    if not waves:
        raise BenchError("no node waves to read")
    low, high = (float("inf"), None), (-float("inf"), None)
    for start, stop in windows:
        if start < time[0] or stop > time[-1] * (1 + 1e-9):
            raise BenchError(f"the node waves stop before the window from {start:.4g} s to {stop:.4g} s")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"fewer than two points from {start:.4g} s to {stop:.4g} s")
        for name, wave in waves.items():
            values = wave[inside]
            if not np.all(np.isfinite(values)):
                raise BenchError(f"{name} is not finite from {start:.4g} s to {stop:.4g} s")
            low = min(low, (float(values.min()), name), key=lambda item: item[0])
            high = max(high, (float(values.max()), name), key=lambda item: item[0])
    return low[0], low[1], high[0], high[1]


def node_levels(levels, bands):
    """Lowest and highest level by group over the windows of some bands: {group: (low, node, pair, high, node, pair)}."""
    result = {}
    for pair, windows in sorted(levels.items()):
        if pair[0] not in bands:
            continue
        for window in windows:
            for group, (low, low_node, high, high_node) in window.items():
                best = result.get(group)
                if best is None:
                    best = (low, low_node, pair, high, high_node, pair)
                if low < best[0]:
                    best = (low, low_node, pair) + best[3:]
                if high > best[3]:
                    best = best[:3] + (high, high_node, pair)
                result[group] = best
    if not result:
        raise BenchError(f"no node levels at bands {sorted(bands)}")
    return result


def preset_voltage(supply):
    return PRESET * supply / NOMINAL_SUPPLY


def band_levels(supply):
    """Three control voltages for the band curves and the hold runs: the clamp ends and the preset."""
    low, high = CLAMP
    return [low, preset_voltage(supply), high]


def level_major(bands, levels):
    """(band, vctrl) pairs and whether each is measured, sweeping the bands up at each vctrl in turn.

    Every band is entered from the band below it, with an unmeasured pair on that band where the sweep does not
    pass it. A band entered from above ran up to 0.3% apart, enough to bend its gain.
    """
    pairs, measured = [], []
    for level in levels:
        previous = None
        for band in sorted(bands):
            if band > 0 and previous != band - 1:
                pairs.append((band - 1, level))
                measured.append(False)
            pairs.append((band, level))
            measured.append(True)
            previous = band
    return pairs, measured


def settles(pairs, first=FIRST_SETTLE, band=BAND_SETTLE, level=LEVEL_SETTLE, carry=CARRY_SETTLE):
    """Settling time ahead of each pair's window: the start, a vctrl step, or a band change by the bits it turns off."""
    waits = [first]
    for (before, vctrl_before), (after, vctrl_after) in zip(pairs, pairs[1:]):
        if vctrl_after != vctrl_before:
            waits.append(level)
        else:
            turned_off = bin(before & ~after).count("1")
            waits.append(band + carry * max(0, turned_off - 1))
    return waits


def timetable(lengths, waits):
    """Start and measurement window (from, to) of each pair of a run, given each window's length and settling time."""
    starts, windows, time = [], [], 0.0
    for length, wait in zip(lengths, waits):
        starts.append(time)
        time += wait
        windows.append((time, time + length))
        time += length
    return starts, windows


def window_lengths(pairs, coarse, preset, margin=SLOW_MARGIN):
    """Windows of WINDOW_PERIODS periods of each band, from its coarse frequency at the preset less a margin."""
    codes = sorted(coarse)
    periods = [1 / frequency_at(coarse[code], preset) for code in codes]
    return [max(WINDOW, WINDOW_PERIODS * margin * float(np.interp(band, codes, periods))) for band, _ in pairs]


def steps(starts, values):
    """PWL points of a piecewise-constant waveform that changes at each start with an edge of EDGE.

    The edge follows the start, so it falls in the settling time and never in the window before it.
    """
    points = [(0.0, values[0])]
    for start, before, after in zip(starts[1:], values, values[1:]):
        if after != before:
            points += [(start, before), (start + EDGE, after)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def plate_start(band, supply, plates):
    """Initial levels of the holds' midpoints and of the off plates, as the running ring leaves them at its start."""
    middle = MIDPOINT_SHARE * supply
    levels = [f"v({instance}.{MIDPOINT})={middle:.6g}" for instance in BANK_INSTANCES]
    for bit, (_, coupling) in sorted(plates.items()):
        if (band >> bit) & 1:
            continue
        for phase, instance in enumerate(BANK_INSTANCES):
            start = supply if phase < PHASES // 2 else 0.0
            levels.append(f"v({instance}.{PLATE.format(bit=bit)})={middle + coupling * (start - RING_SWING * supply / 2):.6g}")
    return levels


def deck(env, pairs, lengths, waits, supply, plates, temp=None, nodes=()):
    """Bias, ring and phase generator with the tap on a divider-input copy, stepping the band and vctrl through pairs."""
    starts, windows = timetable(lengths, waits)
    # the run goes a little past the last window, so rounding of its end never cuts the window short
    stop = windows[-1][1] + 10e-12
    lines = [f"* rxpll tuning at {env['corner']}", f'.include "{ROOT / LEVELS[0]}"', f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in LEVELS[1:]]
    if temp is not None:
        lines.append(f".temp {temp}")

    # supplies, the ring on its own source
    lines += [f"vdd vdd 0 {supply}", f"vddr vddr 0 {supply}", f"vddl vddl 0 {supply}"]
    lines.append(f"ven en 0 {supply}")

    # band code and control voltage, from logic and filter impedances
    for bit in range(BAND_BITS):
        levels = [supply * ((band >> bit) & 1) for band, _ in pairs]
        lines += [f"vband{bit} band_source{bit} 0 {steps(starts, levels)}", f"rband{bit} band_source{bit} band{bit} {{1k*rscale}}"]
    lines += [f"vctrl vctrl_source 0 {steps(starts, [vctrl for _, vctrl in pairs])}", "rctrl vctrl_source vctrl {1k*rscale}"]
    for path in range(8):
        for bit in range(5):
            lines.append(f"rdcc{path}_{bit} {'vdd' if (DCC_MID >> bit) & 1 else '0'} dcc{path}_{bit} {{1k*rscale}}")

    # bias with its other outputs into diodes
    lines += ["xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
              "Nload_cp isnk_cp isnk_cp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
              "Nload_cpsrc isrc_cp isrc_cp 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
              "Nload_amp isnk_amp isnk_amp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
              "Nload_ampsrc isrc_amp isrc_amp 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
              "Nload_det isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n"]

    # ring and its load
    phases = " ".join(f"ph{k}" for k in range(8))
    codes = " ".join(f"dcc{path}_{bit}" for path in range(8) for bit in range(5))
    clocks = " ".join(f"clk{k}" for k in range(8))
    lines.append(f"xring en vctrl {' '.join(f'band{bit}' for bit in range(BAND_BITS))} {phases} enb isnk_ring vddr 0 ring")
    lines.append(f"xphasegen {phases} {codes} {clocks} tap vdd vddl 0 phasegen")
    lines.append("xdivider_input tap vdd 0 tap_dummy")

    # the ring starts from one conflict rather than from its balanced point, so it oscillates at once
    lines.append(".ic " + " ".join(f"v(ph{k})={supply if k < 4 else 0}" for k in range(8)))

    # the off plates start near their running level, because the hold takes up to 25 ns (five time constants) to
    # bring them there, far longer than the first window's wait
    lines += [f".ic {level}" for level in plate_start(pairs[0][0], supply, plates)]

    saved = " ".join(SAVED)
    extra = " ".join(f"v({node})" for node in nodes)
    writes = [f"wrdata waves.txt {saved}"] + ([f"wrdata nodes.txt {extra}"] if nodes else [])
    lines += [".option method=trap klu OPTIONS", f".save {saved} {extra}".rstrip(), f".tran 1p {stop:.12g} 0 MAX_STEP",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              *writes, "echo tuning_end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def simulate(folder, name, text, first=0):
    """Run a deck, again on the next rung of LADDER where ngspice stops with too small a time step. Returns the waves' path."""
    for attempt, (step, options) in enumerate(LADDER[first:], start=first):
        run = f"{name}_{attempt}" if attempt else name
        (folder / f"{run}.sp").write_text(text.replace("MAX_STEP", step).replace("OPTIONS", options)
                                          .replace("waves.txt", f"{run}.txt").replace("nodes.txt", f"{run}_nodes.txt"))
        with (folder / f"{run}.log").open("w") as out:
            code = cores.ngspice(f"{run}.sp", folder, out)
        log = (folder / f"{run}.log").read_text(errors="replace")
        failed = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if not failed and code == 0 and "tuning_end_reached" in log:
            return folder / f"{run}.txt"
        if not any("Timestep too small" in line for line in failed):
            break
        print(f"{run}: time step too small with a largest step of {step} {options}", flush=True)
    raise BenchError(f"ngspice failed in {run}: {(failed or [f'exit code {code}, end not reached'])[:2]}")


def window_frequencies(time, phases, windows):
    """Frequency in each window from the whole periods of every phase, each edge direction on its own, at mid-swing.

    Each phase contributes the periods between its own rising edges and between its own falling edges, so a window
    little longer than one period holds several. The spread of the periods checks that the ring has settled.
    """
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise BenchError(f"the run stopped at {time[-1]:.4g} s, before {windows[-1][1]:.4g} s")
    result = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        periods = []
        for wave in phases:
            swing = wave[inside]
            if swing.size < 2 or swing.max() - swing.min() < 0.1:
                raise BenchError(f"the ring does not swing from {start:.4g} s to {stop:.4g} s")
            middle = (swing.max() + swing.min()) / 2
            for rising in (True, False):
                found = measure.crossings(time[inside], swing, middle, rising)
                periods += list(np.diff(found))
        if len(periods) < MIN_PERIODS:
            raise BenchError(f"{len(periods)} whole periods from {start:.4g} s to {stop:.4g} s, fewer than {MIN_PERIODS}")
        spread = max(periods) / min(periods) - 1
        if spread > MAX_SPREAD:
            raise BenchError(f"the periods spread by {100 * spread:.2f}% from {start:.4g} s to {stop:.4g} s")
        result.append(len(periods) / sum(periods))
    return result


def window_means(time, wave, windows):
    return [measure.average_power(time, wave, start, stop) for start, stop in windows]


def run_pairs(env, folder, name, pairs, lengths, waits, supply, plates, temp=None, groups=None, levels=None,
              recoveries=None):
    """Rows of the pairs with a window; a pair whose window is empty only sets the state ahead of the next.

    plates is plate_constants' result. With groups ({group: node names}), each window's node extremes by group go into
    levels[(band, vctrl)], leaving out the plates still recovering from a turn-off, and the run's plate_recovery goes
    into recoveries where it is given.
    """
    nodes = [node for names in (groups or {}).values() for node in names]
    text, windows = deck(env, pairs, lengths, waits, supply, plates, temp, nodes)
    path = simulate(folder, name, text, FIRST_RUNG.get(env["corner"], 0))
    data = waves.read_wrdata(path, SAVED)
    events = switch_events(pairs, timetable(lengths, waits)[0])
    kept = [index for index, length in enumerate(lengths) if length > 0]
    pairs, windows = [pairs[index] for index in kept], [windows[index] for index in kept]
    if groups:
        found = waves.read_wrdata(path.with_name(f"{path.stem}_nodes.txt"), [f"v({node})" for node in nodes])
        for pair, window in zip(pairs, windows):
            skipped = plate_nodes(recovering(events, plates, window[0]))
            extremes = {}
            for group, names in groups.items():
                extremes[group] = node_extremes(found["time"], {node: found[f"v({node})"] for node in names
                                                                if node not in skipped}, [window])
            levels.setdefault(pair, []).append(extremes)
        if recoveries is not None:
            watched = plate_nodes(plates)
            recoveries.append(plate_recovery(found["time"], {node: found[f"v({node})"] for node in nodes if node in watched},
                                             events))
    frequencies = window_frequencies(data["time"], [data[f"v(ph{k})"] for k in range(PHASES)], windows)
    rails = window_means(data["time"], data["v(xring.vring)"], windows)
    currents = [-value for value in window_means(data["time"], data["i(vddr)"], windows)]
    return [(band, vctrl, frequency, rail, current)
            for (band, vctrl), frequency, rail, current in zip(pairs, frequencies, rails, currents)]


def curves_of(rows):
    """{band: (control voltages, frequencies)}, sorted by voltage."""
    curves = {}
    for band, vctrl, frequency, *_ in rows:
        curves.setdefault(band, []).append((vctrl, frequency))
    return {band: tuple(np.array(column) for column in zip(*sorted(points))) for band, points in curves.items()}


def frequency_at(curve, vctrl):
    voltages, frequencies = curve
    return float(np.interp(vctrl, voltages, frequencies))


def pick(curves, preset, target):
    """The controller's rule: the fastest band whose frequency at the preset does not exceed the target, or None."""
    slower = [band for band, curve in curves.items() if frequency_at(curve, preset) <= target]
    return min(slower) if slower else None


def lock_voltage(curve, target, preset):
    """Control voltage at which a band reaches target, from its curve above the preset, extrapolated past the clamp."""
    voltages, frequencies = curve
    keep = voltages >= preset - 1e-9
    voltages, frequencies = voltages[keep], frequencies[keep]
    if voltages.size < 2:
        raise ValueError("a band needs two points at or above the preset")
    if np.any(np.diff(frequencies) <= 0):
        return float("inf")
    if target <= frequencies[-1]:
        return float(np.interp(target, frequencies, voltages))
    slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    return float(voltages[-1] + (target - frequencies[-1]) / slope)


def targets(low, high):
    return np.arange(np.ceil(low / GRID_HZ), np.floor(high / GRID_HZ) + 1) * GRID_HZ


def coverage(curves, preset):
    """Lowest and highest target of the continuous run of targets around CENTRE_HZ that the rule brings within the clamp.

    A target is covered when the band that the rule picks reaches it at or below the clamp's top. Above the preset
    frequency of the fastest band simulated, a faster band may be the right pick, so those targets count as uncovered
    unless that band is band 0.
    """
    fastest = min(curves)
    ceiling = max(frequency_at(curve, CLAMP[1]) for curve in curves.values())
    if fastest != 0:
        ceiling = min(ceiling, frequency_at(curves[fastest], preset))
    floor = min(frequency_at(curve, preset) for curve in curves.values())
    grid = targets(floor, ceiling)

    def covered(target):
        band = pick(curves, preset, target)
        return band is not None and lock_voltage(curves[band], target, preset) <= CLAMP[1] + 1e-9

    if grid.size == 0 or not covered(CENTRE_HZ) or not floor <= CENTRE_HZ <= ceiling:
        return CENTRE_HZ, CENTRE_HZ
    flags = np.array([covered(target) for target in grid])
    centre = int(np.searchsorted(grid, CENTRE_HZ))
    low = centre
    while low > 0 and flags[low - 1]:
        low -= 1
    high = min(centre, grid.size - 1)
    while high < grid.size - 1 and flags[high + 1]:
        high += 1
    return float(grid[low]), float(grid[high])


def bands_in_use(curves, preset):
    """Bands that the rule picks for some target from LOW_HZ to HIGH_HZ."""
    return sorted({band for band in (pick(curves, preset, target) for target in targets(LOW_HZ, HIGH_HZ)) if band is not None})


def lock_voltage_max(curves, preset):
    """Highest control voltage at which the picked band reaches a target from LOW_HZ to HIGH_HZ."""
    worst = -float("inf")
    for target in targets(LOW_HZ, HIGH_HZ):
        band = pick(curves, preset, target)
        if band is None:
            return float("inf")
        worst = max(worst, lock_voltage(curves[band], target, preset))
    return worst


def overlap(curves):
    """Least overlap, as a percentage of the faster band's bottom, of adjacent bands whose ranges reach LOW_HZ to HIGH_HZ."""
    def reaches(band):
        return frequency_at(curves[band], CLAMP[0]) <= HIGH_HZ and frequency_at(curves[band], CLAMP[1]) >= LOW_HZ

    pairs = [(band, band + 1) for band in curves if band + 1 in curves and reaches(band) and reaches(band + 1)]
    if not pairs:
        raise ValueError("no two adjacent bands reach the range")
    return min(100 * (frequency_at(curves[slower], CLAMP[1]) / frequency_at(curves[faster], CLAMP[0]) - 1)
               for faster, slower in pairs)


def fractional_gains(curve):
    """d ln f / d vctrl between adjacent control voltages, per volt."""
    voltages, frequencies = curve
    if voltages.size < 2 or np.any(np.diff(voltages) <= 0):
        raise ValueError("a gain needs increasing control voltages")
    return np.diff(np.log(frequencies)) / np.diff(voltages)


def largest_step(curves, bands, preset):
    """Largest fractional step at the preset between a band in use and the next faster band."""
    return max(frequency_at(curves[band - 1], preset) / frequency_at(curves[band], preset) - 1 for band in bands)


def hold_range(search, other, preset, step):
    """Control voltages at the other temperature for every lock point that a search at the first can leave.

    After the search the lock point lies between the preset and the voltage at which the band runs a step faster
    than at the preset. Each such frequency is found again on the other curve.
    """
    top = lock_voltage(search, frequency_at(search, preset) * (1 + step), preset)
    voltages = np.linspace(preset, min(top, CLAMP[1]), HOLD_POINTS)
    found = [lock_voltage_any(other, frequency_at(search, voltage)) for voltage in voltages]
    if top > CLAMP[1]:
        found.append(float("inf"))
    return min(found), max(found)


def lock_voltage_any(curve, target):
    """Control voltage at which a curve reaches target, extrapolated linearly past either end."""
    voltages, frequencies = curve
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the curve does not rise with the control voltage")
    if target < frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
        return float(voltages[0] + (target - frequencies[0]) / slope)
    if target > frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
        return float(voltages[-1] + (target - frequencies[-1]) / slope)
    return float(np.interp(target, frequencies, voltages))


def band_set(coarse, preset):
    """Bands expected from the band for HIGH_HZ less one to the band for LOW_HZ plus one, by interpolating the period in code.

    Half a band is added at each end for the error of the interpolation.
    """
    codes = np.array(sorted(coarse))
    periods = np.array([1 / frequency_at(coarse[code], preset) for code in codes])
    if np.any(np.diff(periods) <= 0):
        raise BenchError("the coarse bands do not slow down with the code")

    def code_for(frequency):
        return float(np.interp(1 / frequency, periods, codes))

    first = int(np.clip(np.ceil(code_for(HIGH_HZ) - 0.5) - 1, 0, 2 ** BAND_BITS - 1))
    last = int(np.clip(np.ceil(code_for(LOW_HZ) + 0.5) + 1, 0, 2 ** BAND_BITS - 1))
    return list(range(first, last + 1))


def ends(curves, preset):
    """The band for HIGH_HZ less one and the band for LOW_HZ plus one, within the codes; None where no band is picked."""
    top, bottom = pick(curves, preset, HIGH_HZ), pick(curves, preset, LOW_HZ)
    return (None if top is None else max(top - 1, 0)), (None if bottom is None else min(bottom + 1, 2 ** BAND_BITS - 1))


def widen(curves, preset):
    """Bands still missing from the bands in use and one beyond each end."""
    first, last = ends(curves, preset)
    missing = {band for band in (first, last) if band is not None}
    if last is None:
        missing.add(max(curves) + 1)
    return sorted(band for band in missing if 0 <= band < 2 ** BAND_BITS and band not in curves)


def row_bands(curves, preset):
    """The curves of the bands in use and one beyond each end, which every row reads, so extra bands move no figure."""
    first, last = ends(curves, preset)
    first = min(curves) if first is None else first
    last = max(curves) if last is None else last
    return {band: curve for band, curve in curves.items() if first <= band <= last}


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("band,vctrl_v,freq_hz,rail_v,ring_a\n")
        for row in sorted(rows):
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def read_table(path):
    """Rows of a table that write_table wrote: (band, vctrl, frequency, rail, current)."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != "band,vctrl_v,freq_hz,rail_v,ring_a":
        raise ValueError(f"{path}: not a tuning table")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            rows.append((int(fields[0]), *(float(field) for field in fields[1:])))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return rows


def print_rows(rows, title):
    print(title)
    print("band  vctrl_v  freq_ghz  rail_v  ring_ma")
    for band, vctrl, frequency, rail, current in sorted(rows):
        print(f"{band:4d}  {vctrl:.4f}  {frequency / 1e9:.4f}  {rail:.4f}  {current * 1e3:.4f}")


def main():
    env = environment()
    folder = Path(env["dir"])
    supply = float(env["vdd"])
    preset = preset_voltage(supply)
    levels = band_levels(supply)

    netlist = Path(env["netlist"]).read_text()
    groups = node_groups(netlist)
    known = parameters((ROOT / LEVELS[0]).read_text(), Path(env["header"]).read_text())
    plates = plate_constants(netlist, BANK, known)
    print("plate hold time constants: " + ", ".join(f"bit {bit} {tau * 1e9:.2f} ns" for bit, (tau, _) in sorted(plates.items())))
    levels_seen, recoveries = {}, []

    # coarse bands at the preset, to place the bands in reach
    pairs = [(band, preset) for band in COARSE_BANDS]
    waits = settles(pairs, band=COARSE_SETTLE)
    coarse = curves_of(run_pairs(env, folder, "coarse", pairs, COARSE_WINDOWS, waits, supply, plates, groups=groups,
                                 levels=levels_seen, recoveries=recoveries))
    for band in sorted(coarse):
        print(f"coarse band {band}: {frequency_at(coarse[band], preset) / 1e9:.4f} GHz at {preset:.4f} V")

    def band_rows(name, bands):
        pairs, measured = level_major(bands, levels)
        lengths = [length if keep else 0.0 for keep, length in zip(measured, window_lengths(pairs, coarse, preset))]
        return run_pairs(env, folder, name, pairs, lengths, settles(pairs), supply, plates, groups=groups,
                         levels=levels_seen, recoveries=recoveries)

    # bands in reach split between the workers, then widened until one band lies beyond each end
    bands = band_set(coarse, preset)
    size = -(-len(bands) // CHUNK_WORKERS)
    chunks = [bands[first:first + size] for first in range(0, len(bands), size)]
    rows = []
    with ThreadPoolExecutor(CHUNK_WORKERS) as pool:
        for part in pool.map(band_rows, [f"bands{index}" for index in range(len(chunks))], chunks):
            rows += part
    for count in range(WIDENINGS):
        missing = widen(curves_of(rows), preset)
        if not missing:
            break
        rows += band_rows(f"wider{count}", missing)
    else:
        raise BenchError(f"the band set still lacks a band beyond an end after {WIDENINGS} widenings")
    print_rows(rows, f"bands at {env['corner']}")
    write_table(folder / "tuning.csv", rows)
    curves = row_bands(curves_of(rows), preset)

    low, high = coverage(curves, preset)
    use = bands_in_use(curves, preset)
    gains = np.concatenate([fractional_gains(curves[band]) for band in use])
    step = largest_step(curves, use, preset)
    print(f"bands read: {min(curves)} to {max(curves)}, in use: {use[0]} to {use[-1]}")
    print(f"slowest band in use at the preset: {frequency_at(curves[use[-1]], preset) / 1e9:.4f} GHz")
    print(f"fastest band in use at the preset: {frequency_at(curves[use[0]], preset) / 1e9:.4f} GHz")
    widest = max(use, key=lambda band: frequency_at(curves[band - 1], preset) / frequency_at(curves[band], preset))
    print(f"largest step at the preset: band {widest - 1} at {frequency_at(curves[widest - 1], preset) / 1e9:.4f} GHz "
          f"to band {widest} at {frequency_at(curves[widest], preset) / 1e9:.4f} GHz")

    # band held across temperature: the band for HIGH_HZ at both extremes and both supply ends
    band = pick(curves, preset, HIGH_HZ)
    cases = [(hold_supply, temp) for hold_supply in HOLD_SUPPLIES for temp in HOLD_TEMPS]

    def hold_rows(case):
        hold_supply, temp = case
        pairs = [(band, level) for level in band_levels(hold_supply)]
        lengths = window_lengths(pairs, coarse, preset, HOLD_MARGIN)
        return run_pairs(env, folder, f"hold_{hold_supply:g}_{temp}", pairs, lengths, settles(pairs), hold_supply, plates,
                         temp=temp)

    with ThreadPoolExecutor(CHUNK_WORKERS) as pool:
        held = dict(zip(cases, pool.map(hold_rows, cases)))
    hold = []
    for hold_supply in sorted({hold_supply for hold_supply, _ in cases}):
        for temp in HOLD_TEMPS:
            print_rows(held[hold_supply, temp], f"band {band} at {hold_supply} V, {temp} C")
        for search, other in (HOLD_TEMPS, HOLD_TEMPS[::-1]):
            reach = hold_range(curves_of(held[hold_supply, search])[band], curves_of(held[hold_supply, other])[band],
                               preset_voltage(hold_supply), step)
            print(f"found at {search} C, {hold_supply} V: {reach[0]:.4f} to {reach[1]:.4f} V at {other} C")
            hold.append(reach)

    # node levels at band 0, where every plate is off, and at the bands in use
    found = node_levels(levels_seen, {0, *use})
    for title, bands in (("band 0", {0}), ("bands in use", set(use))):
        for group, (lowest, lowest_node, lowest_pair, highest, highest_node, highest_pair) in sorted(
                node_levels(levels_seen, bands).items()):
            print(f"{group} nodes at {title}: lowest {lowest:.4f} V at {lowest_node} (band {lowest_pair[0]}, "
                  f"{lowest_pair[1]:.4f} V), highest {highest:.4f} V at {highest_node} (band {highest_pair[0]}, "
                  f"{highest_pair[1]:.4f} V)")

    # plates after a turn-off, which the node rows leave out
    turned_off = [recovery for recovery in recoveries if recovery is not None]
    if not turned_off:
        raise BenchError("no plate was turned off in any run, so the plate recovery cannot be read")
    recovery_low, recovery_node = min((low, node) for low, node, _ in turned_off)
    recovery_time = max(seconds for _, _, seconds in turned_off)
    print(f"plate recovery: lowest {recovery_low:.4f} V at {recovery_node}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    print(f"low_ghz = {low / 1e9:.4f}")
    print(f"high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {overlap(curves):.3f}")
    print(f"gain_min_per_v = {gains.min():.4f}")
    print(f"gain_max_per_v = {gains.max():.4f}")
    print(f"step_max_pct = {100 * step:.3f}")
    print(f"lock_vmax_v = {lock_voltage_max(curves, preset):.4f}")
    print(f"hold_vmin_v = {min(low for low, _ in hold):.4f}")
    print(f"hold_vmax_v = {max(high for _, high in hold):.4f}")
    print(f"plate_recovery_low_v = {recovery_low:.4f}")
    print(f"plate_recovery_ns = {recovery_time * 1e9:.3f}")
    for group in sorted(found):
        print(f"node_low_{group}_v = {found[group][0]:.4f}")
        print(f"node_headroom_{group}_v = {supply - found[group][3]:.4f}")
    print(f"node_low_v = {min(extremes[0] for extremes in found.values()):.4f}")
    print(f"node_headroom_v = {supply - max(extremes[3] for extremes in found.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
