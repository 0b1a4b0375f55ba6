#!/usr/bin/env python3
"""Closed-loop transistor bench of rxpll at one corner, run by signoff as the command bench 'loop'.

The band and the start voltage for 4.5 GHz come from the corner's own oscillator, then the whole
transistor loop runs at N = 18 from that start with the reference shifted by 50 ps.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import measure, waves  # noqa: E402

TARGET_HZ = 4.5e9
REF_PERIOD = 4e-9
DIVIDE = 18
PROG, SWALLOW = 4, 2
REF_SHIFT = 50e-12
LOOP_STOP = 500e-9
POWER_WINDOW = 100e-9
ACCURACY = 1e-3
BAND_BITS = 7
BISECTIONS = 12
DCC_MID = 16

SUPPLY_RAMP = 100e-12
EN_RISE = 300e-12
RST_FALL = 4e-9
PUMP_DELAY = 1e-9
SEARCH_STOP = 5.5e-9
SETTLED = 3.5e-9
CONFIRM_STOP = 7e-9
MAX_STEPS = ("4p", "2p", "1p")
SEGMENT_STEPS = ("4p", "3.7p", "3.4p", "2p", "1p")
FIRST_JOIN = 20e-9
SEGMENT_CYCLES = 10
JOIN_AFTER_EDGE = 3e-9

TOP = "rxpll"
OPTIONS = ""
LEVELS = ["spice/params.spice", "spice/ring.spice", "spice/phasegen.spice", "spice/duty_detector.spice",
          "spice/divider.spice", "spice/rxpll.spice"]


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff (signoff sim signoff/rxpll.toml loop)") from None


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def level_source(name, node, high):
    return f"v{name} {node} 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})" if high else f"v{name} {node} 0 0"


def static_controls(band, codes):
    controls = {f"band{k}": bit for k, bit in enumerate(bits(band, BAND_BITS))}
    controls |= {f"prog{k}": bit for k, bit in enumerate(bits(PROG, 3))}
    controls |= {f"swallow{k}": bit for k, bit in enumerate(bits(SWALLOW, 2))}
    controls |= {f"dcc{path}_{k}": bit for path in range(8) for k, bit in enumerate(bits(codes[path], 5))}
    controls |= {"sel0": 0, "sel1": 0, "sel2": 0, "chop": 0, "preset": 0}
    return controls


def reference(ref_start, start=0.0):
    """The reference through a 50 ohm source with 20 ps edges into a 100 fF pad, as seen from a run that starts at start.

    Without the pad a tt run stopped with too small a time step on this node at a reference edge, where its
    time constant is far below the step. A run that starts later starts in the low half of a reference cycle.
    """
    if ref_start is None:
        lines = ["vref ref_source 0 0"]
    else:
        delay = ref_start - 10e-12 - start
        if delay < 0:
            delay %= REF_PERIOD
            if delay > REF_PERIOD / 2 - 40e-12:
                raise BenchError(f"a run starting at {start:.6g} s would start in the high half of a reference cycle")
        lines = [f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6g} 20p 20p {REF_PERIOD / 2 - 20e-12:.6g} {REF_PERIOD:.6g})"]
    return lines + ["rref ref_source ref {50*rscale}", "cpad ref 0 {100f*cscale}"]


def instance():
    ports = ["vdd", "vddl", "0", "ref", "rst", "osc_en", "cp_en", "preset", *(f"band{k}" for k in range(BAND_BITS)),
             *(f"prog{k}" for k in range(3)), *(f"swallow{k}" for k in range(2)),
             *(f"dcc{path}_{k}" for path in range(8) for k in range(5)), "sel0", "sel1", "sel2", "chop",
             *(f"clk{k}" for k in range(8)), "fb", "duty_hi", "vctrl"]
    return "xpll " + " ".join(ports) + f" {TOP}"


def state_print(nodes, path="state.txt"):
    """Control lines that print every node's voltage at the run's last point, in lines of at most 40 nodes."""
    lines = ["option numdgt=12", "let k = length(time) - 1"]
    for first in range(0, len(nodes), 40):
        group = " ".join(f"v({node})[k]" for node in nodes[first:first + 40])
        lines.append(f"print {group} {'>' if first == 0 else '>>'} {path}")
    return lines


def head(env, title):
    """The deck's title and includes: the corner's header, the cells and the SPICE levels above them."""
    return [f"* rxpll {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"'] + \
        [f'.include "{ROOT / level}"' for level in LEVELS]


def tail(tran, saved, nodes=None):
    """Options, the transient from its arguments after tstep, and the control block that writes saved and, with nodes, their end state."""
    lines = [f".option method=trap klu rshunt=1e10 {OPTIONS}"]
    if nodes:
        lines += [f".save {saved}"] + [f".save v({node})" for node in nodes]
    lines += [f".tran 1p {tran}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "run", f"wrdata waves.txt {saved}"]
    lines += state_print(nodes) if nodes else []
    return lines + ["print tran_end", ".endc", ".end"]


def top(env, band, vctrl, loop, ref_start=None, stop=SEARCH_STOP, release_divider=False, codes=(DCC_MID,) * 8, saved=None,
        pump_on=None, nodes=None):
    """The deck text: the whole rxpll with its digital controls tied, and either vctrl forced (oscillator runs) or the loop closed.

    With nodes, the run also saves those nodes and prints their voltages at its end, for the next segment to start from.
    """
    lines = head(env, f"{'closed loop' if loop else 'oscillator'} at {env['corner']}")

    # supplies and controls
    lines += [level_source("dd", "vdd", 1), level_source("ddl", "vddl", 1)]
    lines += [level_source(name, name, high) for name, high in static_controls(band, codes).items()]

    # the detector wakes in any state, so the pump is enabled only after the first reference and divider edges have reset it
    if pump_on is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        lines.append(f"vcp_en cp_en 0 pwl(0 0 {pump_on - 10e-12:.6g} 0 {pump_on + 10e-12:.6g} {{vdd}})")
    lines.append(f"vosc_en osc_en 0 pulse(0 {{vdd}} {EN_RISE - 10e-12:.4g} 20p 20p 1 2)")
    if release_divider:
        lines.append(f"vrst rst 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}} {RST_FALL - 10e-12:.4g} {{vdd}} {RST_FALL + 10e-12:.4g} 0)")
    else:
        lines.append(level_source("rst", "rst", 1))
    lines += reference(ref_start)
    lines.append(instance())

    # the run powers up from zero, so the large capacitors of the filter and the pump start charged
    if loop:
        lines.append(".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in ("vctrl", "xpll.xfilter.zero", "xpll.dummy", "xpll.vctrl_avg")))
    else:
        lines.append(f"vctrl_force vctrl 0 {vctrl:.6f}")

    saved = saved or ("v(ref) v(fb) v(vctrl) i(vdd)" if loop else "v(xpll.ph0) v(fb)")
    return "\n".join(lines + tail(f"{stop:.12g} 0 MAX_STEP uic", saved, nodes)) + "\n"


def segment(env, band, ref_start, start, stop, state, codes=(DCC_MID,) * 8):
    """A later segment of the loop run: supplies and controls steady, every node started from the last segment's end.

    ngspice solves the operating point with the nodes held at those voltages, so the devices' inner nodes
    start consistent with them; the run then goes on from start to stop in its own time, from zero.
    """
    lines = head(env, f"closed loop at {env['corner']}, from {start:.6g} s to {stop:.6g} s")
    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}"]
    lines += [f"v{name} {name} 0 {{{high}*vdd}}" for name, high in static_controls(band, codes).items()]
    lines += ["vcp_en cp_en 0 {vdd}", "vosc_en osc_en 0 {vdd}", "vrst rst 0 0"]
    lines += reference(ref_start, start)
    lines.append(instance())
    lines += [f".ic v({node})={value:.12g}" for node, value in state.items()]
    return "\n".join(lines + tail(f"{stop - start:.12g} 0 MAX_STEP", "v(ref) v(fb) v(vctrl) i(vdd)", list(state))) + "\n"


def start_run(folder, run, text, step):
    deck = folder / f"{run}.sp"
    deck.write_text(text.replace("MAX_STEP", step).replace("waves.txt", f"{run}.txt").replace("state.txt", f"{run}.state")
                    .replace("print tran_end", f"echo {run}_end_reached"))
    with (folder / f"{run}.log").open("w") as out:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)


def failures(folder, run, returncode):
    """The lines that void a run, and whether it stopped on too small a time step."""
    text = (folder / f"{run}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if not failed and (returncode or f"{run}_end_reached" not in text):
        failed = [f"exit code {returncode}, end not reached"]
    return failed, any("Timestep too small" in line for line in failed)


def step_ladder(folder, name, text, steps):
    """Run a deck, and again from its start at each smaller largest step of steps where ngspice gives up with too small a
    time step, which it does on this circuit at a point that moves with the step. Returns the run that completed and its step."""
    for attempt, step in enumerate(steps):
        run = f"{name}_{attempt}" if attempt else name
        failed, too_small = failures(folder, run, start_run(folder, run, text, step).wait())
        if not failed:
            return run, step
        if not too_small:
            break
        print(f"{run}: time step too small with a largest step of {step}", flush=True)
    raise BenchError(f"ngspice failed in {run}: {failed[:2]}; see {folder / run}.log")


def simulate(folder, name, text):
    """Run a short deck down the ladder MAX_STEPS, and give the path of its waveforms."""
    run, _ = step_ladder(folder, name, text, MAX_STEPS)
    return folder / f"{run}.txt"


def stopped_short(data, stop):
    return data["time"][-1] < stop * (1 - 1e-6)


def oscillator(env, folder, band, vctrl, count):
    """Ring frequency at one band and control voltage, from the edges of ph0 after the start-up."""
    name = f"osc{count:02d}"
    data = waves.read_wrdata(simulate(folder, name, top(env, band, vctrl, loop=False)), ["v(xpll.ph0)"])
    if stopped_short(data, SEARCH_STOP):
        raise BenchError(f"{name} stopped at {data['time'][-1]:.4g} s")
    swing = data["v(xpll.ph0)"][data["time"] > SETTLED]
    edges = measure.crossings(data["time"], data["v(xpll.ph0)"], (swing.max() + swing.min()) / 2)
    edges = edges[edges > SETTLED]
    if len(edges) < 4:
        raise BenchError(f"{name}: the ring gave {len(edges)} edges at band {band}, {vctrl:.4f} V")
    return measure.frequency(edges)


def find_start(env, folder, vdd):
    """Band by the controller's rule at the preset voltage, then vctrl by bisection to 0.1%."""
    preset = 0.325 * vdd / 0.70
    runs = iter(range(1000))
    faster = 0
    for bit in reversed(range(BAND_BITS)):
        trial = faster | 1 << bit
        if oscillator(env, folder, trial, preset, next(runs)) > TARGET_HZ:
            faster = trial
    band = 0 if faster == 0 and oscillator(env, folder, 0, preset, next(runs)) <= TARGET_HZ else faster + 1
    if band >= 1 << BAND_BITS:
        raise BenchError("every band runs above 4.5 GHz at the preset voltage")
    print(f"band: {band}", flush=True)

    low, high = preset, 0.45
    f_high = oscillator(env, folder, band, high, next(runs))
    if f_high < TARGET_HZ:
        raise BenchError(f"band {band} reaches only {f_high / 1e9:.4f} GHz at 0.45 V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        frequency = oscillator(env, folder, band, middle, next(runs))
        print(f"bisection: {middle:.5f} V {frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency / TARGET_HZ - 1) <= ACCURACY:
            return band, middle
        low, high = (middle, high) if frequency < TARGET_HZ else (low, middle)
    raise BenchError(f"bisection did not reach 0.1% in {BISECTIONS} steps")


def first_feedback_edge(env, folder, band, vctrl, vdd):
    text = top(env, band, vctrl, loop=False, stop=CONFIRM_STOP, release_divider=True)
    data = waves.read_wrdata(simulate(folder, "confirm", text), ["v(fb)"])
    if stopped_short(data, CONFIRM_STOP):
        raise BenchError("the confirming run stopped short")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    edges = edges[edges > RST_FALL]
    if len(edges) < 1:
        raise BenchError("the divider gave no edge in the confirming run")
    return edges[0]


def state_nodes(env, folder, band, codes=(DCC_MID,) * 8):
    """Every node of the netlist that a later segment starts from: all but the driven controls and the devices' inner nodes."""
    text = top(env, band, 0.0, loop=False, stop=2e-12, codes=codes, saved="all").replace(".tran 1p", ".tran 0.1p")
    with open(simulate(folder, "nodes", text)) as handle:
        names = handle.readline().split()
        points = sum(1 for line in handle if line.strip())
    driven = {"time", "vdd", "vddl", "rst", "osc_en", "cp_en", "ref_source", "vctrl", *static_controls(band, codes)}
    nodes = [name for name in names if "#" not in name and "(" not in name and name not in driven]
    if points < 2 or "ref" not in nodes or "xpll.xfilter.zero" not in nodes:
        raise BenchError(f"the node list of {len(nodes)} names lacks the reference or the filter")
    return nodes + ["vctrl"]


def joins(ref_start):
    """Segment ends: in the low half of a reference cycle, the first after FIRST_JOIN, then every SEGMENT_CYCLES cycles."""
    first = ref_start + JOIN_AFTER_EDGE
    while first < FIRST_JOIN:
        first += REF_PERIOD
    ends = []
    while first + SEGMENT_CYCLES * REF_PERIOD * 0.5 < LOOP_STOP:
        ends.append(first)
        first += SEGMENT_CYCLES * REF_PERIOD
    return ends + [LOOP_STOP]


def closed_loop(env, folder, band, vctrl, fb_first, vdd):
    """The loop run from power-up to LOOP_STOP, in segments that each start from the last one's end."""
    ref_start = fb_first - REF_SHIFT
    names = ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"]
    ends = joins(ref_start) if SEGMENT_CYCLES else [LOOP_STOP]
    nodes = state_nodes(env, folder, band) if SEGMENT_CYCLES else None
    start, parts, state = 0.0, [], None
    for index, stop in enumerate(ends):
        if state is None:
            text = top(env, band, vctrl, loop=True, ref_start=ref_start, stop=stop, release_divider=True,
                       pump_on=fb_first + PUMP_DELAY, nodes=nodes)
        else:
            text = segment(env, band, ref_start, start, stop, state)
        # a segment that stops is run again from its own start, so a stop costs one segment rather than the whole run
        run, step = step_ladder(folder, f"loop{index:02d}", text, SEGMENT_STEPS)
        data = waves.read_wrdata(folder / f"{run}.txt", names)
        if stopped_short(data, stop - start):
            raise BenchError(f"{run} stopped at {start + data['time'][-1]:.4g} s")
        parts.append((start, data))
        print(f"{run}: {start * 1e9:.3f} to {stop * 1e9:.3f} ns at a largest step of {step}", flush=True)
        if nodes:
            state = waves.read_state(folder / f"{run}.state", nodes)
        start = stop
    data = waves.join_segments(parts)
    waves.write_wrdata(folder / "loop.txt", data, names)
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    errors, counts = measure.phase_errors(ref, fb, REF_PERIOD, record=(time[0], time[-1]))
    # the joined time ends within rounding of LOOP_STOP, so the window is taken from the last point
    power = measure.average_power(time, -vdd * data["i(vdd)"], time[-1] - POWER_WINDOW, time[-1])
    return errors, counts, power, data["v(vctrl)"][-1]


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    band, vctrl = find_start(env, folder, vdd)
    print(f"start: band {band}, vctrl {vctrl:.5f} V")
    fb_first = first_feedback_edge(env, folder, band, vctrl, vdd)
    errors, counts, power, vctrl_end = closed_loop(env, folder, band, vctrl, fb_first, vdd)
    for cycle, (error, count) in enumerate(zip(errors, counts)):
        print(f"cycle {cycle}: {error * 1e12:.3f} ps, {count} edges")
    print(f"vctrl at the end: {vctrl_end:.5f} V")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"locked_cycles = {measure.locked_cycles(errors, counts)}")
    print(f"static_phase_ps = {measure.static_phase(errors) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
