#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import loop as equations  # noqa: E402
import loopmodel  # noqa: E402
from rxpll import cores, extract, measure, noise, pfd, waves  # noqa: E402

REF_HZ = 250e6
DIVIDES = (14, 15, 16, 17, 18)
BAND_BITS = 7
DCC_MID = 16
PARAMETERS = "spice/params.spice"
LEVELS = [PARAMETERS, "spice/ring.spice", "spice/phasegen.spice"]

# oscillator runs
EN_RISE = 300e-12
SETTLED = 2.4e-9
GUARD = 0.6e-9
CYCLES_READ = 2.2
SLOWEST = 1.5e9
COARSE_BANDS = list(range(0, 128, 16)) + [127]
FINE_REACH = 1
NEAR = 0.015
FINE_ROUNDS = 3
LOCK_STEPS = (0.035, 0.07)
# the coarse bands only guide the search, which reads every band near a target again at 3 ps. At 4 ps the ring
# read 0.14% slower than at 2 ps, which moved the band found for N = 18 at tt.
COARSE_STEPS = ("4p", "2p", "1p")
SWEEP_STEPS = ("3p", "2p", "1p")
# full-swing nodes switch in 2.6 to 4 ps at ff_cold, which a larger step crosses only with chgtol 1e-16, and the
# coarse run there took 14661 points at 4 ps with chgtol against 11146 at 2 ps without, so ff_cold starts at 2 ps
FINE_CORNERS = ("ff_cold",)
TAIL = 50e-12

# pump run into the filter, at the offset that the loop bench measures; held at 300 ps into a fixed vctrl the
# currents read 10% above the charge that reaches the filter (doc/failures.md)
PUMP_OFFSET = 50e-12
PUMP_CYCLES = 6
PUMP_AVERAGE = 3
# the largest step follows the detector's fastest edge (xpfd.both rose in 2.1 ps at ff_cold with 1.2 passives);
# at 10 ps that crossing stopped with too small a step on a reference edge at 12 ns
PUMP_STEP = "2p"

# impulse sensitivity
KICK_STEPS = ("2p", "1p")
KICK_SETTLED = 3.0e-9
KICKS = 16
# 2.5 cycles keep at least one edge between kicks after the 1.2 cycles left out, and the half cycle interleaves the phases
KICK_SPACING = 2.5
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
NOISE_POINTS = 16

# lock run from a 1% frequency error after the band search
LOCK_ERROR = 0.01
LOCK_BAND = 45
LOCK_BAND_STEP = 0.015
# the record after the pump's enable must outlast the 2 us limit, because an unsettled loop is given the whole record
LOCK_AFTER_SEARCH = 2.2e-6
LOCK_STEP = 100e-12

JITTER_BAND = (1e6, 100e6)
REFERENCE_FLOOR_DBC = -150.0

# edge noise of the phase generator and the divider
# a node is taken as the trigger of a stage when it crossed within this time before the stage's output did; it
# must reach the slowest stage delay (the trimmed falling edge) and stay short of the half period of 111 ps,
# after which the other edge's nodes would be traced
EDGE_LOOKBACK = 0.35 / (18 * REF_HZ)
PATH_LEVELS = ["spice/phasegen.spice", "spice/divider.spice"]
PATH_ZERO = ("xphasegen.xdcc0.", "xphasegen.xbuf0.", "xphasegen.xlane0_")
CLOCK_EDGE = 20e-12
SUPPLY_RAMP = 100e-12
CLOCK_START = 200e-12
RESET_CYCLES = 6.7
# rst is sampled on a clock edge, and the first fb edge follows the fifth clock edge after its release
FB_CYCLE = 11
# the reference's edge lies clear of every corner of the clock source, because a run whose reference started to
# rise on the clock's falling edge stopped with too small a time step
REF_LEAD = 0.35
DIVIDER_STEPS = ("1p", "0.5p")
DIVIDE_BY_18 = {"prog0": 0, "prog1": 0, "prog2": 1, "swallow0": 0, "swallow1": 1}


class BenchError(RuntimeError):
    pass


def environment():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
        env["pdk"] = os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff (signoff sim signoff/rxpll.toml model)") from None
    return env


class Inline:
    """An executor that runs each call at once in the calling thread, so that one ngspice runs at a time."""

    def submit(self, function, *args):
        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as error:
            future.set_exception(error)
        return future

    def shutdown(self):
        pass


def worker_count():
    """Workers from MODEL_WORKERS, two when it is unset."""
    text = os.environ.get("MODEL_WORKERS", "2")
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"MODEL_WORKERS is {text!r}, not a whole number of at least 1")
    return int(text)


def spiceinit(folder, pdk):
    lines = ["set num_threads=1", "set ng_nomodcheck", f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def head(env, title, levels=LEVELS):
    """The project's parameters come before signoff's header, so that a parameter that signoff sets (the doubled
    wire load) takes the place of the project's value: ngspice keeps the last value given."""
    return [f"* rxpll model bench, {title}", f'.include "{ROOT / PARAMETERS}"', f'.include "{env["header"]}"',
            f'.include "{env["netlist"]}"'] + [f'.include "{ROOT / level}"' for level in levels if level != PARAMETERS]


def run(folder, name, text, stop=None, vectors=None):
    """Run a deck in folder and check that it finished; returns its waveforms when vectors are given."""
    (folder / f"{name}.sp").write_text(text)
    with (folder / f"{name}.log").open("w") as out:
        code = cores.ngspice(f"{name}.sp", folder, out)
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    # ngspice has given up on the very last step of a long run, after every point that the bench reads, and
    # then reports the netlist as empty; such a stop is kept, and any earlier one still fails the run
    late = stop is not None and any((stopped_at(line) or 0) >= stop for line in failed)
    if late:
        failed = [line for line in failed if (stopped_at(line) or stop) < stop and "incomplete or empty" not in line]
    if (code and not late) or failed or f"{name}_end_reached" not in log:
        raise BenchError(f"ngspice failed in {name}: {failed[:2] or f'exit code {code}'}; see {folder / name}.log")
    if vectors is None:
        return None
    data = waves.read_wrdata(folder / f"{name}.txt", vectors)
    if stop is not None and data["time"][-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name} stopped at {data['time'][-1]:.6g} s, short of {stop:.6g} s")
    return data


def stopped_at(line):
    """Time at which a 'Timestep too small' line says the run stopped, or None."""
    match = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", line)
    return float(match.group(1)) if match else None


def transient(env, folder, name, deck, stop, vectors, steps):
    """A transient down a ladder of largest steps, repeated only when ngspice stops with too small a step.

    deck(step) gives the text with NAME in place of the run's name. At FINE_CORNERS the ladder starts at 2 ps.
    """
    if env["corner"] in FINE_CORNERS and "2p" in steps:
        steps = steps[steps.index("2p"):]
    for attempt, step in enumerate(steps):
        tag = f"{name}_{attempt}" if attempt else name
        try:
            return run(folder, tag, deck(step).replace("NAME", tag), stop, vectors)
        except BenchError as error:
            if "Timestep too small" not in str(error) or attempt == len(steps) - 1:
                raise
            print(f"{name}: time step too small at a largest step of {step}", flush=True)
    raise BenchError(f"{name} did not run")


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def pwl(points):
    """A piecewise-linear source from (time, value) steps with 10 ps edges."""
    words = [f"0 {points[0][1]:.6g}"]
    for time, value in points[1:]:
        words.append(f"{time - 5e-12:.12g} {words[-1].split()[1]}")
        words.append(f"{time + 5e-12:.12g} {value:.6g}")
    return "pwl(" + " ".join(words) + ")"


# oscillator

def oscillator_deck(env, schedule, stop, kicks=(), saved="v(ph0)"):
    """The ring with its phase-generator load on a schedule of (start, band, vctrl) segments, from power-up.

    The divider input on tap is a tap_dummy, as on the other seven paths. Unused bias outputs go into diode loads.
    """
    vdd = float(env["vdd"])
    lines = head(env, f"oscillator at {env['corner']}")
    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
              f"ven en 0 pwl(0 0 {EN_RISE - 10e-12:.4g} 0 {EN_RISE + 10e-12:.4g} {{vdd}})"]
    lines.append("vctrl vctrl 0 " + pwl([(start, vctrl) for start, _, vctrl in schedule]))
    for bit in range(BAND_BITS):
        levels = [(start, vdd * bits(band, BAND_BITS)[bit]) for start, band, _ in schedule]
        if len({value for _, value in levels}) == 1:
            lines.append(f"vband{bit} band{bit} 0 {levels[0][1]:.6g}")
        else:
            lines.append(f"vband{bit} band{bit} 0 " + pwl(levels))
    codes = [f"dcc{path}_{k}" for path in range(8) for k in range(5)]
    lines += [f"v{name} {name} 0 {vdd * bits(DCC_MID, 5)[int(name[-1])]:.6g}" for name in codes]
    lines += [
        "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
        "Ndcp isnk_cp isnk_cp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
        "Nscp isrc_cp isrc_cp 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
        "Ndamp isnk_amp isnk_amp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Nsamp isrc_amp isrc_amp 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "xring en vctrl band0 band1 band2 band3 band4 band5 band6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 enb isnk_ring vdd 0 ring",
        "xphasegen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 " + " ".join(codes)
        + " clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 tap vdd vddl 0 phasegen",
        "xtap tap vdd 0 tap_dummy",
    ]
    for index, (time, charge) in enumerate(kicks):
        amplitude = charge / KICK_WIDTH
        lines.append(f"ikick{index} 0 ph0 pwl(0 0 {time:.12g} 0 {time + 1e-13:.12g} {amplitude:.6g} "
                     f"{time + KICK_WIDTH - 1e-13:.12g} {amplitude:.6g} {time + KICK_WIDTH:.12g} 0)")
    # the run goes on past the last segment, because a stop at a source breakpoint ended once with too small a step
    return lambda step: "\n".join(lines + [
        ".option method=trap klu rshunt=1e10", f".save {saved}",
        f".tran 1p {stop + TAIL:.12g} 0 {step} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
        f"wrdata NAME.txt {saved}", "echo NAME_end_reached", ".endc", ".end"]) + "\n"


def segment_frequencies(data, schedule, stop, vdd):
    """Frequency of ph0 in each segment of the schedule, from the rising edges after a guard time."""
    edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2)
    ends = [start for start, _, _ in schedule[1:]] + [stop]
    result = []
    for (start, band, vctrl), end in zip(schedule, ends):
        first = max(start, SETTLED) + GUARD
        inside = edges[(edges > first) & (edges < end)]
        if inside.size < 2:
            raise BenchError(f"band {band} at {vctrl:.4f} V gave {inside.size} edges")
        result.append(measure.frequency(inside))
    return result


def sweep(env, folder, name, points, vdd, steps=SWEEP_STEPS):
    """Frequencies of (band, vctrl, expected frequency) points measured one after another in one run.

    Each point lasts the guard time and CYCLES_READ cycles at its expected frequency, the first also the start-up.
    """
    schedule, end = [], SETTLED
    for band, vctrl, expected in points:
        schedule.append((0.0 if not schedule else end, band, vctrl))
        end += GUARD + CYCLES_READ / expected
    data = transient(env, folder, name, oscillator_deck(env, schedule, end), end, ["v(ph0)"], steps)
    return segment_frequencies(data, schedule, end, vdd)


def characterise_ring(env, folder, vdd):
    """Band by the controller's rule at the preset voltage and the lock point with its gain, for every N."""
    preset = 0.325 * vdd / 0.70
    coarse = dict(zip(COARSE_BANDS, sweep(env, folder, "coarse", [(band, preset, SLOWEST) for band in COARSE_BANDS], vdd,
                                          COARSE_STEPS)))
    codes = np.array(sorted(coarse))
    logs = np.log([coarse[code] for code in codes])
    if np.any(np.diff(logs) >= 0):
        raise BenchError("the band frequencies at the preset voltage do not fall with the code")

    wanted = set()
    for n in DIVIDES:
        guess = int(round(np.interp(math.log(n * REF_HZ), logs[::-1], codes[::-1])))
        wanted |= set(range(max(guess - FINE_REACH, 0), min(guess + FINE_REACH, 127) + 1))
    measured = {}

    class Missing(Exception):
        pass

    def frequency_of(band, target):
        if band in measured:
            return measured[band]
        value = float(np.exp(np.interp(band, codes, logs)))
        if abs(value / target - 1) < NEAR:
            raise Missing(band)
        return value

    # the search is replayed on measured bands, and a band that it needs near a target is measured in a further run
    bands = {}
    for round_ in range(FINE_ROUNDS):
        wanted = {band for band in wanted if 0 <= band < 1 << BAND_BITS} - set(measured)
        if wanted:
            chosen = sorted(wanted)
            points = [(band, preset, float(np.exp(np.interp(band, codes, logs)))) for band in chosen]
            measured |= dict(zip(chosen, sweep(env, folder, f"fine{round_}", points, vdd)))
        wanted = set()
        for n in DIVIDES:
            target = n * REF_HZ
            try:
                band, _ = extract.search_band(lambda code: frequency_of(code, target), target, BAND_BITS)
            except Missing as missing:
                wanted |= {missing.args[0] - 1, missing.args[0], missing.args[0] + 1}
                continue
            except ValueError as error:
                raise BenchError(f"N = {n}: {error}") from None
            if band not in measured or band - 1 not in measured:
                wanted |= {band - 1, band}
                continue
            bands[n] = band
        if not wanted:
            break
    if len(bands) != len(DIVIDES):
        raise BenchError(f"the band search still needed bands {sorted(wanted)} after {FINE_ROUNDS} runs")
    for n in DIVIDES:
        band = bands[n]
        print(f"N = {n}: band {band}, {measured[band] / 1e9:.4f} GHz at the preset, "
              f"band {band - 1} {measured[band - 1] / 1e9:.4f} GHz", flush=True)

    # the band's reading at the preset is the first point of each lock fit
    points = [(bands[n], preset + step, n * REF_HZ) for n in DIVIDES for step in LOCK_STEPS]
    frequencies = sweep(env, folder, "lock", points, vdd)
    result = {}
    for index, n in enumerate(DIVIDES):
        chunk = slice(index * len(LOCK_STEPS), (index + 1) * len(LOCK_STEPS))
        voltages = [preset] + [vctrl for _, vctrl, _ in points[chunk]]
        try:
            vlock, gain = extract.lock_point(voltages, [measured[bands[n]]] + frequencies[chunk], n * REF_HZ)
        except ValueError as error:
            raise BenchError(f"N = {n}, band {bands[n]}: {error}") from None
        result[n] = {"band": bands[n], "vlock": vlock, "gain": gain, "preset_hz": measured[bands[n]],
                     "step": measured[bands[n] - 1] / measured[bands[n]] - 1}
        print(f"N = {n}: lock at {vlock:.4f} V, fractional gain {gain:.4f} /V, "
              f"band step {result[n]['step'] * 100:.2f}%", flush=True)
    return result, preset


# pump and detector

def pump_schedule():
    """Reference and feedback edges, the feedback late for PUMP_CYCLES cycles and then early, and the two windows
    of PUMP_AVERAGE whole cycles at the end of each half, from 1 ns before a reference edge."""
    ref_edges = [4e-9 * (k + 1) for k in range(2 * PUMP_CYCLES)]
    fb_edges = [edge + (PUMP_OFFSET if k < PUMP_CYCLES else -PUMP_OFFSET) for k, edge in enumerate(ref_edges)]
    windows = [(ref_edges[first] - 1e-9, ref_edges[first + PUMP_AVERAGE - 1] + 3e-9)
               for first in (PUMP_CYCLES - PUMP_AVERAGE, 2 * PUMP_CYCLES - PUMP_AVERAGE)]
    return ref_edges, fb_edges, windows


def pump_deck(env, vctrl, stop):
    """Detector, pump and clamp amplifier into the loop filter, which starts at vctrl; the reference leads, then
    the feedback. The charge into the filter is read through vsense."""
    ref_edges, fb_edges, _ = pump_schedule()

    def clock(edges):
        words = ["0 0"]
        for edge in edges:
            words += [f"{edge - 10e-12:.12g} 0", f"{edge + 10e-12:.12g} {{vdd}}",
                      f"{edge + 2e-9 - 10e-12:.12g} {{vdd}}", f"{edge + 2e-9 + 10e-12:.12g} 0"]
        return "pwl(" + " ".join(words) + ")"

    vdd = float(env["vdd"])
    idle = pfd.idle_levels("xpfd", vdd) | {"up": 0, "dn": 0, "upb": vdd, "dnb": vdd}
    lines = head(env, f"pump at {env['corner']}", ["spice/params.spice"])
    lines += [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vcp_en cp_en 0 {vdd}",
        f"vref_source ref_source 0 {clock(ref_edges)}",
        "rref ref_source ref {50*rscale}",
        "cpad ref 0 {100f*cscale}",
        f"vfb_source fb_source 0 {clock(fb_edges)}",
        "rfb fb_source fb {50*rscale}",
        "cfb fb 0 {cwire*cscale}",
        "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
        "Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Ndring isnk_ring isnk_ring vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        *pfd.pump_into_filter(vctrl),
        # the detector has no operating point of its own at ff_cold, so its nodes are held at rest while it is found
        ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in idle.items()),
        # chgtol 1e-16 lets the step control see the charge of the detector's full-swing edges, which the default
        # leaves unseen
        ".option method=trap rshunt=1e10 chgtol=1e-16", ".save v(up) v(dn) i(vsense)",
        f".tran 1p {stop:.12g} 0 {PUMP_STEP}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
        "wrdata pump.txt v(up) v(dn) i(vsense)", "echo pump_end_reached", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise_pump(env, folder, vctrl, vdd):
    """UP and DN currents and the reset pulse width from the charge and the pulse widths of two phase offsets."""
    stop = 4e-9 * (2 * PUMP_CYCLES + 1)
    data = run(folder, "pump", pump_deck(env, vctrl, stop), stop, ["v(up)", "v(dn)", "i(vsense)"])
    time = data["time"]
    rows, charges = [], []
    for start, end in pump_schedule()[2]:
        window = (time >= start) & (time <= end)
        charge = np.trapezoid(data["i(vsense)"][window], time[window]) / PUMP_AVERAGE
        widths = []
        for name in ("v(up)", "v(dn)"):
            rises = measure.crossings(time, data[name], vdd / 2)
            falls = measure.crossings(time, data[name], vdd / 2, rising=False)
            rises = rises[(rises > start) & (rises < end)]
            falls = falls[(falls > start) & (falls < end)]
            if rises.size != PUMP_AVERAGE or falls.size != PUMP_AVERAGE or np.any(falls <= rises):
                raise BenchError(f"{name} gave {rises.size} pulses where {PUMP_AVERAGE} were expected")
            widths.append(float(np.mean(falls - rises)))
        rows.append(widths)
        charges.append(charge)
    try:
        up, dn = extract.pump_currents(rows, charges)
    except ValueError as error:
        raise BenchError(f"pump: {error}") from None
    return up, dn, (rows[0][1] + rows[1][0]) / 2


# filter

def characterise_filter(env, folder, vdd):
    """R, C1 and C2 fitted to the filter cell's admittance from an AC run with the preset gate off."""
    lines = head(env, f"filter at {env['corner']}", ["spice/params.spice"])
    lines += extract.filter_ac_lines("filter")
    run(folder, "filter", "\n".join(lines) + "\n")
    table = noise.read_columns(folder / "filter.txt", ["frequency", "yr", "yi"])
    try:
        return extract.fit_filter(table["frequency"], table["yr"] + 1j * table["yi"])
    except ValueError as error:
        raise BenchError(f"filter: {error}") from None


# noise

def kick_schedule(start, period):
    """Kick times spread over one cycle, KICK_SPACING cycles apart, starting after start."""
    return [start + period * (KICK_SPACING * k + k / KICKS) for k in range(KICKS)]


def ring_isf(env, folder, band, vctrl, frequency, vdd, extra=()):
    """Time shift per unit charge on ph0 against the phase of the kick, from KICKS kicks in one run.

    The nodes in extra are saved as well, so the phase generator's bias points come from the same run."""
    period = 1 / frequency
    first = KICK_SETTLED + 2 * period
    stop = first + period * (KICK_SPACING * KICKS + 3)
    schedule = [(0.0, band, vctrl)]
    times = kick_schedule(first, period)
    names = ["v(ph0)", "v(ph3)", "v(ph4)", "v(ph7)", "v(xring.vring)"]
    names += [f"v({node})" for node in extra if f"v({node})" not in names]
    deck = oscillator_deck(env, schedule, stop, [(t, KICK_CHARGE) for t in times], saved=" ".join(names))
    kicked = transient(env, folder, "kicked", deck, stop, names, KICK_STEPS)
    try:
        # at ss_hot with 0.8 passives a kick on a falling edge lifted ph0 back over vdd/2 and a plain crossing read
        # an extra edge, so an edge is counted only after ph0 has fallen below vdd/4
        edges = noise.rising_edges(kicked["time"], kicked["v(ph0)"], vdd / 2, vdd / 4)
        edges = edges[edges > KICK_SETTLED]
        phases, sensitivity = noise.isf_from_kicks(edges, times, KICK_CHARGE, KICK_WIDTH)
    except ValueError as error:
        raise BenchError(f"impulse sensitivity: {error}") from None
    return phases, sensitivity, kicked, edges


def bias_points(data, edges, period):
    """Node voltages of one stage at NOISE_POINTS phases of the cycle that starts at the first edge, before any kick."""
    phases = np.arange(NOISE_POINTS) / NOISE_POINTS
    points = []
    for phase in phases:
        time = edges[0] + phase * period
        points.append({name: float(np.interp(time, data["time"], data[f"v({name})"]))
                       for name in ("ph0", "ph3", "ph4", "ph7", "xring.vring")})
    return phases, points


def stage_noise(env, folder, points):
    """Noise current into ph0 of one ring stage held at each bias point, from .noise (default solver)."""
    lines = head(env, f"ring stage noise at {env['corner']}", ["spice/params.spice"])
    first = points[0]
    lines += [
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "venb enb 0 0",
        f"vina ina 0 dc {first['ph3']:.6f} ac 1", f"vinb inb 0 {first['ph7']:.6f}",
        f"vouta outa_held 0 {first['ph0']:.6f}", f"voutb outb 0 {first['ph4']:.6f}",
        f"vrail vring 0 {first['xring.vring']:.6f}",
        "vsense outa_held outa 0",
        "hsense sense 0 vsense 1",
        "xstage ina inb outa outb en enb vring vdd 0 ring_stage",
        ".option rshunt=1e10",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
    ]
    for index, point in enumerate(points):
        lines += [f"alter vina {point['ph3']:.6f}", f"alter vinb {point['ph7']:.6f}",
                  f"alter vouta {point['ph0']:.6f}", f"alter voutb {point['ph4']:.6f}",
                  f"alter vrail {point['xring.vring']:.6f}",
                  "noise v(sense) vina dec 10 100k 10g", "setplot previous",
                  f"wrdata stage{index:02d}.txt onoise_spectrum"]
    lines += ["echo stage_end_reached", ".endc", ".end"]
    run(folder, "stage", "\n".join(lines) + "\n")
    spectra = []
    for index in range(len(points)):
        table = noise.read_columns(folder / f"stage{index:02d}.txt", ["frequency", "onoise_spectrum"])
        spectra.append((table["frequency"], table["onoise_spectrum"] ** 2))
    return spectra


def tuning_noise(env, folder, vctrl, vring):
    """Input-referred noise at vctrl of the V-to-I and the bias that feed the ring's rail (V^2/Hz)."""
    lines = head(env, f"V-to-I noise at {env['corner']}", ["spice/params.spice"])
    lines += [
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
        "Ndcp isnk_cp isnk_cp vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
        "Nscp isrc_cp isrc_cp 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
        "Ndamp isnk_amp isnk_amp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Nsamp isrc_amp isrc_amp 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "xvtoi en enb vctrl isnk_ring vring vdd 0 vtoi",
        f"vrail rail 0 {vring:.6f}", "vsense vring rail 0", "hsense sense 0 vsense 1",
        ".option rshunt=1e10",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "noise v(sense) vctrl dec 10 100k 10g", "setplot previous",
        "wrdata tuning.txt inoise_spectrum", "echo tuning_end_reached", ".endc", ".end",
    ]
    run(folder, "tuning", "\n".join(lines) + "\n")
    table = noise.read_columns(folder / "tuning.txt", ["frequency", "inoise_spectrum"])
    return table["frequency"], table["inoise_spectrum"] ** 2


def pump_noise(env, folder, vctrl):
    """Output noise current of the pump with UP and DN both on, as during the reset pulse in lock (A^2/Hz)."""
    lines = head(env, f"pump noise at {env['corner']}", ["spice/params.spice"])
    lines += [
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vcp_en cp_en 0 {vdd}",
        "vup up 0 dc {vdd} ac 1", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
        "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
        "Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Ndring isnk_ring isnk_ring vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
        "xpump up upb dn dnb cp_en vctrl dummy vctrl_avg balance isnk_cp isrc_cp vdd 0 pump",
        "xamp dummy vctrl_avg balance cp_en isnk_amp isrc_amp vdd 0 pump_amp",
        f"vhold held 0 {vctrl:.6f}", "vsense held vctrl 0", "hsense sense 0 vsense 1",
        ".option rshunt=1e10",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "noise v(sense) vup dec 10 100k 10g", "setplot previous",
        "wrdata pumpnoise.txt onoise_spectrum", "echo pumpnoise_end_reached", ".endc", ".end",
    ]
    run(folder, "pumpnoise", "\n".join(lines) + "\n")
    table = noise.read_columns(folder / "pumpnoise.txt", ["frequency", "onoise_spectrum"])
    return table["frequency"], table["onoise_spectrum"] ** 2


# phase generator and divider noise

def path_cells(env):
    """Every cell the noise paths flatten: signoff's netlist of the bench's cells and the project's levels above."""
    text = Path(env["netlist"]).read_text()
    text += "\n".join((ROOT / level).read_text() for level in PATH_LEVELS)
    try:
        return noise.subcircuits(text)
    except ValueError as error:
        raise BenchError(f"noise paths: {error}") from None


def phase_generator_path(cells):
    """Elements of path 0 of the phase generator as the oscillator deck places it, and its fixed nodes."""
    codes = [f"dcc{path}_{k}" for path in range(8) for k in range(5)]
    connections = [f"ph{k}" for k in range(8)] + codes + [f"clk{k}" for k in range(8)] + ["tap", "vdd", "vddl", "0"]
    elements = [element for element in noise.flatten(cells, "phasegen", "xphasegen", connections)
                if element[0].startswith(PATH_ZERO)]
    return elements, {"vdd", "vddl", "0"} | {f"dcc0_{k}" for k in range(5)}


def divider_path(cells):
    """Elements of the duty corrector, divider and detector as the divider deck places them, and the fixed nodes."""
    elements = noise.flatten(cells, "dcc", "xdcc", ["ph"] + [f"code{k}" for k in range(5)] + ["clk", "clkb", "vdd", "0"])
    elements += noise.flatten(cells, "phbuf", "xbuf", ["clkb", "clk0", "vdd", "0"])
    for lane in range(4):
        elements += noise.flatten(cells, "lane_load", f"xlane{lane}", ["clk0", "vdd", "vddl", "0"])
    elements += noise.flatten(cells, "divider", "xdut", ["clk", *DIVIDE_BY_18, "rst", "fb", "vdd", "0"])
    elements += noise.flatten(cells, "pfd", "xpfd", ["ref", "fb", "up", "upb", "dn", "dnb", "vdd", "0"])
    fixed = {"vdd", "vddl", "0", "rst"} | {f"code{k}" for k in range(5)} | set(DIVIDE_BY_18)
    return elements, fixed


def path_nodes(elements):
    return sorted({node for _, _, nodes, _ in elements for node in nodes} - {"0"})


def divider_deck(env, vctrl):
    """The divider at N = 18 clocked from a duty corrector at 4.5 GHz and released from reset, into the detector,
    which drives the pump into the filter at vctrl. The reference rises about a third of a clock period before the
    clock edge that gives the first fb edge, so UP and DN rise apart."""
    period = 1 / (18 * REF_HZ)
    release = CLOCK_START + RESET_CYCLES * period
    ref_edge = CLOCK_START + (FB_CYCLE - REF_LEAD) * period
    stop = CLOCK_START + (FB_CYCLE + 2) * period
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})"
    lines = head(env, f"divider and detector edges at {env['corner']}", ["spice/params.spice", "spice/divider.spice"])
    lines += [f"vdd vdd 0 {ramp}", f"vddl vddl 0 {ramp}", f"ven en 0 {ramp}", f"vcp_en cp_en 0 {ramp}",
              f"vph ph_source 0 pulse(0 {{vdd}} {CLOCK_START - CLOCK_EDGE / 2:.12g} {CLOCK_EDGE:.4g} "
              f"{CLOCK_EDGE:.4g} {period / 2 - CLOCK_EDGE:.12g} {period:.12g})",
              "rph ph_source ph {50*rscale}", "cph ph 0 {cwire*cscale}"]
    for k, high in enumerate(bits(DCC_MID, 5)):
        lines += [f"vcode{k} code{k}_source 0 {ramp if high else 0}", f"rcode{k} code{k}_source code{k} {{100*rscale}}"]
    for name, high in DIVIDE_BY_18.items():
        lines += [f"v{name} {name}_source 0 {ramp if high else 0}", f"r{name} {name}_source {name} {{100*rscale}}"]
    lines += [f"vrst rst_source 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}} {release - 10e-12:.12g} {{vdd}} "
              f"{release + 10e-12:.12g} 0)", "rrst rst_source rst {100*rscale}", "crst rst 0 {cwire*cscale}",
              f"vref_source ref_source 0 pwl(0 0 {ref_edge - 10e-12:.12g} 0 {ref_edge + 10e-12:.12g} {{vdd}})",
              "rref ref_source ref {50*rscale}", "cpad ref 0 {100f*cscale}",
              "xdcc ph code0 code1 code2 code3 code4 clk clkb vdd 0 dcc", "xbuf clkb clk0 vdd 0 phbuf",
              *[f"xlane{lane} clk0 vdd vddl 0 lane_load" for lane in range(4)],
              "xdut clk prog0 prog1 prog2 swallow0 swallow1 rst fb vdd 0 divider",
              "xpfd ref fb up upb dn dnb vdd 0 pfd",
              "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
              "Nddet isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
              "Ndring isnk_ring isnk_ring vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
              *pfd.pump_into_filter(vctrl)]
    return stop, ref_edge, release, lambda step: "\n".join(lines + [
        # the run powers up from zero with rst high, as the divider bench does, because the dynamic nodes have
        # no operating point of their own
        ".option method=trap rshunt=1e10 chgtol=1e-16", ".save SAVED",
        f".tran 1p {stop:.12g} 0 {step} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
        "wrdata NAME.txt SAVED", "echo NAME_end_reached", ".endc", ".end"]) + "\n"


def edge_stages(elements, fixed, data, vdd, edges):
    """Traced stages of each (label, output, time, inputs) edge, with the bias at each stage's crossing."""
    nodes = path_nodes(elements)
    crossings = {node: noise.all_crossings(data["time"], data[f"v({node})"], vdd / 2) for node in nodes}
    stages = []
    for label, output, time, inputs in edges:
        try:
            path = noise.trace(elements, fixed, crossings, output, time, inputs, EDGE_LOOKBACK)
        except ValueError as error:
            raise BenchError(f"{label}: {error}") from None
        print(f"{label}: " + ", ".join(f"{node} {(when - path[0][1]) * 1e12:.1f}" for node, when in path) + " ps",
              flush=True)
        for node, when in path:
            bias = {name: float(np.interp(when, data["time"], data[f"v({name})"])) for name in nodes}
            slope = noise.slope_at(data["time"], data[f"v({node})"], when, vdd / 2, 0.15 * vdd)
            stages.append((label, node, when, slope, bias))
    return stages


def stage_noise_run(env, folder, name, elements, fixed, stages):
    """Noise current and drive of every stage held at its bias point, in one .noise deck (default solver)."""
    lines = head(env, f"{name} stage noise at {env['corner']}", ["spice/params.spice"])
    for index, (_, node, _, _, bias) in enumerate(stages):
        driven, stack = noise.stage(elements, node, fixed)
        lines += noise.held_stage_lines(index, driven, stack, node, bias)
    currents = " ".join(f"i(vsense{index})" for index in range(len(stages)))
    lines += [".option rshunt=1e10", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "op", f"wrdata {name}_op.txt {currents}"]
    for index in range(len(stages)):
        lines += [f"noise v(sense{index}) vout{index} dec 10 100k 10g", "setplot previous",
                  f"wrdata {name}{index:02d}.txt onoise_spectrum"]
    lines += [f"echo {name}_end_reached", ".endc", ".end"]
    run(folder, name, "\n".join(lines) + "\n")
    drive = noise.read_values(folder / f"{name}_op.txt", [f"i(vsense{index})" for index in range(len(stages))])
    result = {}
    for index, (label, node, _, slope, _) in enumerate(stages):
        table = noise.read_columns(folder / f"{name}{index:02d}.txt", ["frequency", "onoise_spectrum"])
        white, flicker = noise.fit_flicker(table["frequency"], table["onoise_spectrum"] ** 2)
        # the held output sinks what the stage drives into it
        current = -drive[f"i(vsense{index})"]
        print(f"{label}, {node}: {current * 1e6:.2f} uA at {slope * 1e-12:.4f} V/ps, "
              f"white {math.sqrt(white) * 1e12:.3f} pA/rtHz, flicker {math.sqrt(flicker) * 1e9:.3f} nA", flush=True)
        result.setdefault(label, []).append((white, flicker, current, slope, float(env["vdd"]) / 2))
    return result


def phase_generator_noise(env, folder, elements, fixed, kicked, first_edge, vdd):
    """Rising and falling edges of clk0 from the ph0 edges of the quiet cycle of the kicked run."""
    time, clock = kicked["time"], kicked["v(clk0)"]
    edges = []
    for label, rising in (("phase generator, rising", True), ("phase generator, falling", False)):
        after = measure.crossings(time, clock, vdd / 2, rising)
        after = after[after > first_edge]
        if after.size == 0:
            raise BenchError(f"{label}: no edge of clk0 after {first_edge:.6g} s")
        edges.append((label, "clk0", float(after[0]), {"ph0"}))
    stages = edge_stages(elements, fixed, kicked, vdd, edges)
    found = stage_noise_run(env, folder, "phasegen", elements, fixed, stages)
    rate = 18 * REF_HZ
    try:
        return {label: noise.EdgeNoise.of_stages(found[label], rate) for label, *_ in edges}
    except ValueError as error:
        raise BenchError(f"phase generator noise: {error}") from None


def divider_noise(env, folder, elements, fixed, vctrl, vdd):
    """DN's rising edge traced back to the clock at the divider's input, and UP's back to the reference."""
    stop, ref_edge, release, deck = divider_deck(env, vctrl)
    saved = " ".join(f"v({node})" for node in path_nodes(elements))
    data = transient(env, folder, "divider", lambda step: deck(step).replace("SAVED", saved), stop,
                     [f"v({node})" for node in path_nodes(elements)], DIVIDER_STEPS)
    edges = []
    for label, output, after, inputs in (("detector, reference side", "up", ref_edge, {"ref"}),
                                         ("divider and detector, fb side", "dn", release, {"clk"})):
        rises = measure.crossings(data["time"], data[f"v({output})"], vdd / 2)
        rises = rises[rises > after]
        if rises.size == 0:
            raise BenchError(f"{label}: {output} did not rise after {after:.6g} s")
        edges.append((label, output, float(rises[0]), inputs))
    stages = edge_stages(elements, fixed, data, vdd, edges)
    found = stage_noise_run(env, folder, "dividergen", elements, fixed, stages)
    try:
        parts = [noise.EdgeNoise.of_stages(found[label], REF_HZ) for label, *_ in edges]
    except ValueError as error:
        raise BenchError(f"divider noise: {error}") from None
    return parts[0] + parts[1], dict(zip((label for label, *_ in edges), parts))


def worst_edge(parts):
    """The edge with the most jitter over the band; the worse edge at the lane inputs stands for the phase
    generator."""
    if not parts:
        raise BenchError("no edge to choose from")
    return max(parts.values(), key=in_band)


def in_band(part):
    """RMS over the jitter band of an EdgeNoise, before any shaping by the loop."""
    grid = np.geomspace(1e5, 1e9, 801)
    return noise.rms(grid, part.time_psd(grid), *JITTER_BAND)


# lock time

def lock_time(folder, library, ring, pump, filter_values, vdd, preset):
    """Lock time of the model with the controller from a band search that ends 1% below the target."""
    up, dn, reset = pump
    r, c1, c2 = filter_values
    target = 18 * REF_HZ
    f0 = (1 - LOCK_ERROR) * target / (1 - LOCK_BAND_STEP) ** LOCK_BAND
    lock_folder = folder / "lock"
    lock_folder.mkdir(exist_ok=True)
    loopmodel.spiceinit(lock_folder)
    stop = loopmodel.SEARCH_TIME + LOCK_AFTER_SEARCH
    text = loopmodel.lock_deck(library=library, f0=f0, band_step=LOCK_BAND_STEP, gain=ring[18]["gain"] / (1 - LOCK_ERROR),
                               vmid=preset, icp_up=up, icp_dn=dn, r=r, c1=c1, c2=c2, reset_width=reset, vdd=vdd,
                               vpreset=preset, stop=stop, max_step=LOCK_STEP)
    try:
        result = loopmodel.lock_result(lock_folder, text, stop, vdd)
    except loopmodel.ModelError as error:
        raise BenchError(str(error)) from None
    if result["band"] != LOCK_BAND:
        raise BenchError(f"the controller's search ended on band {result['band']}, not {LOCK_BAND}")
    return result


def main():
    env = environment()
    folder = Path(env["dir"]) / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, env["pdk"])
    vdd = float(env["vdd"])

    # two workers: the controller builds during the ring sweeps, and the kicked run goes beside the pump and lock runs
    count = worker_count()
    workers = ThreadPoolExecutor(max_workers=count) if count > 1 else Inline()
    controller = workers.submit(loopmodel.build_controller, folder / "controller")

    # blocks at the corner
    cells = path_cells(env)
    generator_elements, generator_fixed = phase_generator_path(cells)
    ring, preset = characterise_ring(env, folder, vdd)
    lock = ring[18]
    isf = workers.submit(ring_isf, env, folder, lock["band"], lock["vlock"], 18 * REF_HZ, vdd,
                         path_nodes(generator_elements))
    vlocks = sorted(ring[n]["vlock"] for n in DIVIDES)
    up, dn, reset = characterise_pump(env, folder, vlocks[len(vlocks) // 2], vdd)
    print(f"pump: UP {up * 1e6:.2f} uA, DN {dn * 1e6:.2f} uA, reset pulse {reset * 1e12:.1f} ps", flush=True)
    r, c1, c2 = characterise_filter(env, folder, vdd)
    print(f"filter: R {r:.1f} ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF", flush=True)

    # loop equations at every N
    icp = (up + dn) / 2
    rows = {}
    for n in DIVIDES:
        fout = n * REF_HZ
        loop = equations.Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=ring[n]["gain"] * fout, n=n, fref=REF_HZ)
        rows[n] = {"bw": equations.bandwidth(loop), "pm": equations.phase_margin(loop),
                   "fc": equations.crossover(loop), "loop": loop, "k": icp * r * ring[n]["gain"] * fout / n}
        print(f"N = {n}: crossover {rows[n]['fc'] / 1e6:.3f} MHz, bandwidth {rows[n]['bw'] / 1e6:.3f} MHz, "
              f"margin {rows[n]['pm']:.2f} deg, Icp R Kvco / N {rows[n]['k'] / 1e6:.3f} MHz", flush=True)
    worst = extract.loop_rows(rows)
    print(f"bw_min_mhz = {worst['bw_min'] / 1e6:.4f}")
    print(f"bw_max_mhz = {worst['bw_max'] / 1e6:.4f}")
    print(f"pm_min_deg = {worst['pm_min']:.3f}")
    print(f"loop_gain_spread_pct = {worst['spread'] * 100:.2f}")
    print(f"gain_min_per_v = {min(ring[n]['gain'] for n in DIVIDES):.4f}")
    print(f"gain_max_per_v = {max(ring[n]['gain'] for n in DIVIDES):.4f}")
    print(f"icp_up_ua = {up * 1e6:.3f}")
    print(f"icp_dn_ua = {dn * 1e6:.3f}")
    print(f"reset_ps = {reset * 1e12:.2f}")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.5f}", flush=True)

    # lock time with the controller
    result = lock_time(folder, controller.result(), ring, (up, dn, reset), (r, c1, c2), vdd, preset)
    print(f"lock: band {result['band']}, pump enabled at {result['acquire'] * 1e6:.3f} us, "
          f"controller locked at {result['locked'] * 1e6 if result['locked'] else float('nan'):.3f} us")
    if not result["settled"]:
        print("lock: the phase error had not settled by the end of the run, so lock_us is the whole record")
    print(f"lock_us = {result['lock'] * 1e6:.4f}", flush=True)

    # noise estimate at N = 18
    phases, sensitivity, kicked, edges = isf.result()
    _, points = bias_points(kicked, edges, 1 / (18 * REF_HZ))
    spectra = stage_noise(env, folder, points)
    vring = float(np.mean([point["xring.vring"] for point in points]))
    tuning = tuning_noise(env, folder, lock["vlock"], vring)
    pumped = pump_noise(env, folder, lock["vlock"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    generator = phase_generator_noise(env, folder, generator_elements, generator_fixed, kicked, edges[0], vdd)
    divider_elements, divider_fixed = divider_path(cells)
    divided, sides = divider_noise(env, folder, divider_elements, divider_fixed, lock["vlock"], vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu: phase generator and divider noise decks {spent:.0f} s")
    for label, part in list(generator.items()) + list(sides.items()):
        print(f"{label}: white {math.sqrt(part.variance) * 1e15:.1f} fs rms an edge, flicker coefficient "
              f"{math.sqrt(part.flicker) * 1e15:.2f} fs, {in_band(part) * 1e12:.4f} ps over the band before the loop",
              flush=True)
    worst = worst_edge(generator)
    budget = noise.Budget(loop=rows[18]["loop"], fout=18 * REF_HZ, kvco=lock["gain"] * 18 * REF_HZ,
                          isf=(phases, sensitivity), stage_spectra=spectra, nodes=8, tuning=tuning, pump=pumped,
                          pump_duty=reset * REF_HZ, reference_dbc=REFERENCE_FLOOR_DBC, fref=REF_HZ,
                          temperature=float(os.environ["SIGNOFF_TEMP"]), phase_generator=worst, divider=divided)
    jitter = budget.jitter(*JITTER_BAND)
    budget.save(folder / "phase_noise.txt")
    print("random jitter is an estimate from simulated sensitivities and device noise, not a simulation of noise")
    print(f"impulse sensitivity of ph0: rms {budget.isf_rms * 1e-3:.4f} ps/fC, mean {budget.isf_mean * 1e-3:.4f} ps/fC")
    print(f"rj_ps = {jitter['total'] * 1e12:.4f}")
    for name, value in jitter.items():
        if name != "total":
            print(f"rj_{name}_ps = {value * 1e12:.4f}")
    workers.shutdown()

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {cpu.ru_utime + cpu.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
