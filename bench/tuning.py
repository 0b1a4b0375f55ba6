#!/usr/bin/env python3
"""Tuning curves of the ring with its phase-generator load, run by signoff as the command bench 'tuning'."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import measure, waves  # noqa: E402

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

COARSE_BANDS = (0, 32, 64, 96, 127)
COARSE_SETTLE = 0.8e-9
COARSE_WINDOWS = (0.5e-9, 0.75e-9, 1.0e-9, 1.25e-9, 1.5e-9)
FIRST_SETTLE = 1.0e-9
SETTLE = 0.3e-9
WINDOW = 0.4e-9
SLOW_MARGIN = 1.15
EDGE = 20e-12
MIN_EDGES = 2
MAX_DRIFT = 5e-3
# a stop at ff_cold came with edges shorter than the largest step, and chgtol at the scale of a node's charge passes it
LADDER = (("4p", ""), ("4p", "chgtol=1e-16"), ("2p", "chgtol=1e-16"))
# every chunk at ff_cold stopped on the first rung, which cost a whole run each, so ff_cold starts on the second
FIRST_RUNG = {"ff_cold": 1}
CHUNK_BANDS = 8
CHUNK_WORKERS = 2
WIDENINGS = 4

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


def preset_voltage(supply):
    return PRESET * supply / NOMINAL_SUPPLY


def control_levels(supply):
    """Five control voltages: the clamp ends, the preset, and the midpoints between them."""
    low, high = CLAMP
    preset = preset_voltage(supply)
    return [low, (low + preset) / 2, preset, (preset + high) / 2, high]


def serpentine(bands, levels):
    """(band, vctrl) pairs, sweeping vctrl up on one band and down on the next, so each change is one small step."""
    pairs = []
    for index, band in enumerate(bands):
        pairs += [(band, level) for level in (levels if index % 2 == 0 else levels[::-1])]
    return pairs


def timetable(lengths, first_settle, settle):
    """Start and measurement window (from, to) of each pair of a run, given each window's length."""
    starts, windows, time = [], [], 0.0
    for index, length in enumerate(lengths):
        starts.append(time)
        time += first_settle if index == 0 else settle
        windows.append((time, time + length))
        time += length
    return starts, windows


def window_lengths(pairs, coarse, preset, margin=SLOW_MARGIN):
    """Windows that hold two periods of each band, from its coarse frequency at the preset less a margin."""
    codes = sorted(coarse)
    periods = [1 / frequency_at(coarse[code], preset) for code in codes]
    return [max(WINDOW, 2 * margin * float(np.interp(band, codes, periods))) for band, _ in pairs]


def steps(starts, values):
    """PWL points of a piecewise-constant waveform that changes at each start with an edge of EDGE."""
    points = [(0.0, values[0])]
    for start, before, after in zip(starts[1:], values, values[1:]):
        if after != before:
            points += [(start - EDGE, before), (start, after)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def deck(env, pairs, lengths, supply, first_settle=FIRST_SETTLE, settle=SETTLE, temp=None):
    """Bias, ring and phase generator with the tap on a divider-input copy, stepping the band and vctrl through pairs."""
    starts, windows = timetable(lengths, first_settle, settle)
    # the run goes a little past the last window, so rounding of its end never cuts the window short
    stop = windows[-1][1] + 10e-12
    lines = [f"* rxpll tuning at {env['corner']}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in LEVELS]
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
              "Nload_cp isnk_cp isnk_cp vdd vdd pmos_lvt l=20n nfin=4",
              "Nload_cpsrc isrc_cp isrc_cp 0 0 nmos_lvt l=20n nfin=4",
              "Nload_amp isnk_amp isnk_amp vdd vdd pmos_lvt l=20n nfin=2",
              "Nload_ampsrc isrc_amp isrc_amp 0 0 nmos_lvt l=20n nfin=2",
              "Nload_det isnk_det isnk_det vdd vdd pmos_lvt l=20n nfin=2"]

    # ring and its load
    phases = " ".join(f"ph{k}" for k in range(8))
    codes = " ".join(f"dcc{path}_{bit}" for path in range(8) for bit in range(5))
    clocks = " ".join(f"clk{k}" for k in range(8))
    lines.append(f"xring en vctrl {' '.join(f'band{bit}' for bit in range(BAND_BITS))} {phases} enb isnk_ring vddr 0 ring")
    lines.append(f"xphasegen {phases} {codes} {clocks} tap vdd vddl 0 phasegen")
    lines.append("xdivider_input tap vdd 0 tap_dummy")

    # the ring starts from one conflict rather than from its balanced point, so it oscillates at once
    lines.append(".ic " + " ".join(f"v(ph{k})={supply if k < 4 else 0}" for k in range(8)))

    lines += [".option method=trap klu OPTIONS", ".save v(ph0) v(xring.vring) i(vddr)", f".tran 1p {stop:.12g} 0 MAX_STEP",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              "wrdata waves.txt v(ph0) v(xring.vring) i(vddr)", "echo tuning_end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def simulate(folder, name, text, first=0):
    """Run a deck, again at each smaller largest step where ngspice stops with too small a time step. Returns the waves' path."""
    for attempt, (step, options) in enumerate(LADDER[first:], start=first):
        run = f"{name}_{attempt}" if attempt else name
        (folder / f"{run}.sp").write_text(text.replace("MAX_STEP", step).replace("OPTIONS", options).replace("waves.txt", f"{run}.txt"))
        with (folder / f"{run}.log").open("w") as out:
            code = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
        log = (folder / f"{run}.log").read_text(errors="replace")
        failed = [line for line in log.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
        if not failed and code == 0 and "tuning_end_reached" in log:
            return folder / f"{run}.txt"
        if not any("Timestep too small" in line for line in failed):
            break
        print(f"{run}: time step too small with a largest step of {step} {options}", flush=True)
    raise BenchError(f"ngspice failed in {run}: {(failed or [f'exit code {code}, end not reached'])[:2]}")


def window_frequencies(time, wave, windows):
    """Frequency of wave in each window from its rising and falling edges at mid-swing, with a check that the ring has settled."""
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise BenchError(f"the run stopped at {time[-1]:.4g} s, before {windows[-1][1]:.4g} s")
    result = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        swing = wave[inside]
        if swing.size < 2 or swing.max() - swing.min() < 0.1:
            raise BenchError(f"the ring does not swing from {start:.4g} s to {stop:.4g} s")
        middle = (swing.max() + swing.min()) / 2
        edges = [measure.crossings(time[inside], swing, middle, rising) for rising in (True, False)]
        if min(found.size for found in edges) < MIN_EDGES:
            raise BenchError(f"fewer than {MIN_EDGES} edges of each direction from {start:.4g} s to {stop:.4g} s")
        periods = sorted((first, second - first) for found in edges for first, second in zip(found[:-1], found[1:]))
        if abs(periods[-1][1] / periods[0][1] - 1) > MAX_DRIFT:
            raise BenchError(f"the period moves by {100 * (periods[-1][1] / periods[0][1] - 1):.2f}% from {start:.4g} s to {stop:.4g} s")
        result.append(len(periods) / sum(period for _, period in periods))
    return result


def window_means(time, wave, windows):
    return [measure.average_power(time, wave, start, stop) for start, stop in windows]


def run_pairs(env, folder, name, pairs, lengths, supply, first_settle=FIRST_SETTLE, settle=SETTLE, temp=None):
    text, windows = deck(env, pairs, lengths, supply, first_settle, settle, temp)
    names = ["v(ph0)", "v(xring.vring)", "i(vddr)"]
    data = waves.read_wrdata(simulate(folder, name, text, FIRST_RUNG.get(env["corner"], 0)), names)
    frequencies = window_frequencies(data["time"], data["v(ph0)"], windows)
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
    """Bands expected from the band for HIGH_HZ less one to the band for LOW_HZ plus one, by interpolating the period in code."""
    codes = np.array(sorted(coarse))
    periods = np.array([1 / frequency_at(coarse[code], preset) for code in codes])
    if np.any(np.diff(periods) <= 0):
        raise BenchError("the coarse bands do not slow down with the code")

    def code_for(frequency):
        return float(np.interp(1 / frequency, periods, codes))

    first = int(np.clip(np.floor(code_for(HIGH_HZ)) - 1, 0, 2 ** BAND_BITS - 1))
    last = int(np.clip(np.ceil(code_for(LOW_HZ)) + 1, 0, 2 ** BAND_BITS - 1))
    return list(range(first, last + 1))


def widen(curves, preset):
    """Bands still missing: one faster than the fastest band above HIGH_HZ, one slower than the slowest below LOW_HZ."""
    fastest, slowest = min(curves), max(curves)
    missing = []
    if fastest > 0 and frequency_at(curves[fastest], preset) <= HIGH_HZ:
        missing += [fastest - 2, fastest - 1]
    if slowest < 2 ** BAND_BITS - 1 and frequency_at(curves[slowest], preset) >= LOW_HZ:
        missing += [slowest + 1, slowest + 2]
    return sorted(band for band in missing if 0 <= band < 2 ** BAND_BITS and band not in curves)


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
    levels = control_levels(supply)

    # coarse bands at the preset, to place the bands in reach
    pairs = [(band, preset) for band in COARSE_BANDS]
    coarse = curves_of(run_pairs(env, folder, "coarse", pairs, COARSE_WINDOWS, supply, COARSE_SETTLE, COARSE_SETTLE))
    for band in sorted(coarse):
        print(f"coarse band {band}: {frequency_at(coarse[band], preset) / 1e9:.4f} GHz at {preset:.4f} V")

    # bands in reach at five control voltages, widened until one band lies beyond each end
    # runs of a few bands each, so a run that stops costs only its own bands
    bands = band_set(coarse, preset)
    chunks = [bands[first:first + CHUNK_BANDS] for first in range(0, len(bands), CHUNK_BANDS)]

    def chunk_rows(index):
        pairs = serpentine(chunks[index], levels)
        return run_pairs(env, folder, f"bands{index}", pairs, window_lengths(pairs, coarse, preset), supply)

    # two runs at once, because the many bands in reach at ff_cold would otherwise outlast the rest of CI
    rows = []
    with ThreadPoolExecutor(CHUNK_WORKERS) as pool:
        for part in pool.map(chunk_rows, range(len(chunks))):
            rows += part
    for count in range(WIDENINGS):
        missing = widen(curves_of(rows), preset)
        if not missing:
            break
        pairs = serpentine(missing, levels)
        rows += run_pairs(env, folder, f"wider{count}", pairs, window_lengths(pairs, coarse, preset), supply)
    else:
        raise BenchError(f"the band set still lacks a band beyond an end after {WIDENINGS} widenings")
    print_rows(rows, f"bands at {env['corner']}")
    write_table(folder / "tuning.csv", rows)
    curves = curves_of(rows)

    low, high = coverage(curves, preset)
    use = bands_in_use(curves, preset)
    gains = np.concatenate([fractional_gains(curves[band]) for band in use])
    step = largest_step(curves, use, preset)
    print(f"bands in use: {use[0]} to {use[-1]}")
    print(f"slowest band in use at the preset: {frequency_at(curves[use[-1]], preset) / 1e9:.4f} GHz")
    print(f"fastest band in use at the preset: {frequency_at(curves[use[0]], preset) / 1e9:.4f} GHz")

    # band held across temperature: the band for HIGH_HZ at both extremes and both supply ends
    band = pick(curves, preset, HIGH_HZ)
    hold = []
    # runs at a crossing set their own temperature and supply, so they leave the hold runs out
    supplies = () if os.environ.get("TUNING_SKIP_HOLD") else HOLD_SUPPLIES
    for hold_supply in supplies:
        hold_preset = preset_voltage(hold_supply)
        hold_curves = {}
        for temp in HOLD_TEMPS:
            pairs = serpentine([band], control_levels(hold_supply))
            lengths = window_lengths(pairs, coarse, preset, HOLD_MARGIN)
            found = run_pairs(env, folder, f"hold_{hold_supply:g}_{temp}", pairs, lengths, hold_supply, temp=temp)
            print_rows(found, f"band {band} at {hold_supply} V, {temp} C")
            hold_curves[temp] = curves_of(found)[band]
        for search, other in (HOLD_TEMPS, HOLD_TEMPS[::-1]):
            reach = hold_range(hold_curves[search], hold_curves[other], hold_preset, step)
            print(f"found at {search} C, {hold_supply} V: {reach[0]:.4f} to {reach[1]:.4f} V at {other} C")
            hold.append(reach)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"low_ghz = {low / 1e9:.4f}")
    print(f"high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {overlap(curves):.3f}")
    print(f"gain_min_per_v = {gains.min():.4f}")
    print(f"gain_max_per_v = {gains.max():.4f}")
    print(f"step_max_pct = {100 * step:.3f}")
    print(f"lock_vmax_v = {lock_voltage_max(curves, preset):.4f}")
    if hold:
        print(f"hold_vmin_v = {min(low for low, _ in hold):.4f}")
        print(f"hold_vmax_v = {max(high for _, high in hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
