#!/usr/bin/env python3
"""Closed-loop bench of rxpll at one corner, run by signoff as the command bench 'loop'."""

import math
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "model"))

import loopmodel  # noqa: E402
from rxpll import cores, extract, measure, noise, pfd, waves  # noqa: E402

REF_PERIOD = 4e-9
# the settling and agreement runs are made at both ends of N, and the check run at N = 18
RATIO = 18
RATIOS = (18, 14)
TARGET_HZ = RATIO / REF_PERIOD
REF_SHIFT = 50e-12
REF_EDGE = 20e-12
PAD = 100e-15
ACCURACY = 1e-3
FRACTIONAL_GAIN = 0.40
VCTRL_HIGH = 0.45
BAND_BITS = 7
DCC_MID = 16

# band search; both ends serve every N
SEARCH_ENDS = (32, 80)
SEARCH_TRIES = 8
SEARCH_RUNS = 6
# the fit's tuning gain needs points at least 10 mV apart, and the secant's points can lie within a millivolt
GAIN_SPAN = 0.01

EN_RISE = 300e-12
# each period is within 1e-4 of the last from these times after power-up (1.5 ns at ff_cold, 2.0 ns at tt,
# 2.8 ns at ss_hot), and the frequency is read over the window after them
SETTLED = {"tt": 2.2e-9, "ss_hot": 2.8e-9, "ff_cold": 1.8e-9}
SEARCH_WINDOW = 1.2e-9
# the ends read over a longer window, because the slow end gives only about two cycles in 1.2 ns at ss_hot
ENDS_WINDOW = 1.7e-9
SETTLED_SPREAD = 5e-4
MIN_EDGES = 3

# divider release, first divider edge and check run
RST_FALL = 2.0e-9
CONFIRM_STOP = RST_FALL + 1.5e-9
PUMP_DELAY = 1e-9
# the pump enable rises over 100 ps in runs of the whole PLL, because a check run at ff_cold with a 3 ps step
# stopped on a 20 ps edge, and over 20 ps in the settling run, where a 100 ps edge between two 50 ps steps stopped
# the run at ff_cold; the detector is idle then, a nanosecond after the divider edge
ENABLE_EDGE = 100e-12
SETTLE_ENABLE_EDGE = 20e-12
CHECK_CYCLES = 10
# every run of the whole PLL starts with the supplies already up, because in the check run a vctrl charged above a
# rising supply discharges through every pmos on it and the ring then runs slow before the enable. The oscillator
# runs start alike and release the divider at RST_FALL, as the check run does and as the controller's search runs
# the ring: at ss_hot on band 4 the ring read about 0.02% faster over 2.8 to 4.0 ns with the divider running than held
START_RAMP = 0
# the last pumped cycle needs its own window and the next divider edge, which fall within 1.15 periods
CHECK_TAIL = 1.15
POWER_CYCLES = 8

# settling run
SETTLE_FIRST_EDGE = 5e-9
# 800 ns hold about 200 reference cycles; the settling runs of run Q, cut at 800 ns, drift by 0.003 to 0.028 ps
# at every corner and both N (0.1 ps allowed), and a run that still drifts is made again at 2400 ns
SETTLE_STOPS = (800e-9, 2400e-9)
SETTLE_DRIFT = 0.1e-12
SETTLE_STEP = "50p"
SETTLE_RAMP = 1e-9
# the step is held at 4 ps within 0.03 divided cycles of each divider edge; at ff_cold this read the phase errors
# of a window of 0.06 to 0.62 ps with 69% of the time points. Both edges need it, because the reference falls
# with fb, and a run at ff_cold with the window about the rising edges alone stopped on a falling reference edge
SETTLE_WINDOW = 0.03
# the step grows to 50 ps away from the divided edges, where the pump's nodes are still settling, so the step
# control must see their charge at every corner (a run at ss_hot stopped 240 ps after a reference edge without it)
SETTLE_OPTIONS = "chgtol=1e-16"

# pump characterisation for the model
# the settling run starts 50 ps off, and at 300 ps DN read above UP, which gave the model's static error the
# wrong sign
PUMP_OFFSET = 50e-12
# the aligned edges give the charge that each comparison adds besides the two currents' pulses (switch charge and
# the detector's own offset), which sets where the loop settles: with the currents alone, at slow devices and
# -40 C the model settled 3.2 ps below the settling run, which took model_agreement from 17.3 to 23.6%
PUMP_OFFSETS = (PUMP_OFFSET, -PUMP_OFFSET, 0.0)
# with three cycles before the four averaged, DN read 2.5% lower at tt than with six
PUMP_CYCLES = 10
PUMP_AVERAGE = 4

WHOLE_STOP = 500e-9
# the phase step's response has played out by then, and the model runs at a 2 ps step
AGREEMENT_STOP = 500e-9
WHOLE_POWER_WINDOW = 100e-9

# the largest step is 2 ps, about a hundred and tenth of a cycle at 4.5 GHz, with ngspice's own chgtol, and the
# search, the fit and the check run share it, because the ring's frequency moves with the step control: at tt
# with a 4 ps step and no chgtol the ring ran about 0.2% slower than with chgtol 1e-16, and at ff_cold with
# 0.30 fF of wire load a search at 3 ps without chgtol left a check run at 4 ps with chgtol off lock. Against a
# run at 1 ps with chgtol 1e-16, an oscillator deck of run U read 0.028%, 0.030% and 0.034% slow at 2 ps
# (tt, ss_hot, ff_cold) and 0.028%, 0.072% and 0.005% slow at 4 ps with chgtol 1e-16, which took at tt twice the
# Newton iterations: chgtol 1e-16 held the step near 1.3 ps and rejected a third of the time points.
MAX_STEP = {"tt": "2p", "ss_hot": "2p", "ff_cold": "2p"}
OPTIONS = {"tt": "", "ss_hot": "", "ff_cold": ""}
# a transistor run that stops with too small a time step is run again at each of these that it has not used
# (at 4 ps with chgtol 1e-16 the check run at tt with 0.30 fF of wire load stopped at osc_en's rise and passed
# at 3 ps)
FALLBACKS = (("2p", ""), ("1.5p", ""))

# independent runs go two at a time, or one at a time with LOOP_WORKERS=1 where cores are shared
WORKERS = 1 if os.environ.get("LOOP_WORKERS") == "1" else 2

TOP = "rxpll"
SETTLE_TOP = "rxpll_settle"
LEVELS = ["spice/params.spice", "spice/ring.spice", "spice/phasegen.spice", "spice/duty_detector.spice",
          "spice/divider.spice", "spice/rxpll.spice"]
SETTLE_LEVELS = ["model/swap.spice"]
SETTLE_OSDI = ROOT / "build" / "osdi" / "ring_divided.osdi"


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"]
                for key in ("header", "netlist", "dir", "corner", "vdd", "rscale", "cscale")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff (signoff sim signoff/rxpll.toml loop)") from None


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def level_source(name, node, high, ramp=START_RAMP):
    if not high:
        return f"v{name} {node} 0 0"
    return f"v{name} {node} 0 pwl(0 0 {ramp:.4g} {{vdd}})" if ramp else f"v{name} {node} 0 {{vdd}}"


def disabled_levels(env, vctrl):
    """Levels that a chip already holds on the gates beside vctrl and on the parked source drains when the
    controller has settled cp_en and preset low, long after the supplies came up. Left to charge from zero,
    these gates would kick vctrl through their overlap at the start of the run."""
    vdd = float(env["vdd"])
    return {"xpll.xpump.upb_sw": vdd, "xpll.xpump.dnb_sw": vdd, "xpll.xpump.enb": vdd, "xpll.xfilter.presetb": vdd,
            "xpll.xpump.up_drain": vctrl, "xpll.xpump.dn_drain": vctrl}


def target(ratio):
    return ratio / REF_PERIOD


def tag(ratio):
    """Prefix of the run files at ratio; the runs at N = 18 keep their bare names."""
    return "" if ratio == RATIO else f"n{ratio}_"


def static_controls(band, codes, ratio=RATIO):
    prog, swallow = divmod(ratio, 4)
    controls = {f"band{k}": bit for k, bit in enumerate(bits(band, BAND_BITS))}
    controls |= {f"prog{k}": bit for k, bit in enumerate(bits(prog, 3))}
    controls |= {f"swallow{k}": bit for k, bit in enumerate(bits(swallow, 2))}
    controls |= {f"dcc{path}_{k}": bit for path in range(8) for k, bit in enumerate(bits(codes[path], 5))}
    controls |= {"sel0": 0, "sel1": 0, "sel2": 0, "chop": 0, "preset": 0}
    return controls


def reference(ref_start):
    """The reference through 50 ohm with 20 ps edges into a 100 fF pad, first rising at ref_start."""
    if ref_start is None:
        lines = ["vref ref_source 0 0"]
    else:
        lines = [f"vref ref_source 0 pulse(0 {{vdd}} {ref_start - REF_EDGE / 2:.12g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
                 f"{REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD:.6g})"]
    return lines + ["rref ref_source ref {50*rscale}", "cpad ref 0 {100f*cscale}"]


def instance(top, params=""):
    ports = ["vdd", "vddl", "0", "ref", "rst", "osc_en", "cp_en", "preset", *(f"band{k}" for k in range(BAND_BITS)),
             *(f"prog{k}" for k in range(3)), *(f"swallow{k}" for k in range(2)),
             *(f"dcc{path}_{k}" for path in range(8) for k in range(5)), "sel0", "sel1", "sel2", "chop",
             *(f"clk{k}" for k in range(8)), "fb", "duty_hi", "vctrl"]
    return "xpll " + " ".join(ports) + f" {top}" + (f" {params}" if params else "")


def deck(env, band, vctrl, loop, stop, step=None, ref_start=None, release_divider=False, codes=(DCC_MID,) * 8,
         saved="v(xpll.ph0) v(fb)", pump_on=None, top=TOP, params="", levels=(), osdi=None, ramp=START_RAMP,
         options=None, enable_edge=ENABLE_EDGE, ratio=RATIO):
    """The deck text: the PLL with its digital controls tied, its nodes starting from zero and its supplies
    rising over ramp (or up from the start when ramp is 0), and either vctrl forced (oscillator runs) or the loop
    closed from vctrl."""
    lines = [f"* rxpll {'closed loop' if loop else 'oscillator'} at {env['corner']}",
             f'.include "{ROOT / LEVELS[0]}"', f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in [*LEVELS[1:], *levels]]

    # supplies and controls
    lines += [level_source("dd", "vdd", 1, ramp), level_source("ddl", "vddl", 1, ramp)]
    lines += [level_source(name, name, high, ramp) for name, high in static_controls(band, codes, ratio).items()]

    # the detector wakes in any state, so the pump is enabled only after the first reference and divider edges have reset it
    if pump_on is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        lines.append(f"vcp_en cp_en 0 pwl(0 0 {pump_on - enable_edge / 2:.12g} 0 {pump_on + enable_edge / 2:.12g} {{vdd}})")
    lines.append(f"vosc_en osc_en 0 pulse(0 {{vdd}} {EN_RISE - 10e-12:.4g} 20p 20p 1 2)")
    if release_divider:
        lines.append(f"vrst rst 0 pwl(0 0 {ramp:.4g} {{vdd}} {RST_FALL - 10e-12:.4g} {{vdd}} {RST_FALL + 10e-12:.4g} 0)"
                     if ramp else f"vrst rst 0 pwl(0 {{vdd}} {RST_FALL - 10e-12:.4g} {{vdd}} {RST_FALL + 10e-12:.4g} 0)")
    else:
        lines.append(level_source("rst", "rst", 1, ramp))
    lines += reference(ref_start)
    lines.append(instance(top, params))

    # duty_hi drives the controller's input
    lines += ["Nloadp duty_load duty_hi vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n", "Nloadn duty_load duty_hi 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
              "cduty_load duty_load 0 {1f*cscale}"]

    # the large capacitors of the filter and the pump start charged, and nothing else holds vctrl
    if loop:
        lines.append(".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in ("vctrl", "xpll.xfilter.zero", "xpll.dummy", "xpll.vctrl_avg")))
        if not ramp:
            lines.append(".ic " + " ".join(f"v({node})={level:.6f}" for node, level in disabled_levels(env, vctrl).items()))
    else:
        lines.append(f"vctrl_force vctrl 0 {vctrl:.6f}")

    options = OPTIONS[env["corner"]] if options is None else options
    step = MAX_STEP[env["corner"]] if step is None else step
    lines += [f".option method=trap klu rshunt=1e10 {options}", f".save {saved}",
              f".tran 1p {stop:.12g} 0 {step} uic", ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    # twelve digits, because the settling run at ss_hot took steps of about 1e-17 s near 299 ns, which ten digits
    # printed as one time repeated
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run", f"wrdata waves.txt {saved}",
              "echo end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, stop, names):
    """Run a deck in folder and read its waveforms; a run that fails or stops short of stop is an error."""
    (folder / f"{name}.sp").write_text(text.replace("waves.txt", f"{name}.txt").replace("end_reached", f"{name}_end_reached"))
    with (folder / f"{name}.log").open("w") as out:
        code = cores.ngspice(f"{name}.sp", folder, out)
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if failed or code or f"{name}_end_reached" not in log:
        raise BenchError(f"ngspice failed in {name} (exit code {code}): {failed[:2]}; see {folder / name}.log")
    data = waves.read_wrdata(folder / f"{name}.txt", names)
    if data["time"][-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name} stopped at {data['time'][-1]:.6g} s, short of {stop:.6g} s")
    return data


def transistor_run(env, folder, name, stop, names, **settings):
    """A run of the whole transistor PLL at the corner's step and options, or those given, run again at each
    fallback step and chgtol that it has not used while it stops with too small a time step."""
    try:
        return simulate(folder, name, deck(env, stop=stop, **settings), stop, names)
    except BenchError as error:
        if "Timestep too small" not in str(error):
            raise
        stopped = error
    used = (settings.get("step") or MAX_STEP[env["corner"]], settings.get("options") or OPTIONS[env["corner"]])
    settings = {key: value for key, value in settings.items() if key not in ("step", "options")}
    for index, (step, options) in enumerate(fallback for fallback in FALLBACKS if fallback != used):
        print(f"{name}: time step too small, run again at {step} with {options}", flush=True)
        text = deck(env, stop=stop, step=step, options=options, **settings)
        try:
            return simulate(folder, f"{name}_fallback" + (f"{index}" if index else ""), text, stop, names)
        except BenchError as error:
            if "Timestep too small" not in str(error):
                raise
            stopped = error
    raise stopped


def in_pairs(calls):
    """Results of independent runs, WORKERS at a time."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [future.result() for future in [pool.submit(call) for call in calls]]


def oscillator(env, folder, band, vctrl, name, window=SEARCH_WINDOW, ratio=RATIO):
    """Ring frequency at one band and control voltage, from the rising edges of ph0 after the start-up."""
    settled = SETTLED[env["corner"]]
    data = transistor_run(env, folder, name, settled + window, ["v(xpll.ph0)"], band=band, vctrl=vctrl, loop=False,
                          release_divider=True, ratio=ratio)
    swing = data["v(xpll.ph0)"][data["time"] > settled]
    edges = measure.crossings(data["time"], data["v(xpll.ph0)"], (swing.max() + swing.min()) / 2)
    edges = edges[edges > settled]
    if len(edges) < MIN_EDGES:
        raise BenchError(f"{name}: the ring gave {len(edges)} edges at band {band}, {vctrl:.4f} V")
    frequency = measure.frequency(edges)
    half = len(edges) // 2
    spread = measure.frequency(edges[half:]) / measure.frequency(edges[:half + 1]) - 1
    if abs(spread) > SETTLED_SPREAD:
        raise BenchError(f"{name}: the ring frequency still moves by {spread * 100:.3f}% across the window")
    print(f"{name}: band {band}, {vctrl:.5f} V, {frequency / 1e9:.5f} GHz", flush=True)
    return frequency


def first_band(ends, target=TARGET_HZ):
    """First guess of the band for target from the frequencies of two bands, {band: Hz}, with the period taken
    as a line in the band code."""
    (first, f_first), (last, f_last) = sorted(ends.items())
    slope = (1 / f_last - 1 / f_first) / (last - first)
    if not slope > 0:
        raise BenchError(f"band {last} runs at {f_last / 1e9:.4f} GHz, no slower than band {first}")
    guess = math.ceil(first + (1 / target - 1 / f_first) / slope - 1e-9)
    return min(max(guess, 0), (1 << BAND_BITS) - 1)


def find_band(measured, guess, target=TARGET_HZ):
    """The controller's band rule, the fastest band that does not run above target, found from a guess by
    trying neighbours. measured(bands) returns {band: Hz} for a list of bands."""
    band = guess
    for _ in range(SEARCH_TRIES):
        known = measured([b for b in (band, band - 1) if b >= 0])
        if known[band] > target:
            band += 1
            if band >= 1 << BAND_BITS:
                raise BenchError("every band runs above 4.5 GHz at the preset voltage")
        elif band > 0 and known[band - 1] <= target:
            band -= 1
        else:
            return band
    raise BenchError(f"no band found in {SEARCH_TRIES} tries from band {guess}")


def search_ends(env, folder, vdd):
    """Frequencies of the search's two end bands at the preset voltage, {band: Hz}, shared by every N."""
    preset = 0.325 * vdd / 0.70
    runs = [lambda band=band: oscillator(env, folder, band, preset, f"band{band:03d}", ENDS_WINDOW)
            for band in SEARCH_ENDS]
    return dict(zip(SEARCH_ENDS, in_pairs(runs)))


def find_start(env, folder, vdd, ratio=RATIO, ends=None):
    """Band by the controller's rule at the preset voltage, then vctrl for N times the reference to 0.1% by
    secant steps from the nominal tuning gain. Returns the band, vctrl and the (vctrl, frequency) points for the
    fit: every point measured on that band, or, when the first step lies within GAIN_SPAN of the preset voltage,
    the last step and a point GAIN_SPAN above the first, run alongside it."""
    preset = 0.325 * vdd / 0.70
    goal = target(ratio)
    prefix = tag(ratio)
    at_preset = dict(ends) if ends is not None else search_ends(env, folder, vdd)

    def measured(bands):
        new = [band for band in bands if band not in at_preset]
        runs = [lambda band=band: oscillator(env, folder, band, preset, f"{prefix}band{band:03d}", ratio=ratio)
                for band in new]
        at_preset.update(zip(new, in_pairs(runs)))
        return at_preset

    guess = first_band({band: at_preset[band] for band in SEARCH_ENDS}, goal)
    band = find_band(measured, guess, goal)
    print(f"{prefix}band: {band} (first guess {guess}); cpu {cpu_minutes():.1f} min", flush=True)

    points = [(preset, at_preset[band])]
    guess = preset + (goal / points[0][1] - 1) / FRACTIONAL_GAIN
    span = []
    for count in range(SEARCH_RUNS):
        guess = min(max(guess, preset), VCTRL_HIGH)
        if count == 0 and guess - preset < GAIN_SPAN:
            at_guess, at_span = in_pairs([
                lambda: oscillator(env, folder, band, guess, f"{prefix}secant{count}", ratio=ratio),
                lambda: oscillator(env, folder, band, guess + GAIN_SPAN, f"{prefix}span", ratio=ratio)])
            span = [(guess + GAIN_SPAN, at_span)]
        else:
            at_guess = oscillator(env, folder, band, guess, f"{prefix}secant{count}", ratio=ratio)
        points.append((guess, at_guess))
        if abs(points[-1][1] / goal - 1) <= ACCURACY:
            return band, guess, [points[-1], *span] if span else points
        if guess == VCTRL_HIGH and points[-1][1] < goal:
            raise BenchError(f"band {band} reaches only {points[-1][1] / 1e9:.4f} GHz at {VCTRL_HIGH} V")
        (v1, f1), (v2, f2) = points[-2:]
        guess = v2 + (goal - f2) * (v2 - v1) / (f2 - f1)
    raise BenchError(f"no control voltage within 0.1% of {goal / 1e9:.1f} GHz in {SEARCH_RUNS} steps")


def first_feedback_edge(env, folder, band, vctrl, vdd):
    data = transistor_run(env, folder, "confirm", CONFIRM_STOP, ["v(fb)"], band=band, vctrl=vctrl, loop=False,
                          release_divider=True)
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    edges = edges[edges > RST_FALL]
    if len(edges) < 1:
        raise BenchError("the divider gave no edge in the confirming run")
    return edges[0]


def settle(env, folder, band, vctrl, fit, vdd, ratio=RATIO):
    """The settling run, made longer until the phase error has stopped drifting. Returns errors, counts and the waveforms."""
    names = ["v(vctrl)", "v(xpll.slip)", "v(xpll.xfilter.zero)"]
    if not SETTLE_OSDI.is_file():
        raise BenchError(f"{SETTLE_OSDI} is missing; run make osdi")
    fb_first = SETTLE_FIRST_EDGE
    goal = target(ratio)
    prefix = tag(ratio)
    phase0 = (-fb_first * goal / ratio) % 1.0
    params = (f"fnom={goal:.12g} f0={fit['f0']:.12g} vfit={fit['vfit']:.12g} gain={fit['gain']:.12g} "
              f"curvature={fit['curvature']:.12g} divide={ratio} phase0={phase0:.12g} "
              f"fine_step=4p fine_window={SETTLE_WINDOW} fine_until={SETTLE_RAMP + 1e-9:.4g}")
    for attempt, stop in enumerate(SETTLE_STOPS):
        # the supplies rise over a nanosecond here, because the bias and the amplifier stop a run with a
        # largest step of 20 ps when powered up in 100 ps
        text = deck(env, band, vctrl, loop=True, stop=stop, step=SETTLE_STEP, ref_start=fb_first - REF_SHIFT,
                    saved=" ".join(names), pump_on=fb_first + PUMP_DELAY, top=SETTLE_TOP, params=params,
                    levels=SETTLE_LEVELS, osdi=SETTLE_OSDI, ramp=SETTLE_RAMP, options=SETTLE_OPTIONS,
                    enable_edge=SETTLE_ENABLE_EDGE, ratio=ratio)
        data = simulate(folder, f"{prefix}settle{attempt}", text, stop, names)
        time = data["time"]
        # fb edges come from the integrator's phase, which is smooth between the time points
        fb = measure.whole_crossings(time, phase0 + (goal * time + data["v(xpll.slip)"]) / ratio)
        errors, counts = edge_errors(env, data, fb_first - REF_SHIFT, vdd, fb)
        ref = reference_edges(env, fb_first - REF_SHIFT, time[-1])[:len(errors)]
        np.savetxt(folder / f"{prefix}phase_errors.txt", np.c_[ref, errors, counts], header="time error count",
                   comments="")
        drift = measure.tail_drift(errors)
        print(f"{prefix}settle{attempt}: {stop * 1e9:.0f} ns, drift of the last 10 cycles {drift * 1e12:.3f} ps; "
              f"cpu {cpu_minutes():.1f} min", flush=True)
        if drift <= SETTLE_DRIFT:
            return errors, counts, data
    raise BenchError(f"the settling run still drifts by {drift * 1e12:.3f} ps at {stop * 1e9:.0f} ns")


def filter_start(env, data, errors):
    """vctrl and the filter's zero node at the settling run's first divider edge, from which the model starts.

    Powering up from zero charges the pump's inner nodes from vctrl, so the filter no longer sits at the start
    voltage when the loop begins (3.0 mV low on vctrl and 0.07 mV on C1 at ss_hot).
    """
    first = float(errors[0]) if len(errors) else math.nan
    if not math.isfinite(first):
        raise BenchError("the settling run has no first phase error to read the filter's start at")
    time = np.asarray(data["time"], dtype=float)
    edge = reference_edges(env, SETTLE_FIRST_EDGE - REF_SHIFT, time[-1])[0] + first
    if not time[0] <= edge <= time[-1]:
        raise BenchError(f"the first divider edge at {edge:.4g} s lies outside the settling run's record")
    try:
        start = tuple(float(np.interp(edge, time, data[name])) for name in ("v(vctrl)", "v(xpll.xfilter.zero)"))
    except KeyError as missing:
        raise BenchError(f"the settling run's waveforms hold no {missing}") from None
    if not all(math.isfinite(value) for value in start):
        raise BenchError("the filter's voltages at the first divider edge are not finite")
    return start


def reference_edges(env, ref_start, stop):
    """Reference edges at the detector input up to stop: the source's mid-points delayed by the 50 ohm and the pad.

    Crossings of the sampled ref node came out up to 0.9 ps off at a largest step of 20 ps. The source's corners
    are breakpoints, and the delay of a ramp through one pole is known.
    """
    tau = 50 * float(env["rscale"]) * PAD * float(env["cscale"])
    count = int((stop - ref_start) / REF_PERIOD) + 1
    return ref_start + REF_PERIOD * np.arange(count) + measure.ramp_rc_delay(REF_EDGE, tau)


def edge_errors(env, data, ref_start, vdd, fb=None):
    time = data["time"]
    ref = reference_edges(env, ref_start, time[-1])
    if fb is None:
        fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    return measure.phase_errors(ref, fb, REF_PERIOD, record=(time[0], time[-1]))


def fit_oscillator(points, vctrl, goal=TARGET_HZ):
    """Frequency against vctrl at the start: value, slope and curvature of a parabola through the three
    measured points nearest goal, or of a line where there are two."""
    points = sorted(points, key=lambda point: abs(point[1] - goal))[:3]
    if len(points) < 2:
        raise BenchError("fewer than two points to fit the oscillator")
    offsets = np.array([point[0] for point in points]) - vctrl
    freqs = np.array([point[1] for point in points])
    curvature, gain, f0 = np.polyfit(offsets, freqs, 2) if len(points) == 3 else (0.0, *np.polyfit(offsets, freqs, 1))
    if not gain > 0:
        raise BenchError(f"the fitted tuning gain is {gain:.4g} Hz/V")
    return {"f0": float(f0), "vfit": vctrl, "gain": float(gain), "curvature": float(curvature)}


def lock_voltage(fit, target=TARGET_HZ):
    """Control voltage at which the fitted oscillator runs at target, the root nearest the fit's own point."""
    offset = fit["f0"] - target
    if fit["curvature"] == 0:
        return fit["vfit"] - offset / fit["gain"]
    discriminant = fit["gain"] ** 2 - 4 * fit["curvature"] * offset
    if discriminant < 0:
        raise BenchError(f"the fitted oscillator never reaches {target / 1e9:.3f} GHz")
    # the form without a difference of near-equal terms when the curvature is small
    return fit["vfit"] - 2 * offset / (fit["gain"] + math.sqrt(discriminant))


def check_run(env, folder, band, vctrl, vdd):
    """Ten reference cycles of the whole transistor PLL after the pump is enabled, started at vctrl after a run
    that finds the first divider edge."""
    fb_first = first_feedback_edge(env, folder, band, vctrl, vdd)
    print(f"first divider edge: {fb_first * 1e9:.4f} ns; cpu {cpu_minutes():.1f} min", flush=True)
    names = ["v(fb)", "v(xpll.tap)", "v(vctrl)", "i(vdd)"]
    ref_start = fb_first - REF_SHIFT
    stop = ref_start + (CHECK_CYCLES + CHECK_TAIL) * REF_PERIOD
    data = transistor_run(env, folder, "check", stop, names, band=band, vctrl=vctrl, loop=True, ref_start=ref_start,
                          release_divider=True, saved=" ".join(names), pump_on=fb_first + PUMP_DELAY)
    time = data["time"]
    errors, counts = edge_errors(env, data, ref_start, vdd)
    ref = reference_edges(env, ref_start, time[-1])
    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    tap = measure.crossings(time, data["v(xpll.tap)"], vdd / 2)
    pumped = ref[1:CHECK_CYCLES + 1]
    if pumped.size < CHECK_CYCLES or errors.size < CHECK_CYCLES + 1:
        raise BenchError(f"the check run holds {pumped.size} pumped reference edges")
    counted = measure.count_cycles(pumped, fb, tap, REF_PERIOD, RATIO)
    vctrl_at = np.interp(pumped, time, data["v(vctrl)"])
    right = measure.correction_right(errors[1:CHECK_CYCLES + 1], vctrl_at)
    power = measure.average_power(time, -vdd * data["i(vdd)"], pumped[-1 - POWER_CYCLES], pumped[-1])
    start = start_offset(tap, SETTLED[env["corner"]], fb_first + PUMP_DELAY - ENABLE_EDGE / 2)
    return errors, counts, counted, right, vctrl_at, power, start


def start_offset(clock, begin, end, goal=TARGET_HZ):
    """Fractional offset from goal of the clock's frequency over its rising edges from begin to end."""
    edges = np.asarray(clock, dtype=float)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < MIN_EDGES:
        raise BenchError(f"the check run gives {edges.size} clock edges before the pump's enable")
    return measure.frequency(edges) / goal - 1


def whole_run(env, folder, band, vctrl, fb_first, vdd, top=TOP, levels=()):
    """The closed loop of top for WHOLE_STOP in one run from power-up: the whole transistor PLL for make lock,
    or a swap stage."""
    names = ["v(fb)", "v(vctrl)", "i(vdd)"]
    data = transistor_run(env, folder, "whole", WHOLE_STOP, names, band=band, vctrl=vctrl, loop=True,
                          ref_start=fb_first - REF_SHIFT, release_divider=True, saved=" ".join(names),
                          pump_on=fb_first + PUMP_DELAY, top=top, levels=levels)
    power = measure.average_power(data["time"], -vdd * data["i(vdd)"], WHOLE_STOP - WHOLE_POWER_WINDOW, WHOLE_STOP)
    return data, power


def pump_edges():
    """Reference and feedback edges of the pump run: the reference leads by PUMP_OFFSET, then lags by it, then
    the two coincide, PUMP_CYCLES each."""
    offsets = np.repeat(PUMP_OFFSETS, PUMP_CYCLES)
    ref = REF_PERIOD * (1 + np.arange(offsets.size))
    return ref, ref + offsets


def pump_deck(env, vctrl, step="4p"):
    """Detector, bias, pump and clamp amplifier into the loop filter, which starts at vctrl, driven by the edges
    of pump_edges. The charge into the filter is read through vsense."""
    ref, fb = pump_edges()
    stop = REF_PERIOD * (ref.size + 1)

    def clock(edges):
        words = ["0 0"]
        for edge in edges:
            words += [f"{edge - 10e-12:.12g} 0", f"{edge + 10e-12:.12g} {{vdd}}",
                      f"{edge + REF_PERIOD / 2 - 10e-12:.12g} {{vdd}}", f"{edge + REF_PERIOD / 2 + 10e-12:.12g} 0"]
        return "pwl(" + " ".join(words) + ")"

    lines = [f"* rxpll pump at {env['corner']}", f'.include "{ROOT / "spice/params.spice"}"', f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"',
             f"vdd vdd 0 pwl(0 0 {SETTLE_RAMP:.4g} {{vdd}})",
             f"ven en 0 pwl(0 0 {SETTLE_RAMP:.4g} {{vdd}})",
             f"vcp_en cp_en 0 pwl(0 0 {ref[0] + PUMP_DELAY - SETTLE_ENABLE_EDGE / 2:.12g} 0 "
             f"{ref[0] + PUMP_DELAY + SETTLE_ENABLE_EDGE / 2:.12g} {{vdd}})",
             f"vref_source ref_source 0 {clock(ref)}", "rref ref_source ref {50*rscale}", "cpad ref 0 {100f*cscale}",
             f"vfb_source fb_source 0 {clock(fb)}", "rfb fb_source fb {50*rscale}", "cfb fb 0 {cwire*cscale}",
             "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
             # the detector's and the ring's bias outputs feed diode loads as in the PLL
             "Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
             "Ndring isnk_ring isnk_ring vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             *pfd.pump_into_filter(vctrl),
             f".option method=trap klu rshunt=1e10 {SETTLE_OPTIONS}", ".save v(up) v(dn) i(vsense)",
             f".tran 1p {stop:.12g} 0 {step} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
             "wrdata waves.txt v(up) v(dn) i(vsense)", "echo end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def pump_figures(time, up, dn, current, vdd):
    """UP and DN currents, the charge that every comparison adds besides them, and the reset pulse width, from
    the net charge into vctrl and the UP and DN pulse widths of the last PUMP_AVERAGE cycles of each offset."""
    ref, _ = pump_edges()
    rows, charges = [], []
    for segment in range(len(PUMP_OFFSETS)):
        first = (segment + 1) * PUMP_CYCLES - PUMP_AVERAGE
        start, end = ref[first] - 1e-9, ref[first + PUMP_AVERAGE - 1] + REF_PERIOD - 1e-9
        window = (time >= start) & (time <= end)
        charges.append(np.trapezoid(current[window], time[window]) / PUMP_AVERAGE)
        widths = []
        for name, wave in (("UP", up), ("DN", dn)):
            rises = measure.crossings(time, wave, vdd / 2)
            falls = measure.crossings(time, wave, vdd / 2, rising=False)
            rises = rises[(rises > start) & (rises < end)]
            falls = falls[(falls > start) & (falls < end)]
            if rises.size != PUMP_AVERAGE or falls.size != PUMP_AVERAGE or np.any(falls <= rises):
                raise BenchError(f"{name} gave {rises.size} pulses where {PUMP_AVERAGE} were expected")
            widths.append(float(np.mean(falls - rises)))
        rows.append(widths)
    up_current, dn_current, extra = extract.pump_charges(rows, charges)
    return up_current, dn_current, (rows[0][1] + rows[1][0]) / 2, extra


def characterise_pump(env, folder, vctrl, vdd, name="pump"):
    # a 4 ps step stopped this run at tt with the feedback 50 ps from the reference, so it runs at 2 ps
    names = ["v(up)", "v(dn)", "i(vsense)"]
    text, stop = pump_deck(env, vctrl, "2p")
    data = simulate(folder, name, text, stop, names)
    return pump_figures(data["time"], data["v(up)"], data["v(dn)"], data["i(vsense)"], vdd)


def characterise_filter(env, folder, vdd):
    """R, C1 and C2 fitted to the filter cell's admittance from an AC run with the preset gate off."""
    lines = [f"* rxpll filter at {env['corner']}", f'.include "{ROOT / "spice/params.spice"}"', f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"']
    name = "filter"
    lines += extract.filter_ac_lines(name)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    with (folder / f"{name}.log").open("w") as out:
        code = cores.ngspice(f"{name}.sp", folder, out)
    if code or f"{name}_end_reached" not in (folder / f"{name}.log").read_text(errors="replace"):
        raise BenchError(f"ngspice failed in {name} (exit code {code}); see {folder / name}.log")
    table = noise.read_columns(folder / f"{name}.txt", ["frequency", "yr", "yi"])
    return extract.fit_filter(table["frequency"], table["yr"] + 1j * table["yi"])


def model_blocks(env, folder, vctrl, vdd):
    """The pump's UP and DN currents, reset width and charge besides them, and the filter's R, C1 and C2,
    measured at the corner."""
    pump = characterise_pump(env, folder, vctrl, vdd)
    return (*pump, *characterise_filter(env, folder, vdd))


def model_agreement(env, folder, vctrl, fit, errors, vdd, stop, blocks=None, start=None, ratio=RATIO):
    """Agreement of the loop model with the settling run's phase errors up to stop. The model starts from the
    settling run's start, its first phase error and the filter's voltages there (start, vctrl and C1's node, or
    both at vctrl), with the pump and filter measured here at the corner (blocks, or measured now)."""
    # the first error is read at the detector's input, where the model's padless reference is. It is not the
    # shift less the pad's delay, because the ring runs from power-up to the first edge a little off 4.5 GHz
    # (6.5 ps more at ss_hot in run J)
    shift = float(errors[0])
    if not math.isfinite(shift):
        raise BenchError("the settling run has no first phase error to start the model from")
    up, dn, reset, extra, r, c1, c2 = blocks if blocks is not None else model_blocks(env, folder, vctrl, vdd)
    vctrl_first, zero_first = start if start is not None else (vctrl, vctrl)
    print(f"{tag(ratio)}model: UP {up * 1e6:.2f} uA, DN {dn * 1e6:.2f} uA, reset {reset * 1e12:.1f} ps, "
          f"{extra * 1e15:+.2f} fC a comparison besides them, R {r:.1f} ohm, "
          f"C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF; at the first divider edge vctrl "
          f"{(vctrl_first - vctrl) * 1e3:+.3f} mV and C1 {(zero_first - vctrl) * 1e3:+.3f} mV from the start; "
          f"cpu {cpu_minutes():.1f} min", flush=True)
    try:
        model = loopmodel.run_model(folder / f"{tag(ratio)}model_loop", f_start=fit["f0"], gain=fit["gain"] / fit["f0"],
                                    v_start=vctrl, icp_up=up, icp_dn=dn, r=r, c1=c1, c2=c2, n=ratio, ref_shift=shift,
                                    reset_width=reset, stop=stop, vdd=vdd, vctrl_first=vctrl_first,
                                    zero_first=zero_first, extra_charge=extra)
    except loopmodel.ModelError as error:
        raise BenchError(f"model run: {error}") from None
    # both lists start at the reference edge that resets the detector, so cycle k is cycle k
    count = min(len(model), len(errors))
    for cycle in range(0, count, 10):
        print(f"{tag(ratio)}model cycle {cycle}: {model[cycle] * 1e12:.3f} ps (settling run {errors[cycle] * 1e12:.3f} ps)")
    return measure.agreement_pct(model[:count], errors[:count])


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def settled_loop(env, folder, vdd, ratio, found, blocks):
    """Settling run at ratio from its start, found = (band, vctrl, fit), and the model's agreement with it,
    blocks giving the pump and filter. Returns the phase errors, counts, waveforms and the agreement, None
    where the model's part failed."""
    band, vctrl, fit = found
    prefix = tag(ratio)
    errors, counts, data = settle(env, folder, band, vctrl, fit, vdd, ratio)
    for cycle, (error, count) in enumerate(zip(errors, counts)):
        print(f"{prefix}settle cycle {cycle}: {error * 1e12:.3f} ps, {count} edges")
    vctrl_end = float(np.mean(data["v(vctrl)"][data["time"] > data["time"][-1] - REF_PERIOD]))
    print(f"{prefix}settling run: vctrl over the last cycle {vctrl_end:.5f} V", flush=True)

    # a failure in the model's part leaves agreement_pct unprinted, which fails its row, and keeps the
    # figures of the loop's own runs
    try:
        measured = blocks()
        start = filter_start(env, data, errors)
        agreement = model_agreement(env, folder, vctrl, fit, errors, vdd, AGREEMENT_STOP, blocks=measured,
                                    start=start, ratio=ratio)
    except (BenchError, ValueError) as error:
        agreement = None
        print(f"{prefix}model agreement not measured: {error}", file=sys.stderr)
    return errors, counts, data, agreement


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])

    # the searches for every N start from the same two end bands and run side by side
    ends = search_ends(env, folder, vdd)
    starts = {}
    for ratio, (band, vctrl, points) in zip(RATIOS, in_pairs([
            lambda ratio=ratio: find_start(env, folder, vdd, ratio, ends) for ratio in RATIOS])):
        fit = fit_oscillator(points, vctrl, target(ratio))
        starts[ratio] = (band, vctrl, fit)
        print(f"{tag(ratio)}start: band {band}, vctrl {vctrl:.5f} V; fit {fit['f0'] / 1e9:.5f} GHz, "
              f"{fit['gain'] / 1e9:.4f} GHz/V, {fit['curvature'] / 1e9:.3f} GHz/V2, {target(ratio) / 1e9:.1f} GHz at "
              f"{lock_voltage(fit, target(ratio)):.5f} V; cpu {cpu_minutes():.1f} min", flush=True)
    band, vctrl, fit = starts[RATIO]
    locked_vctrl = lock_voltage(fit)

    # the check run starts where the fitted oscillator runs at 4.5 GHz and is the longest, so it goes first, and
    # the settling runs follow each other beside it. The filter is fitted once, and the pump is measured at each
    # N's start voltage
    filtered = capture(lambda: characterise_filter(env, folder, vdd))

    # one pump run at N = 18's start serves both N: at tt the two starts lie 1.8 mV apart, and pump runs there
    # read UP and DN within 0.03 uA of each other
    pumped = {}
    pumping = threading.Lock()

    def blocks(ratio):
        if isinstance(filtered, Exception):
            raise filtered
        with pumping:
            if "pump" not in pumped:
                pumped["pump"] = capture(lambda: characterise_pump(env, folder, starts[RATIO][1], vdd))
        if isinstance(pumped["pump"], Exception):
            raise pumped["pump"]
        return (*pumped["pump"], *filtered)

    checked, *settled = in_pairs([
        lambda: check_run(env, folder, band, locked_vctrl, vdd),
        *(lambda ratio=ratio: settled_loop(env, folder, vdd, ratio, starts[ratio], lambda: blocks(ratio))
          for ratio in RATIOS)])
    settled = dict(zip(RATIOS, settled))
    waves.write_wrdata(folder / "loop.txt", settled[RATIO][2], ["v(vctrl)"])

    check_errors, check_counts, counted, right, vctrl_at, power, start = checked
    for cycle in range(min(len(check_errors), CHECK_CYCLES + 1)):
        print(f"check cycle {cycle}: {check_errors[cycle] * 1e12:.3f} ps, {check_counts[cycle]} edges")
    print(f"check run: ring {start * 100:+.4f}% from 4.5 GHz before the pump's enable, vctrl {vctrl_at[0]:.5f} V "
          f"to {vctrl_at[-1]:.5f} V; cpu {cpu_minutes():.1f} min", flush=True)

    # each row of the settling and agreement runs takes the worse of the two N
    locked = {ratio: measure.locked_cycles(*settled[ratio][:2]) for ratio in RATIOS}
    static = {ratio: measure.static_phase(settled[ratio][0]) for ratio in RATIOS}
    agreements = {ratio: settled[ratio][3] for ratio in RATIOS}
    for ratio in RATIOS:
        agreement = "not measured" if agreements[ratio] is None else f"{agreements[ratio]:.2f}%"
        print(f"at N {ratio}: {locked[ratio]} locked cycles, static phase {static[ratio] * 1e12:.3f} ps, "
              f"model agreement {agreement}")
    print(f"locked_cycles = {min(locked.values())}")
    print(f"static_phase_ps = {max(static.values()) * 1e12:.3f}")
    print(f"count_cycles = {counted}")
    print(f"correction_right = {int(right)}")
    print(f"check_start_pct = {abs(start) * 100:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    if None not in agreements.values():
        print(f"agreement_pct = {max(agreements.values()):.2f}")
    print(f"loop bench: cpu {cpu_minutes():.1f} min at {env['corner']}")


def capture(call):
    """The call's result, or the bench's error that it raised, so that runs side by side all finish."""
    try:
        return call()
    except (BenchError, ValueError) as error:
        return error


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
