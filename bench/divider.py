#!/usr/bin/env python3
"""Divider bench of rxpll at one corner, run by signoff as the command bench 'divider'.

One run at each of 3.5, 4.5 and 5 GHz steps N from 14 to 18, with rst asserted in the middle of each count
and the ratio changed while it is held. The divider is clocked from the phase generator's own duty
corrector and loaded by the detector.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import cores, measure, waves  # noqa: E402

SETTINGS = {14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2)}
FREQUENCIES = (3.5e9, 4.5e9, 5.0e9)
POWER_CASE = (4.5e9, 18)
DCC_MID = 16

SUPPLY_RAMP = 100e-12
CLOCK_START = 200e-12
EDGE = 20e-12
# rst and control edges sit at 0.7 of a period after a rising clock edge, because a tt run stopped with too
# small a time step where a reset edge coincided with the falling clock edge
RST_PHASE = 0.7
HOLD_CYCLES = 6
COUNTED_PERIODS = 2
# rst is sampled on a clock edge, and the first fb edge follows the fourth clock edge after it at every N
FIRST_EDGES = 5
# at tt and 5 GHz a largest step of 4 ps gave the same counts as 1 ps and fb edges within 0.9 ps of it
MAX_STEPS = ("4p", "2p", "1p")

LEVELS = ["spice/params.spice", "spice/divider.spice"]
SAVED = ["v(clk)", "v(fb)", "v(rst)", "i(vdiv)"]


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff (signoff sim signoff/rxpll.toml divider)") from None


def schedule(frequency):
    """(N, hold start, release, end) for each ratio in turn, and the stop time.

    The first hold is the power-up, from the end of the supply ramp. Every later hold asserts rst in the middle of a count, half an fb period
    after the last counted edge, and the ratio changes halfway through it. Every rst edge lies after the
    falling clock edge and well before the next rising one, so that no clock edge races it.
    """
    period = 1 / frequency
    sections = []
    hold = SUPPLY_RAMP
    release = CLOCK_START + (HOLD_CYCLES + RST_PHASE) * period
    for n in SETTINGS:
        end = release + (FIRST_EDGES + COUNTED_PERIODS * n + n // 2) * period
        sections.append((n, hold, release, end))
        hold, release = end, end + HOLD_CYCLES * period
    n, hold, release, end = sections[-1]
    stop = release + (FIRST_EDGES + COUNTED_PERIODS * n + 2) * period
    sections[-1] = (n, hold, release, stop)
    return sections, stop


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {level}" for time, level in points) + ")"


def stepped(values, sections):
    """Points of a source that holds values[0] and moves to each later value halfway through its hold."""
    points = [(0.0, 0), (SUPPLY_RAMP, values[0])]
    for value, (_, hold, release, _) in zip(values[1:], sections[1:]):
        middle = (hold + release) / 2
        points += [(middle - EDGE / 2, points[-1][1]), (middle + EDGE / 2, value)]
    return points


def rst_points(sections):
    points = [(0.0, 0), (SUPPLY_RAMP, "{vdd}")]
    for index, (_, hold, release, _) in enumerate(sections):
        if index:
            points += [(hold - EDGE / 2, 0), (hold + EDGE / 2, "{vdd}")]
        points += [(release - EDGE / 2, "{vdd}"), (release + EDGE / 2, 0)]
    return points


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def level(high):
    return "{vdd}" if high else 0


def ramped(high):
    return f"pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})" if high else "0"


def deck(env, frequency):
    period = 1 / frequency
    sections, stop = schedule(frequency)
    ratios = [n for n, *_ in sections]
    controls = {f"prog{k}": [bits(SETTINGS[n][0], 3)[k] for n in ratios] for k in range(3)}
    controls |= {f"swallow{k}": [bits(SETTINGS[n][1], 2)[k] for n in ratios] for k in range(2)}
    codes = {f"code{k}": bit for k, bit in enumerate(bits(DCC_MID, 5))}

    lines = [f"* rxpll divider at {env['corner']}, {frequency / 1e9:g} GHz",
             f'.include "{ROOT / LEVELS[0]}"', f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in LEVELS[1:]]

    # supplies, the divider on its own
    lines += [f"vdd vdd 0 {ramped(1)}", f"vddl vddl 0 {ramped(1)}", f"vdiv vddd 0 {ramped(1)}"]

    # ring phase into the duty corrector of path 0, whose tap clocks the divider
    lines += [f"vph ph_source 0 pulse(0 {{vdd}} {CLOCK_START - EDGE / 2:.12g} {EDGE:.4g} {EDGE:.4g} "
              f"{period / 2 - EDGE:.12g} {period:.12g})",
              "rph ph_source ph {50*rscale}", "cph ph 0 {cwire*cscale}"]
    for name, high in codes.items():
        lines += [f"v{name} {name}_source 0 {ramped(high)}", f"r{name} {name}_source {name} {{100*rscale}}"]
    lines += ["xdcc ph code0 code1 code2 code3 code4 clk clkb vdd 0 dcc", "xbuf clkb clk0 vdd 0 phbuf"]
    lines += [f"xlane{k} clk0 vdd vddl 0 lane_load" for k in range(4)]

    # controls and reset through the controller's output resistance
    for name, values in controls.items():
        points = [(time, level(high)) for time, high in stepped(values, sections)]
        lines += [f"v{name} {name}_source 0 {pwl(points)}", f"r{name} {name}_source {name} {{100*rscale}}"]
    lines += [f"vrst rst_source 0 {pwl(rst_points(sections))}", "rrst rst_source rst {100*rscale}",
              "crst rst 0 {cwire*cscale}"]

    lines.append("xdut clk prog0 prog1 prog2 swallow0 swallow1 rst fb vddd 0 divider")

    # the detector as the load, its reference held low
    lines += ["vref ref 0 0", "xpfd ref fb up upb dn dnb vdd 0 pfd"]

    # the operating point failed at ff_cold, so the run powers up from zero with rst high and the first hold
    # resets the divider; rshunt stays because the dynamic nodes have no DC path
    lines += [".option method=trap rshunt=1e10", f".save {' '.join(SAVED)}", f".tran 1p {stop:.12g} 0 MAX_STEP uic",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
              f"wrdata waves.txt {' '.join(SAVED)}", "echo run_end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run a deck, and again at each smaller largest step where ngspice gives up with too small a time step."""
    for attempt, step in enumerate(MAX_STEPS):
        run = f"{name}_{attempt}" if attempt else name
        path = folder / f"{run}.sp"
        path.write_text(text.replace("MAX_STEP", step).replace("waves.txt", f"{run}.txt")
                        .replace("run_end_reached", f"{run}_end_reached"))
        with (folder / f"{run}.log").open("w") as out:
            code = cores.ngspice(path.name, folder, out)
        log = (folder / f"{run}.log").read_text(errors="replace")
        failed = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if not failed and not code and f"{run}_end_reached" in log:
            return folder / f"{run}.txt", step
        if not any("Timestep too small" in line for line in failed):
            break
        print(f"{run}: time step too small with a largest step of {step}", flush=True)
    raise BenchError(f"ngspice failed in {run}: {(failed or [f'exit code {code}, end not reached'])[:2]}")


def counts_between(clock_edges, fb_edges):
    """Clock edges in each interval (a, b] between consecutive fb edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for edges in (clock_edges, fb_edges):
        if not np.all(np.isfinite(edges)):
            raise ValueError("an edge time is not finite")
        if np.any(np.diff(edges) <= 0):
            raise ValueError("edge times do not increase")
    return [int(np.sum((clock_edges > a) & (clock_edges <= b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]


def judge_section(clock_edges, fb_edges, hold, release, end, n, periods):
    """Judge one hold of rst and the count after its release.

    held counts the fb edges from the second clock edge after the hold starts, when the sampled reset has
    taken hold, to the release. first counts the clock edges from the release to the first fb edge, and
    counts those of each following fb period up to end. The ratio is right when exactly periods periods of
    n follow, and the reset when nothing moved while held and the first count is FIRST_EDGES.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not hold < release < end:
        raise ValueError(f"hold {hold}, release {release} and end {end} are out of order")
    later = clock_edges[clock_edges > hold]
    if later.size < 2 or later[1] >= release:
        raise ValueError("fewer than two clock edges while rst is held")
    held = int(np.sum((fb_edges > later[1]) & (fb_edges <= release)))
    inside = fb_edges[(fb_edges > release) & (fb_edges <= end)]
    if inside.size == 0:
        first, counts = None, []
    else:
        first = counts_between(clock_edges, np.concatenate(([release], inside)))[0]
        counts = counts_between(clock_edges, inside)
    ratio_ok = len(counts) == periods and all(count == n for count in counts)
    reset_ok = held == 0 and first == FIRST_EDGES
    return {"held": held, "first": first, "counts": counts, "ratio_ok": ratio_ok, "reset_ok": reset_ok}


def judge_run(path, frequency, vdd):
    """Judge every section of a run from its waveforms, and add the divider's power to the section of POWER_CASE."""
    sections, stop = schedule(frequency)
    data = waves.read_wrdata(path, SAVED)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"{path} stops at {time[-1]:.6g} s of {stop:.6g} s")
    clock_edges = measure.crossings(time, data["v(clk)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    rst_rises = measure.crossings(time, data["v(rst)"], vdd / 2)
    rst_rises = rst_rises[rst_rises > SUPPLY_RAMP]
    rst_falls = measure.crossings(time, data["v(rst)"], vdd / 2, rising=False)
    if rst_falls.size != len(sections) or rst_rises.size != len(sections) - 1:
        raise ValueError(f"{path}: rst gave {rst_rises.size} rising and {rst_falls.size} falling edges after the supply ramp")

    holds = np.concatenate(([SUPPLY_RAMP], rst_rises))
    ends = np.concatenate((rst_rises, [stop]))
    results = []
    for (n, *_), hold, release, end in zip(sections, holds, rst_falls, ends):
        result = judge_section(clock_edges, fb_edges, hold, release, end, n, COUNTED_PERIODS)
        result["n"] = n
        if (frequency, n) == POWER_CASE and result["ratio_ok"]:
            window = fb_edges[(fb_edges > release) & (fb_edges <= end)]
            result["power"] = -measure.average_power(time, data["i(vdiv)"] * vdd, window[0], window[-1])
        results.append(result)
    return results


def run_frequency(env, folder, frequency, vdd):
    name = f"f{frequency / 1e9:g}g".replace(".", "p")
    text = deck(env, frequency)
    path, step = simulate(folder, name, text)
    results = judge_run(path, frequency, vdd)
    for result in results:
        print(f"{frequency / 1e9:g} GHz, N {result['n']}: fb edges in reset {result['held']}, first {result['first']}, "
              f"periods {result['counts']}{'' if result['ratio_ok'] and result['reset_ok'] else ', FAILED'}", flush=True)
    print(f"{frequency / 1e9:g} GHz: largest step {step}", flush=True)
    return results


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    results = [result for frequency in FREQUENCIES for result in run_frequency(env, folder, frequency, vdd)]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"wrong_ratios = {sum(not result['ratio_ok'] for result in results)}")
    print(f"reset_errors = {sum(not result['reset_ok'] for result in results)}")
    powers = [result["power"] for result in results if "power" in result]
    if not powers:
        raise BenchError(f"no power at {POWER_CASE[0] / 1e9:g} GHz, N = {POWER_CASE[1]}, because that case miscounted")
    print(f"power_uw = {powers[0] * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
