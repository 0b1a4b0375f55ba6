#!/usr/bin/env python3
"""Phase spacing and duty cycle of the ring, phase generator, duty corrector and detector with mismatch, run by
signoff as the command bench 'phases'."""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import measure, mismatch, waves  # noqa: E402

TARGETS_HZ = (3.5e9, 4.5e9)
SEEDS = tuple(range(1, 9))
WORKERS = 2
BAND_BITS = 7
CODE_BITS = 5
CODES = 1 << CODE_BITS
MID_CODE = CODES // 2

EN_RISE = 100e-12
SETTLED = 2.5e-9
SEARCH_STOP = 4.5e-9
SEARCH_ENDS = (0, 80)
SEARCH_TRIES = 12
CODE_CYCLES = 2
CODE_LEAD = 0.7
CONFIRM_CYCLES = 4
CODE_EDGE = 20e-12
MAX_STEPS = ("2p", "1p")
TABLE_STEPS = ("4p", "2p", "1p")
TRIP_SPAN = 0.04
TRIP_RAMP = 100e-9
TRIP_CHOP = 420e-9
TRIP_RAMPS = ((200e-9, True), (310e-9, False), (440e-9, True), (550e-9, False))
TRIP_STOP = 660e-9
TRIP_STEPS = ("200p", "50p")
POWER_UP = "pwl(0 0 1n {vdd})"

CLOSED_TARGET_HZ = 4.5e9
CLOSED_PATH = 0
CLOSED_WAIT = 200e-9
CLOSED_READ = 2e-9

LEVELS = ["spice/ring.spice", "spice/phasegen.spice", "spice/duty_detector.spice"]
DCC_PORTS = [f"dcc{path}_{bit}" for path in range(8) for bit in range(CODE_BITS)]
CLOCKS = [f"clk{path}" for path in range(8)]
PHASES = [f"ph{path}" for path in range(8)]
BANDS = [f"band{bit}" for bit in range(BAND_BITS)]


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff sim") from None


def read_cells(env):
    cells = Path(env["netlist"]).read_text()
    return mismatch.read_subckts(cells, *((ROOT / level).read_text() for level in LEVELS))


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def circuit_lines(detector=False):
    """The block instances: bias, ring, phase generator with the divider input copy, and the detector's RCs or,
    with detector, the whole detector."""
    lines = [
        "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
        f"xring en vctrl {' '.join(BANDS)} {' '.join(PHASES)} enb isnk_ring vdd 0 ring",
        f"xpg {' '.join(PHASES)} {' '.join(DCC_PORTS)} {' '.join(CLOCKS)} tap vdd vddl 0 phasegen",
        "xdivin tap vdd 0 tap_dummy",
    ]
    if detector:
        return lines + detector_lines()[1:]
    # the detector's mux and comparator sit behind its averaging RCs and do not load the clocks, so they
    # are simulated in the trip run alone
    return lines + [f"xrc{path} clk{path} avg{path} vdd 0 duty_rc" for path in range(8)]


def detector_lines():
    return [
        "xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias",
        f"xdet {' '.join(CLOCKS)} sel0 sel1 sel2 chop isnk_det duty_hi vdd 0 duty_detector",
        # the controller input that reads duty_hi
        "Nhi_p hi_load duty_hi vdd vdd pmos_lvt l=20n nfin=2",
        "Nhi_n hi_load duty_hi 0 0 nmos_lvt l=20n nfin=2",
        "chi_load hi_load 0 {cwire*cscale}",
    ]


def common_lines(supply):
    # the pump and amplifier currents of the bias flow as their blocks would take them
    return [
        f"vdd vdd 0 {supply}",
        f"vddl vddl 0 {supply}",
        "rcp_sink vdd isnk_cp {1k*rscale}",
        "ramp_sink vdd isnk_amp {1k*rscale}",
        "rcp_source isrc_cp 0 {1k*rscale}",
        "ramp_source isrc_amp 0 {1k*rscale}",
    ]


class Deck:
    def __init__(self, env, subckts):
        self.env = env
        self.subckts = subckts
        self.vdd = float(env["vdd"])

    def head(self, title, instances, seed, supply="{vdd}"):
        copies, top, _ = mismatch.instantiate(self.subckts, instances, seed)
        sample = "no mismatch" if seed is None else f"seed {seed}"
        return [f"* rxpll phases {title} at {self.env['corner']}, {sample}", f'.include "{self.env["header"]}"',
                f'.include "{ROOT / "spice/params.spice"}"', copies, *common_lines(supply), *top]

    def ring(self, title, band, vctrl, seed, codes, stop, saved, drive="1k", select=None):
        """Ring and phase generator from en, with the code of each path given as a list of (time, code) steps
        through a source of drive ohms. With select as (path, chop) the whole detector reads that path, its
        averaging RCs started at half the supply."""
        lines = self.head(title, circuit_lines(detector=select is not None), seed)
        if select is not None:
            path, chop = select
            lines += [f"vsel{bit} sel{bit} 0 {{{(path >> bit) & 1}*vdd}}" for bit in range(3)]
            lines += [f"vchop chop 0 {{{chop}*vdd}}"]
            lines += [".ic " + " ".join(f"v(xdet.avg{index})={self.vdd / 2:.6f}" for index in range(8)) +
                      f" v(xdet.xcomp.ref)={self.vdd / 2:.6f}"]
        lines.append(f"ven en 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 20e-12:.4g} {{vdd}})")
        lines.append(f"vctrl vctrl 0 {vctrl:.6f}")
        lines += [f"v{name} {name} 0 {{{bit}*vdd}}" for name, bit in zip(BANDS, bits(band, BAND_BITS))]

        # code lines
        for path, steps in enumerate(codes):
            for bit in range(CODE_BITS):
                points = [f"0 {{{(steps[0][1] >> bit) & 1}*vdd}}"]
                for (_, before), (time, after) in zip(steps[:-1], steps[1:]):
                    points += [f"{time:.6g} {{{(before >> bit) & 1}*vdd}}", f"{time + CODE_EDGE:.6g} {{{(after >> bit) & 1}*vdd}}"]
                lines.append(f"vdcc{path}_{bit} dcc{path}_{bit}_source 0 pwl({' '.join(points)})")
                lines.append(f"rdcc{path}_{bit} dcc{path}_{bit}_source dcc{path}_{bit} {{{drive}*rscale}}")

        lines += [".option method=trap klu", f".tran 1p {stop:.12g} 0 MAX_STEP", ".control", "set wr_singlescale",
                  "set wr_vecnames", "option numdgt=10", "run", f"wrdata RUN.txt {' '.join(saved)}", "echo RUN_end_reached",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def trip(self, seed):
        """The detector with its averaged input forced in slow ramps up and down across half the supply, with chop
        low and then high."""
        # the operating point of the comparator with mismatch failed for some seeds, so the run powers up from
        # zero and holds the input low for 200 ns while the reference divider charges its capacitor
        lines = self.head("detector trip points", detector_lines(), seed, supply=POWER_UP)
        low, high = self.vdd * (0.5 - TRIP_SPAN), self.vdd * (0.5 + TRIP_SPAN)
        points = ["0", f"{low:.6f}"]
        for start, rising in TRIP_RAMPS:
            ends = (low, high) if rising else (high, low)
            points += [f"{start:.6g}", f"{ends[0]:.6f}", f"{start + TRIP_RAMP:.6g}", f"{ends[1]:.6f}"]
        # the averaging RC is ideal, so its output is forced and the input clocks are held low
        lines += [f"ven en 0 {POWER_UP}", f"vforce xdet.avg0 0 pwl({' '.join(points)})"]
        lines += [f"vclk{path} clk{path} 0 0" for path in range(8)]
        lines += ["vsel0 sel0 0 0", "vsel1 sel1 0 0", "vsel2 sel2 0 0",
                  f"vchop chop 0 pwl(0 0 {TRIP_CHOP - 10e-12:.6g} 0 {TRIP_CHOP + 10e-12:.6g} {{vdd}})"]
        # the comparator's output stages switch in a few picoseconds inside steps of 50 ps or more; at the default
        # chgtol and reltol the run stopped there with too small a time step, and at 1e-16 it still did
        lines += [".option method=trap klu chgtol=1e-17 reltol=1e-4", f".tran 10p {TRIP_STOP:.6g} 0 MAX_STEP uic", ".control",
                  "set wr_singlescale",
                  "set wr_vecnames", "option numdgt=10", "run", "wrdata RUN.txt v(xdet.avg0) v(duty_hi)",
                  "echo RUN_end_reached", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def run_deck(folder, name, text, steps=MAX_STEPS):
    """Run a deck, again at each smaller largest step where ngspice stops with too small a time step."""
    for attempt, step in enumerate(steps):
        run = f"{name}_{attempt}" if attempt else name
        deck = folder / f"{run}.sp"
        deck.write_text(text.replace("MAX_STEP", step).replace("RUN", run))
        with (folder / f"{run}.log").open("w") as out:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
        log = (folder / f"{run}.log").read_text(errors="replace")
        failed = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if not failed and (code or f"{run}_end_reached" not in log):
            failed = [f"exit code {code}, end not reached"]
        if not failed:
            return run
        if not any("Timestep too small" in line for line in failed):
            break
        print(f"{run}: time step too small with a largest step of {step}", flush=True)
    raise BenchError(f"ngspice failed in {run}: {failed[:2]}; see {folder / run}.log")


def read_run(folder, run, names, stop):
    data = waves.read_wrdata(folder / f"{run}.txt", [f"v({name})" for name in names])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{run} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data


def ring_frequency(deck, folder, band, vctrl, name):
    codes = [[(0.0, MID_CODE)]] * 8
    text = deck.ring(f"band {band}", band, vctrl, None, codes, SEARCH_STOP, ["v(clk0)"])
    data = read_run(folder, run_deck(folder, name, text, TABLE_STEPS), ["clk0"], SEARCH_STOP)
    edges = measure.crossings(data["time"], data["v(clk0)"], deck.vdd / 2)
    edges = edges[edges > SETTLED]
    if len(edges) < 4:
        raise BenchError(f"{name}: {len(edges)} edges at band {band}")
    return measure.frequency(edges)


def find_bands(deck, folder, pool, targets=TARGETS_HZ):
    """The controller's band rule at the preset voltage for each target: the fastest band that does not run above it.

    The period grows nearly linearly with the band code, so a line through two bands gives a first guess, and
    neighbours are tried from there. The answer is the band that the binary search would find, since the
    frequency falls with the code.
    """
    preset = 0.325 * deck.vdd / 0.70
    known = {}

    def measured(band, tag="ends"):
        if band not in known:
            known[band] = ring_frequency(deck, folder, band, preset, f"search_{tag}_band{band}")
        return known[band]

    list(pool.map(measured, SEARCH_ENDS))
    (first, f_first), (last, f_last) = ((band, known[band]) for band in SEARCH_ENDS)
    slope = (1 / f_last - 1 / f_first) / (last - first)

    def settle(target):
        tag = f"{target / 1e9:.1f}ghz"
        band = int(np.clip(np.ceil(first + (1 / target - 1 / f_first) / slope), 0, (1 << BAND_BITS) - 1))
        for _ in range(SEARCH_TRIES):
            if measured(band, tag) > target:
                band += 1
            elif band > 0 and measured(band - 1, tag) <= target:
                band -= 1
            else:
                return band, preset, measured(band, tag)
            if not 0 <= band < 1 << BAND_BITS:
                break
        raise BenchError(f"no band found for {target / 1e9:.1f} GHz in {SEARCH_TRIES} tries")

    return list(pool.map(settle, targets))


def stepped(deck, folder, seed, band, vctrl, timing, tag):
    """Every code in turn on all paths: duty and detector input level by path and code.

    Each path's code changes 0.7 of a period after its rising edge, once its falling edge has passed, and the
    next whole period is measured, so a code takes two periods. The edge times come from the run of the same
    sample at mid code. A largest step of 4 ps reads duty within 0.1% of a 0.5 ps run, close enough to order
    the codes; the figures themselves come from the runs at fixed codes.
    """
    firsts, period = timing
    changes = [[first + (CODE_LEAD + CODE_CYCLES * code) * period for code in range(CODES)] for first in firsts]
    stop = max(times[-1] for times in changes) + CODE_CYCLES * period
    codes = [[(0.0, 0)] + [(time, code) for code, time in enumerate(times)] for times in changes]
    # a stiff code drive settles every code well before the falling edge that it moves
    text = deck.ring(f"stepped codes, {tag}", band, vctrl, seed, codes, stop, [f"v({clock})" for clock in CLOCKS],
                     drive="100")
    data = read_run(folder, run_deck(folder, f"stepped_{tag}_s{seed}", text, TABLE_STEPS), CLOCKS, stop)
    time = data["time"]
    duty = np.zeros((8, CODES))
    level = np.zeros((8, CODES))
    for path, clock in enumerate(CLOCKS):
        for code, start in enumerate(changes[path]):
            duty[path, code], level[path, code] = measure.window_duty(time, data[f"v({clock})"], deck.vdd / 2,
                                                                      start, start + CODE_CYCLES * period)
    return duty, level


def spacing_in(data, vdd, start, stop):
    rises = [measure.crossings(data["time"], data[f"v({clock})"], vdd / 2) for clock in CLOCKS]
    first = rises[0][(rises[0] >= start) & (rises[0] < stop)]
    rises = [first] + [edges[edges > first[0]] for edges in rises[1:]]
    return measure.spacing_error(rises, float(np.mean(np.diff(first))))


def trip_levels(deck, folder, seed):
    """The detector's trip levels with chop low and high, each the mean of the levels met on the way up and down,
    which cancels the comparator's delay."""
    run = run_deck(folder, f"trip_s{seed}", deck.trip(seed), TRIP_STEPS)
    data = read_run(folder, run, ["xdet.avg0", "duty_hi"], TRIP_STOP)
    time, level, out = data["time"], data["v(xdet.avg0)"], data["v(duty_hi)"]
    trips = []
    for start, rising in TRIP_RAMPS:
        inside = (time > start) & (time < start + TRIP_RAMP)
        order = slice(None) if rising else slice(None, None, -1)
        trips.append(measure.trip_point(level[inside][order], out[inside][order], deck.vdd / 2))
    return (trips[0] + trips[1]) / 2, (trips[2] + trips[3]) / 2


def fixed(deck, folder, seed, band, vctrl, period, codes, name):
    """Duty by path, the spacing, and the first rising edge of each path with the period, all with fixed codes."""
    stop = SETTLED + CONFIRM_CYCLES * period
    text = deck.ring(name, band, vctrl, seed, [[(0.0, code)] for code in codes], stop, [f"v({clock})" for clock in CLOCKS])
    data = read_run(folder, run_deck(folder, f"{name}_s{seed}", text), CLOCKS, stop)
    duty = [measure.window_duty(data["time"], data[f"v({clock})"], deck.vdd / 2, SETTLED, stop)[0] for clock in CLOCKS]
    rises = [measure.crossings(data["time"], data[f"v({clock})"], deck.vdd / 2) for clock in CLOCKS]
    rises = [edges[edges >= SETTLED] for edges in rises]
    timing = ([float(edges[0]) for edges in rises], 1 / measure.frequency(rises[0]))
    return np.array(duty), spacing_in(data, deck.vdd, SETTLED, stop), timing


def sample(deck, folder, seed, setups):
    trip_low, trip_high = trip_levels(deck, folder, seed)
    results = []
    for tag, band, vctrl, period in setups:
        duty_raw, spacing_raw, timing = fixed(deck, folder, seed, band, vctrl, period, [MID_CODE] * 8, f"mid_{tag}")
        duty, level = stepped(deck, folder, seed, band, vctrl, timing, tag)
        codes = [measure.chopped_trim(level[path], trip_low, trip_high) for path in range(8)]
        chosen = [code[2] for code in codes]
        duty_trimmed, spacing_trimmed, _ = fixed(deck, folder, seed, band, vctrl, period, chosen, f"trimmed_{tag}")
        results.append(dict(seed=seed, tag=tag, trips=(trip_low, trip_high), duty=duty, level=level, codes=codes,
                            duty_raw=duty_raw, spacing_raw=spacing_raw, spacing_trimmed=spacing_trimmed,
                            duty_trimmed=duty_trimmed))
    return results


def closed_decision(deck, folder, seed, band, vctrl, chop, code):
    """duty_hi from the transistor detector with the closed-trim path at code, the other paths at mid code."""
    stop = SETTLED + CLOSED_WAIT
    codes = [[(0.0, code if path == CLOSED_PATH else MID_CODE)] for path in range(8)]
    text = deck.ring(f"closed trim, chop {chop}, code {code}", band, vctrl, seed, codes, stop, ["v(duty_hi)"],
                     select=(CLOSED_PATH, chop))
    run = run_deck(folder, f"closed_chop{chop}_code{code:02d}", text, TABLE_STEPS)
    data = read_run(folder, run, ["duty_hi"], stop)
    last = data["v(duty_hi)"][data["time"] > stop - CLOSED_READ]
    if last.min() > deck.vdd / 2:
        high = True
    elif last.max() < deck.vdd / 2:
        high = False
    else:
        raise BenchError(f"{run}: duty_hi crosses half the supply in the last {CLOSED_READ * 1e9:.0f} ns")
    print(f"chop {chop}, code {code}: duty_hi {int(high)}", flush=True)
    return high


def closed(deck, folder, workers):
    """The trim of one path through the transistor detector, beside the replay of the same sample."""
    seed = SEEDS[0]
    with ThreadPoolExecutor(workers) as pool:
        ((band, vctrl, frequency),) = find_bands(deck, folder, pool, (CLOSED_TARGET_HZ,))
        period = 1 / frequency
        print(f"band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz", flush=True)
        low, high = pool.map(lambda chop: measure.sar_code(
            lambda code: closed_decision(deck, folder, seed, band, vctrl, chop, code), CODE_BITS), (0, 1))
    kept = measure.kept_code(low, high, CODE_BITS)

    trip_low, trip_high = trip_levels(deck, folder, seed)
    _, _, timing = fixed(deck, folder, seed, band, vctrl, period, [MID_CODE] * 8, "closed_mid")
    _, level = stepped(deck, folder, seed, band, vctrl, timing, "closed")
    replay = measure.chopped_trim(level[CLOSED_PATH], trip_low, trip_high)
    codes = [kept if path == CLOSED_PATH else MID_CODE for path in range(8)]
    duty, _, _ = fixed(deck, folder, seed, band, vctrl, period, codes, "closed_kept")
    print(f"closed trim of path {CLOSED_PATH}, seed {seed}: codes {low}/{high}/{kept} (chop low/high/kept), "
          f"replay {replay[0]}/{replay[1]}/{replay[2]}, duty {duty[CLOSED_PATH] * 100:.3f}% at the kept code")
    print(f"closed_code = {kept}")
    print(f"replay_code = {replay[2]}")
    print(f"closed_duty_pct = {duty[CLOSED_PATH] * 100:.4f}")


def report(results, vdd):
    for result in results:
        low, high = result["trips"]
        print(f"seed {result['seed']} {result['tag']}: spacing {result['spacing_raw'] * 1e12:.3f} ps at mid code, "
              f"{result['spacing_trimmed'] * 1e12:.3f} ps trimmed; trip offsets {(low / vdd - 0.5) * 100:+.3f}% "
              f"{(high / vdd - 0.5) * 100:+.3f}% duty")
        print("  duty at mid code: " + " ".join(f"{value * 100:.2f}" for value in result["duty_raw"]))
        print("  codes low/high/mean: " + " ".join(f"{a}/{b}/{c}" for a, b, c in result["codes"]))
        print("  trimmed duty: " + " ".join(f"{value * 100:.2f}" for value in result["duty_trimmed"]))
    duty = np.array([result["duty"] for result in results])
    steps = np.diff(duty, axis=2)
    offsets = np.array([[low / vdd - 0.5, high / vdd - 0.5] for low, high in (result["trips"] for result in results)])
    shape = np.array([result["level"] / vdd - result["duty"] for result in results])
    print(f"dcc_step_pct = {np.mean(steps) * 100:.4f}")
    print(f"dcc_step_max_pct = {np.max(steps) * 100:.4f}")
    print(f"dcc_step_min_pct = {np.min(steps) * 100:.4f}")
    print(f"dcc_range_low_pct = {np.max(duty[:, :, 0] - duty[:, :, MID_CODE]) * 100:.4f}")
    print(f"dcc_range_high_pct = {np.min(duty[:, :, -1] - duty[:, :, MID_CODE]) * 100:.4f}")
    raw = np.array([result["duty_raw"] for result in results])
    print(f"duty_mid_mean_pct = {np.mean(raw) * 100:.4f}")
    print(f"detector_offset_worst_pct = {np.max(np.abs(offsets)) * 100:.4f}")
    print(f"detector_offset_chop_mean_pct = {np.max(np.abs(offsets.mean(axis=1))) * 100:.4f}")
    print(f"level_minus_duty_pct = {np.mean(shape) * 100:.4f}")
    print(f"spacing_raw_ps = {max(result['spacing_raw'] for result in results) * 1e12:.4f}")
    print(f"spacing_trimmed_ps = {max(result['spacing_trimmed'] for result in results) * 1e12:.4f}")
    print(f"spacing_ps = {max(max(result['spacing_raw'], result['spacing_trimmed']) for result in results) * 1e12:.4f}")
    print(f"duty_raw_err_pct = {np.max(np.abs(raw - 0.5)) * 100:.4f}")
    print(f"duty_err_pct = {max(np.max(np.abs(result['duty_trimmed'] - 0.5)) for result in results) * 100:.4f}")


def main():
    # signoff starts the bench with no arguments, so the short runs at the crossings set these through the environment
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=int(os.environ.get("PHASES_SAMPLES", len(SEEDS))),
                        help="the first this many seeds")
    parser.add_argument("--closed", action="store_true", default=os.environ.get("PHASES_CLOSED") == "1",
                        help="trim one path through the transistor detector")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("PHASES_WORKERS", WORKERS)),
                        help="ngspice runs at once")
    args = parser.parse_args()
    if not 1 <= args.samples <= len(SEEDS):
        raise BenchError(f"--samples must lie in 1 to {len(SEEDS)}")
    if not 1 <= args.workers <= WORKERS:
        raise BenchError(f"--workers must lie in 1 to {WORKERS}")

    env = environment()
    folder = Path(env["dir"])
    deck = Deck(env, read_cells(env))
    if args.closed:
        closed(deck, folder, args.workers)
        return

    with ThreadPoolExecutor(args.workers) as pool:
        searches = find_bands(deck, folder, pool)
    setups = []
    for target, (band, vctrl, frequency) in zip(TARGETS_HZ, searches):
        print(f"{target / 1e9:.1f} GHz: band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz", flush=True)
        setups.append((f"{target / 1e9:.1f}ghz", band, vctrl, 1 / frequency))

    with ThreadPoolExecutor(args.workers) as pool:
        results = [item for items in pool.map(lambda seed: sample(deck, folder, seed, setups), SEEDS[:args.samples])
                   for item in items]
    report(results, deck.vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
