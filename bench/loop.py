#!/usr/bin/env python3
"""Closed-loop bench of rxpll at one corner, run by signoff as the command bench 'loop'."""

import importlib.util
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import measure, waves  # noqa: E402

TARGET_HZ = 4.5e9
REF_PERIOD = 4e-9
PROG, SWALLOW = 4, 2
RATIO = 4 * PROG + SWALLOW
REF_SHIFT = 50e-12
REF_EDGE = 20e-12
PAD = 100e-15
ACCURACY = 1e-3
FRACTIONAL_GAIN = 0.40
VCTRL_HIGH = 0.45
BAND_BITS = 7
SEARCH_RUNS = 6
DCC_MID = 16

SUPPLY_RAMP = 100e-12
EN_RISE = 300e-12
RST_FALL = 4e-9
PUMP_DELAY = 1e-9
SEARCH_STOP = 4.5e-9
SETTLED = 2.5e-9
SETTLED_SPREAD = 5e-4
CONFIRM_STOP = 6.5e-9
SETTLE_FIRST_EDGE = 5e-9

SETTLE_STOPS = (1200e-9, 2400e-9)
SETTLE_DRIFT = 0.1e-12
SETTLE_STEP = "50p"
SETTLE_RAMP = 1e-9
# the step grows to 50 ps away from the divided edges, where the pump's nodes are still settling, so the step
# control must see their charge at every corner (a run at ss_hot stopped 240 ps after a reference edge without it)
SETTLE_OPTIONS = "chgtol=1e-16"
CHECK_CYCLES = 10
POWER_CYCLES = 8
WHOLE_STOP = 500e-9
# the phase step's response has played out by then, and the model runs at a 2 ps step
AGREEMENT_STOP = 500e-9
WHOLE_POWER_WINDOW = 100e-9

# the largest step is about a fifty-fifth of a cycle at 4.5 GHz
MAX_STEP = {"tt": "4p", "ss_hot": "4p", "ff_cold": "4p"}

# at ff_cold full-swing nodes switch in 2.6 to 4 ps, below the largest step, and ngspice's default chgtol of
# 1e-14 C is about a hundred times the charge of such a node, so the step control would never shorten the step
# at their edges; chgtol is set to the nodes' scale there, which costs about half as many time points again.
# At ss_hot the check run of the whole PLL stopped the same way 51 ns into its run, so ss_hot takes it too
OPTIONS = {"tt": "", "ss_hot": "chgtol=1e-16", "ff_cold": "chgtol=1e-16"}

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


def level_source(name, node, high, ramp=SUPPLY_RAMP):
    if not high:
        return f"v{name} {node} 0 0"
    return f"v{name} {node} 0 pwl(0 0 {ramp:.4g} {{vdd}})" if ramp else f"v{name} {node} 0 {{vdd}}"


def static_controls(band, codes):
    controls = {f"band{k}": bit for k, bit in enumerate(bits(band, BAND_BITS))}
    controls |= {f"prog{k}": bit for k, bit in enumerate(bits(PROG, 3))}
    controls |= {f"swallow{k}": bit for k, bit in enumerate(bits(SWALLOW, 2))}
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


def deck(env, band, vctrl, loop, stop, step, ref_start=None, release_divider=False, codes=(DCC_MID,) * 8,
         saved="v(xpll.ph0) v(fb)", pump_on=None, top=TOP, params="", levels=(), osdi=None, ramp=SUPPLY_RAMP,
         options=None):
    """The deck text: the PLL with its digital controls tied, powered up from zero, and either vctrl forced
    (oscillator runs) or the loop closed from vctrl."""
    lines = [f"* rxpll {'closed loop' if loop else 'oscillator'} at {env['corner']}",
             f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in [*LEVELS, *levels]]

    # supplies and controls
    lines += [level_source("dd", "vdd", 1, ramp), level_source("ddl", "vddl", 1, ramp)]
    lines += [level_source(name, name, high, ramp) for name, high in static_controls(band, codes).items()]

    # the detector wakes in any state, so the pump is enabled only after the first reference and divider edges have reset it
    if pump_on is None:
        lines.append("vcp_en cp_en 0 0")
    else:
        lines.append(f"vcp_en cp_en 0 pwl(0 0 {pump_on - 10e-12:.12g} 0 {pump_on + 10e-12:.12g} {{vdd}})")
    if ramp:
        lines.append(f"vosc_en osc_en 0 pulse(0 {{vdd}} {EN_RISE - 10e-12:.4g} 20p 20p 1 2)")
    else:
        lines.append(level_source("osc_en", "osc_en", 1, 0))
    if release_divider and ramp:
        lines.append(f"vrst rst 0 pwl(0 0 {ramp:.4g} {{vdd}} {RST_FALL - 10e-12:.4g} {{vdd}} {RST_FALL + 10e-12:.4g} 0)")
    else:
        lines.append(level_source("rst", "rst", 1, ramp))
    lines += reference(ref_start)
    lines.append(instance(top, params))

    # duty_hi drives the controller's input
    lines += ["Nloadp duty_load duty_hi vdd vdd pmos_lvt l=20n nfin=2", "Nloadn duty_load duty_hi 0 0 nmos_lvt l=20n nfin=2",
              "cduty_load duty_load 0 {1f*cscale}"]

    # the large capacitors of the filter and the pump start charged
    if loop:
        lines.append(".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in ("vctrl", "xpll.xfilter.zero", "xpll.dummy", "xpll.vctrl_avg")))
    else:
        lines.append(f"vctrl_force vctrl 0 {vctrl:.6f}")

    lines += [f".option method=trap klu rshunt=1e10 {OPTIONS[env['corner']] if options is None else options}", f".tran 1p {stop:.12g} 0 {step}{' uic' if ramp else ''}", ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run", f"wrdata waves.txt {saved}",
              "echo end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, stop, names):
    """Run a deck in folder and read its waveforms; a run that fails or stops short of stop is an error."""
    (folder / f"{name}.sp").write_text(text.replace("waves.txt", f"{name}.txt").replace("end_reached", f"{name}_end_reached"))
    with (folder / f"{name}.log").open("w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if failed or code or f"{name}_end_reached" not in log:
        raise BenchError(f"ngspice failed in {name} (exit code {code}): {failed[:2]}; see {folder / name}.log")
    data = waves.read_wrdata(folder / f"{name}.txt", names)
    if data["time"][-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name} stopped at {data['time'][-1]:.6g} s, short of {stop:.6g} s")
    return data


def oscillator(env, folder, band, vctrl, count):
    """Ring frequency at one band and control voltage, from the edges of ph0 after the start-up."""
    name = f"osc{count:02d}"
    text = deck(env, band, vctrl, loop=False, stop=SEARCH_STOP, step=MAX_STEP[env["corner"]])
    data = simulate(folder, name, text, SEARCH_STOP, ["v(xpll.ph0)"])
    swing = data["v(xpll.ph0)"][data["time"] > SETTLED]
    edges = measure.crossings(data["time"], data["v(xpll.ph0)"], (swing.max() + swing.min()) / 2)
    edges = edges[edges > SETTLED]
    if len(edges) < 4:
        raise BenchError(f"{name}: the ring gave {len(edges)} edges at band {band}, {vctrl:.4f} V")
    frequency = measure.frequency(edges)
    half = len(edges) // 2
    spread = measure.frequency(edges[half:]) / measure.frequency(edges[:half + 1]) - 1
    if abs(spread) > SETTLED_SPREAD:
        raise BenchError(f"{name}: the ring frequency still moves by {spread * 100:.3f}% across the window")
    print(f"{name}: band {band}, {vctrl:.5f} V, {frequency / 1e9:.5f} GHz", flush=True)
    return frequency


def find_start(env, folder, vdd):
    """Band by the controller's rule at the preset voltage, then vctrl for 4.5 GHz to 0.1% by secant steps
    from the nominal tuning gain. Returns the band, vctrl and every (vctrl, frequency) point measured on that band."""
    preset = 0.325 * vdd / 0.70
    runs = iter(range(100))
    faster = 0
    at_preset = {}
    for bit in reversed(range(BAND_BITS)):
        trial = faster | 1 << bit
        at_preset[trial] = oscillator(env, folder, trial, preset, next(runs))
        if at_preset[trial] > TARGET_HZ:
            faster = trial
    band = faster + 1
    if faster == 0:
        at_preset[0] = oscillator(env, folder, 0, preset, next(runs))
        band = 0 if at_preset[0] <= TARGET_HZ else 1
    if band >= 1 << BAND_BITS:
        raise BenchError("every band runs above 4.5 GHz at the preset voltage")
    print(f"band: {band}", flush=True)

    points = [(preset, at_preset[band] if band in at_preset else oscillator(env, folder, band, preset, next(runs)))]
    guess = preset + (TARGET_HZ / points[0][1] - 1) / FRACTIONAL_GAIN
    for _ in range(SEARCH_RUNS):
        guess = min(max(guess, preset), VCTRL_HIGH)
        points.append((guess, oscillator(env, folder, band, guess, next(runs))))
        if abs(points[-1][1] / TARGET_HZ - 1) <= ACCURACY:
            return band, guess, points
        if guess == VCTRL_HIGH and points[-1][1] < TARGET_HZ:
            raise BenchError(f"band {band} reaches only {points[-1][1] / 1e9:.4f} GHz at {VCTRL_HIGH} V")
        (v1, f1), (v2, f2) = points[-2:]
        guess = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
    raise BenchError(f"no control voltage within 0.1% of 4.5 GHz in {SEARCH_RUNS} steps")


def first_feedback_edge(env, folder, band, vctrl, vdd):
    text = deck(env, band, vctrl, loop=False, stop=CONFIRM_STOP, step=MAX_STEP[env["corner"]], release_divider=True)
    data = simulate(folder, "confirm", text, CONFIRM_STOP, ["v(fb)"])
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    edges = edges[edges > RST_FALL]
    if len(edges) < 1:
        raise BenchError("the divider gave no edge in the confirming run")
    return edges[0]


def settle(env, folder, band, vctrl, fit, vdd):
    """The settling run, made longer until the phase error has stopped drifting. Returns errors, counts and the waveforms."""
    names = ["v(vctrl)", "v(xpll.slip)"]
    if not SETTLE_OSDI.is_file():
        raise BenchError(f"{SETTLE_OSDI} is missing; run make osdi")
    fb_first = SETTLE_FIRST_EDGE
    phase0 = (-fb_first * TARGET_HZ / RATIO) % 1.0
    params = (f"fnom={TARGET_HZ:.12g} f0={fit['f0']:.12g} vfit={fit['vfit']:.12g} gain={fit['gain']:.12g} "
              f"curvature={fit['curvature']:.12g} divide={RATIO} phase0={phase0:.12g} "
              f"fine_step={MAX_STEP[env['corner']]} fine_until={SETTLE_RAMP + 1e-9:.4g}")
    for attempt, stop in enumerate(SETTLE_STOPS):
        # the supplies rise over a nanosecond here, because the bias and the amplifier stop a run with a
        # largest step of 20 ps when powered up in 100 ps
        text = deck(env, band, vctrl, loop=True, stop=stop, step=SETTLE_STEP, ref_start=fb_first - REF_SHIFT,
                    saved=" ".join(names), pump_on=fb_first + PUMP_DELAY, top=SETTLE_TOP, params=params,
                    levels=SETTLE_LEVELS, osdi=SETTLE_OSDI, ramp=SETTLE_RAMP, options=SETTLE_OPTIONS)
        data = simulate(folder, f"settle{attempt}", text, stop, names)
        time = data["time"]
        # fb edges come from the integrator's phase, which is smooth between the time points
        fb = measure.whole_crossings(time, phase0 + (TARGET_HZ * time + data["v(xpll.slip)"]) / RATIO)
        errors, counts = edge_errors(env, data, fb_first - REF_SHIFT, vdd, fb)
        ref = reference_edges(env, fb_first - REF_SHIFT, time[-1])[:len(errors)]
        np.savetxt(folder / "phase_errors.txt", np.c_[ref, errors, counts], header="time error count", comments="")
        drift = measure.tail_drift(errors)
        print(f"settle{attempt}: {stop * 1e9:.0f} ns, drift of the last 10 cycles {drift * 1e12:.3f} ps; "
              f"cpu {cpu_minutes():.1f} min", flush=True)
        if drift <= SETTLE_DRIFT:
            return errors, counts, data
    raise BenchError(f"the settling run still drifts by {drift * 1e12:.3f} ps at {stop * 1e9:.0f} ns")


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


def fit_oscillator(points, vctrl):
    """Frequency against vctrl at the start: value, slope and curvature of a parabola through the three
    measured points nearest 4.5 GHz, or of a line where there are two."""
    points = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:3]
    if len(points) < 2:
        raise BenchError("fewer than two points to fit the oscillator")
    offsets = np.array([point[0] for point in points]) - vctrl
    freqs = np.array([point[1] for point in points])
    curvature, gain, f0 = np.polyfit(offsets, freqs, 2) if len(points) == 3 else (0.0, *np.polyfit(offsets, freqs, 1))
    if not gain > 0:
        raise BenchError(f"the fitted tuning gain is {gain:.4g} Hz/V")
    return {"f0": float(f0), "vfit": vctrl, "gain": float(gain), "curvature": float(curvature)}


def check_run(env, folder, band, vctrl, fb_first, vdd):
    """Ten reference cycles of the whole transistor PLL after the pump is enabled, started at the settled vctrl."""
    names = ["v(fb)", "v(xpll.tap)", "v(vctrl)", "i(vdd)"]
    ref_start = fb_first - REF_SHIFT
    stop = ref_start + (CHECK_CYCLES + 1.5) * REF_PERIOD
    text = deck(env, band, vctrl, loop=True, stop=stop, step=MAX_STEP[env["corner"]], ref_start=ref_start,
                release_divider=True, saved=" ".join(names), pump_on=fb_first + PUMP_DELAY)
    data = simulate(folder, "check", text, stop, names)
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
    return errors, counts, counted, right, vctrl_at, power


def whole_run(env, folder, band, vctrl, fb_first, vdd, top=TOP, levels=()):
    """The closed loop of top for WHOLE_STOP in one run from power-up: the whole transistor PLL for make lock,
    or a swap stage."""
    names = ["v(fb)", "v(vctrl)", "i(vdd)"]
    text = deck(env, band, vctrl, loop=True, stop=WHOLE_STOP, step=MAX_STEP[env["corner"]], ref_start=fb_first - REF_SHIFT,
                release_divider=True, saved=" ".join(names), pump_on=fb_first + PUMP_DELAY, top=top, levels=levels)
    data = simulate(folder, "whole", text, WHOLE_STOP, names)
    power = measure.average_power(data["time"], -vdd * data["i(vdd)"], WHOLE_STOP - WHOLE_POWER_WINDOW, WHOLE_STOP)
    return data, power


def model_agreement(env, folder, vctrl, fit, errors, vdd, stop):
    """Agreement of the loop model with the settling run's phase errors up to stop. The model starts from the
    settling run's start with the pump and filter that the model bench's own characterisation measures at the corner."""
    # the model bench imports the loop equations of model/ under the name loop, which is this file's name too
    ours = sys.modules.pop("loop", None)
    try:
        spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
        model_bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(model_bench)
    finally:
        if ours is not None:
            sys.modules["loop"] = ours
    loopmodel = sys.modules["loopmodel"]
    work = folder / "model"
    work.mkdir(exist_ok=True)
    model_bench.spiceinit(work, os.environ["PDK_ROOT"])
    # the model's reference has no pad, so it leads by the shift less the pad's delay, as at this detector's input
    shift = REF_SHIFT - (reference_edges(env, 0.0, 0.0)[0])
    try:
        up, dn, reset = model_bench.characterise_pump(dict(env, pdk=os.environ["PDK_ROOT"]), work, vctrl, vdd)
        r, c1, c2 = model_bench.characterise_filter(dict(env, pdk=os.environ["PDK_ROOT"]), work, vdd)
        print(f"model: UP {up * 1e6:.2f} uA, DN {dn * 1e6:.2f} uA, reset {reset * 1e12:.1f} ps, R {r:.1f} ohm, "
              f"C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF", flush=True)
        model = loopmodel.run_model(folder / "model_loop", f_start=fit["f0"], gain=fit["gain"] / fit["f0"], v_start=vctrl,
                                    icp_up=up, icp_dn=dn, r=r, c1=c1, c2=c2, n=RATIO, ref_shift=shift,
                                    reset_width=reset, stop=stop, vdd=vdd)
    except (model_bench.BenchError, loopmodel.ModelError) as error:
        raise BenchError(f"model run: {error}") from None
    # both runs start their cycles at the reference edge that resets the detector, so cycle k is cycle k
    count = min(len(model), len(errors))
    for cycle in range(0, count, 10):
        print(f"model cycle {cycle}: {model[cycle] * 1e12:.3f} ps (settling run {errors[cycle] * 1e12:.3f} ps)")
    return measure.agreement_pct(model[:count], errors[:count])


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    band, vctrl, points = find_start(env, folder, vdd)
    fit = fit_oscillator(points, vctrl)
    print(f"start: band {band}, vctrl {vctrl:.5f} V; fit {fit['f0'] / 1e9:.5f} GHz, {fit['gain'] / 1e9:.4f} GHz/V, "
          f"{fit['curvature'] / 1e9:.3f} GHz/V2; cpu {cpu_minutes():.1f} min", flush=True)

    # settling run
    errors, counts, data = settle(env, folder, band, vctrl, fit, vdd)
    waves.write_wrdata(folder / "loop.txt", data, ["v(vctrl)"])
    for cycle, (error, count) in enumerate(zip(errors, counts)):
        print(f"settle cycle {cycle}: {error * 1e12:.3f} ps, {count} edges")
    vctrl_end = float(np.mean(data["v(vctrl)"][data["time"] > data["time"][-1] - REF_PERIOD]))
    print(f"settling run: vctrl over the last cycle {vctrl_end:.5f} V; cpu {cpu_minutes():.1f} min", flush=True)

    # check run, from the settled vctrl
    fb_first = first_feedback_edge(env, folder, band, vctrl_end, vdd)
    print(f"first divider edge: {fb_first * 1e9:.4f} ns; cpu {cpu_minutes():.1f} min", flush=True)
    check_errors, check_counts, counted, right, vctrl_at, power = check_run(env, folder, band, vctrl_end, fb_first, vdd)
    for cycle in range(min(len(check_errors), CHECK_CYCLES + 1)):
        print(f"check cycle {cycle}: {check_errors[cycle] * 1e12:.3f} ps, {check_counts[cycle]} edges")
    print(f"check run: vctrl {vctrl_at[0]:.5f} V to {vctrl_at[-1]:.5f} V; cpu {cpu_minutes():.1f} min")

    # the model and its characterisation belong to the model bench, so a failure there leaves agreement_pct
    # unprinted, which fails its row, and keeps the figures of this bench's own runs
    try:
        agreement = model_agreement(env, folder, vctrl, fit, errors, vdd, AGREEMENT_STOP)
        print(f"model run: cpu {cpu_minutes():.1f} min")
    except (BenchError, ValueError) as error:
        agreement = None
        print(f"model agreement not measured: {error}", file=sys.stderr)

    print(f"locked_cycles = {measure.locked_cycles(errors, counts)}")
    print(f"static_phase_ps = {measure.static_phase(errors) * 1e12:.3f}")
    print(f"count_cycles = {counted}")
    print(f"correction_right = {int(right)}")
    print(f"power_mw = {power * 1e3:.4f}")
    if agreement is not None:
        print(f"agreement_pct = {agreement:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
