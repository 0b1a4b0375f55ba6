#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rxpll import cores, extract, noise  # noqa: E402
from rxpll.pfd import PFD_IDLE, PFD_RESET_IDLE  # noqa: E402

SAMPLES = 20
SWEEP = (0.20, 0.45, 0.025)
PUMP_CELLS = ("bias", "pump", "pump_amp")
SPUR_CELLS = ("bias", "pfd", "pump", "pump_amp", "filter")
RING_CELLS = ("bias", "vtoi", "ring_stage", "capbank", "dcc", "phbuf", "lane_load", "tap_dummy")

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
TARGET_HZ = 4.5e9
LOCK_VCTRL = 0.345
ALIGN_CYCLES = 6
RIPPLE_CYCLES = 8
WINDOW_CYCLES = 3
EDGE = 1e-9

# the band is the one the controller's search picks for 4.5 GHz at the preset, 0.325 V scaled with the supply
PRESET = 0.325
NOMINAL_SUPPLY = 0.70
BAND_BITS = 7
# the gain is the chord from the preset, where the band search has already run the band, to GAIN_SPAN above it.
# Its middle, 25 mV above the preset (0.35 V at tt, where the chord ran from 0.30 to 0.40 V before), lies within
# the one band step above the preset in which the loop locks
GAIN_SPAN = 0.05
# from 2.8 ns the ring reads within 0.013% of a 3.5 to 5.5 ns window at tt and ss_hot, and 1.4 ns holds three
# periods down to 2.1 GHz, below every band that the search tries in range
RING_STOP = 4.2e-9
RING_SETTLED = 2.8e-9
DCC_MID = 16
MAX_STEPS = ("4p", "2p", "1p")
first_step = 0


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff (signoff sim signoff/rxpll.toml pump)") from None


def read_cells(path):
    """Subcircuits of the netlist by name: (ports, body lines)."""
    cells, name = {}, None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            cells[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            if fields[0].startswith("+"):
                raise BenchError(f"continuation line in {name}, which this bench does not join")
            cells[name][1].append(line)
    return cells


def fins(fields):
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == "nfin":
            return int(value)
    raise BenchError(f"{fields[0]} has no nfin")


def sample_cell(cells, cell, seed):
    """A copy of the cell named for the seed, every FinFET with its own threshold offset; seed 0 gives none."""
    ports, body = cells[cell]
    lines = [f".subckt {cell}_s{seed} {' '.join(ports)}"]
    for line in body:
        fields = line.split()
        if fields[0][0].lower() == "n" and seed:
            offset = figures.threshold_offset(seed, cell, fields[0], fins(fields))
            line = f"{line} delvtrand={offset:.6e}"
        lines.append(line)
    return lines + [".ends"]


def place(cells, cell, name, nets, seed):
    """An instance line with its nodes given by port name; a port left out of nets gets a net of its own."""
    ports = cells[cell][0]
    unknown = set(nets) - set(ports)
    if unknown:
        raise BenchError(f"{cell} has no port {sorted(unknown)[0]}")
    nodes = [nets.get(port, f"{name}_{port}") for port in ports]
    return f"{name} {' '.join(nodes)} {cell}_s{seed}"


def mismatch_deck(env, cells, seeds):
    """Every sample's bias and pump three times over with the same draws: idle, steering UP into the meter, steering DN.

    The idle copy closes the clamp loop, and its amplifier output drives the balance gates of the other
    two, which draw no current, so each meter reads its current at exactly the balance that the clamp sets.
    """
    lines = [f"* pump mismatch at {env['corner']}", f'.include "{ROOT / "spice" / "params.spice"}"',
             f'.include "{env["header"]}"', "vdd vdd 0 {vdd}", f"vvctrl vctrl 0 {SWEEP[0]}"]
    steer = {"idle": ("0", "vdd", "0", "vdd"), "up": ("vdd", "0", "0", "vdd"), "dn": ("0", "vdd", "vdd", "0")}
    for seed in seeds:
        for cell in PUMP_CELLS:
            lines += sample_cell(cells, cell, seed)
        tag = f"s{seed}"
        for state, (up, upb, dn, dnb) in steer.items():
            bias = {"en": "vdd", "vdd": "vdd", "vss": "0"}
            lines.append(place(cells, "bias", f"xbias_{tag}_{state}", bias, seed))
            output = "vctrl" if state == "idle" else f"vctrl_{tag}_{state}"
            pump = {"up": up, "upb": upb, "dn": dn, "dnb": dnb, "en": "vdd", "vctrl": output,
                    "balance": f"balance_{tag}", "isnk_cp": f"xbias_{tag}_{state}_isnk_cp",
                    "isrc_cp": f"xbias_{tag}_{state}_isrc_cp", "vdd": "vdd", "vss": "0"}
            if state == "idle":
                pump |= {"dummy": f"dummy_{tag}", "vctrl_avg": f"average_{tag}"}
            else:
                lines.append(f"vmeter_{tag}_{state} vctrl {output} 0")
            lines.append(place(cells, "pump", f"xpump_{tag}_{state}", pump, seed))
        amplifier = {"inp": f"dummy_{tag}", "inn": f"average_{tag}", "out": f"balance_{tag}", "en": "vdd",
                     "isnk_amp": f"xbias_{tag}_idle_isnk_amp", "isrc_amp": f"xbias_{tag}_idle_isrc_amp",
                     "vdd": "vdd", "vss": "0"}
        lines.append(place(cells, "pump_amp", f"xamp_{tag}", amplifier, seed))
    saved = " ".join(f"i(vmeter_s{seed}_up) i(vmeter_s{seed}_dn) v(balance_s{seed}) v(dummy_s{seed})" for seed in seeds)
    # KLU solves this flat deck of every sample 6 times as fast as the default solver (4.8 against 28.8 s at tt,
    # 10.1 against 61.9 s at ff_cold, every written value within 1e-7 of the other's)
    lines += [".option klu rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vvctrl {SWEEP[0]} {SWEEP[1] + SWEEP[2] / 2:.4f} {SWEEP[2]}",
              f"wrdata mismatch.txt v(vctrl) {saved}", "echo mismatch_end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with (folder / f"{name}.log").open("w") as out:
        code = cores.ngspice(f"{name}.sp", folder, out)
    failed = log_failures((folder / f"{name}.log").read_text(errors="replace"), name, code)
    if failed:
        raise BenchError(f"ngspice failed in {name}: {failed[:2]}; see {folder / name}.log")


def log_failures(log, name, code):
    """Lines of an ngspice log that void its run; an aborted run can still exit 0 and echo its end marker."""
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if not failed and (code or f"{name}_end_reached" not in log):
        failed = [f"exit code {code}, end not reached"]
    return failed


def spur_deck(env, cells, seed, shift, cycles, name):
    """Detector, pump, clamp and filter of one sample in lock at LOCK_VCTRL, fb late by shift.

    The reference enters through 50 ohm with 20 ps edges into a 100 fF pad, and fb through a 4-fin inverter
    that stands in for the divider's output stage. Both edges come EDGE into each cycle.
    """
    stop = cycles * PERIOD
    lines = [f"* pump ripple at {env['corner']}", f'.include "{ROOT / "spice" / "params.spice"}"',
             f'.include "{env["header"]}"', "vdd vdd 0 {vdd}"]
    for cell in SPUR_CELLS:
        lines += sample_cell(cells, cell, seed)
    lines += [f"vref ref_source 0 pulse(0 {{vdd}} {EDGE - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})",
              "rref ref_source ref {50*rscale}", "cpad ref 0 {100f*cscale}",
              f"vfb fb_source 0 pulse({{vdd}} 0 {EDGE - 10e-12 + shift:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})",
              "nfb_p fb fb_source vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n", "nfb_n fb fb_source 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=68n pdej=68n",
              "cfb fb 0 {cwire*cscale}"]
    lines.append(place(cells, "bias", "xbias", {"en": "vdd", "vdd": "vdd", "vss": "0"}, seed))
    lines.append(place(cells, "pfd", "xpfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                              "dnb": "dnb", "vdd": "vdd", "vss": "0"}, seed))
    lines.append(place(cells, "pump", "xpump", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "vdd",
                                                "vctrl": "pump_out", "dummy": "dummy", "vctrl_avg": "average",
                                                "balance": "balance", "isnk_cp": "xbias_isnk_cp",
                                                "isrc_cp": "xbias_isrc_cp", "vdd": "vdd", "vss": "0"}, seed))
    lines.append(place(cells, "pump_amp", "xamp", {"inp": "dummy", "inn": "average", "out": "balance", "en": "vdd",
                                                   "isnk_amp": "xbias_isnk_amp", "isrc_amp": "xbias_isrc_amp",
                                                   "vdd": "vdd", "vss": "0"}, seed))
    lines += ["vmeter pump_out vctrl 0",
              place(cells, "filter", "xfilter", {"vctrl": "vctrl", "vpreset": "xbias_vpreset", "preset": "0",
                                                 "vdd": "vdd", "vss": "0"}, seed)]
    lines.append(".ic " + " ".join(f"v({node})={LOCK_VCTRL}" for node in ("vctrl", "xfilter.zero", "dummy", "average")))

    # the detector alone has no operating point at ff_cold, so its nodes are held at their idle levels while it is found
    idle = {f"xpfd.{side}{node}": level for side in "ud" for node, level in PFD_IDLE.items()}
    idle |= {f"xpfd.{node}": level for node, level in PFD_RESET_IDLE.items()}
    idle |= {"up": 0, "dn": 0, "upb": 1, "dnb": 1}
    vdd = float(env["vdd"])
    lines.append(".ic " + " ".join(f"v({node})={level * vdd:.4f}" for node, level in idle.items()))
    lines += [".option method=trap rshunt=1e12", ".save v(vctrl) i(vmeter) v(up) v(dn) v(balance) i(vdd)",
              f".tran 1p {stop:.12g} 0 MAX_STEP", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=10", "run", f"wrdata {name}.txt v(vctrl) i(vmeter) v(up) v(dn) v(balance) i(vdd)",
              f"echo {name}_end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(env, cells, band, vctrl, name):
    """The ring at band with its phase generator at mid code, and a divider input copy on the tap, vctrl forced."""
    lines = [f"* ring gain at {env['corner']}", f'.include "{ROOT / "spice" / "params.spice"}"',
             f'.include "{env["header"]}"', f'.include "{ROOT / "spice" / "ring.spice"}"',
             f'.include "{ROOT / "spice" / "phasegen.spice"}"',
             f'.include "{env["netlist"]}"', "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
             "ven en 0 pulse(0 {vdd} 290p 20p 20p 1 2)", f"vctrl vctrl 0 {vctrl:.6f}"]
    bands = [f"band{k}" for k in range(BAND_BITS)]
    lines += [f"v{bit} {bit} 0 {{{(band >> k) & 1}*vdd}}" for k, bit in enumerate(bands)]
    codes = [f"dcc{path}_{k}" for path in range(8) for k in range(5)]
    lines += [f"v{code} {code} 0 {{{(DCC_MID >> int(code[-1])) & 1}*vdd}}" for code in codes]
    lines.append("xbias en vpreset isnk_cp isrc_cp isnk_amp isrc_amp isnk_det isnk_ring enb vdd 0 bias")
    lines.append("xring en vctrl " + " ".join(bands) + " " + " ".join(f"ph{k}" for k in range(8)) + " enb isnk_ring vdd 0 ring")
    lines.append("xphasegen " + " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(codes) + " " +
                 " ".join(f"clk{k}" for k in range(8)) + " tap vdd vddl 0 phasegen")
    lines.append("xtap tap vdd 0 tap_dummy")
    lines += [".option method=trap klu rshunt=1e10", ".save v(ph0)", f".tran 1p {RING_STOP:.6g} 0 MAX_STEP", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run", f"wrdata {name}.txt v(ph0)",
              f"echo {name}_end_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_values(env, folder):
    """R, C1 and C2 fitted to the filter cell's admittance."""
    name = "filter"
    lines = [f"* filter at {env['corner']}", f'.include "{ROOT / "spice" / "params.spice"}"',
             f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', *extract.filter_ac_lines(name)]
    simulate(folder, name, "\n".join(lines) + "\n")
    table = noise.read_columns(folder / f"{name}.txt", ["frequency", "yr", "yi"])
    return extract.fit_filter(table["frequency"], table["yr"] + 1j * table["yi"])


def ladder(folder, name, text):
    """Run a transient at each largest step of MAX_STEPS in turn until one reaches its end.

    A step that stopped once is not tried again in later runs of the bench, because at ff_cold every
    run stops at 4 ps a few hundred picoseconds after its start.
    """
    global first_step
    for index in range(first_step, len(MAX_STEPS)):
        try:
            simulate(folder, name, text.replace("MAX_STEP", MAX_STEPS[index]))
            return
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or index == len(MAX_STEPS) - 1:
                raise
            print(f"{name}: time step too small at a largest step of {MAX_STEPS[index]}", flush=True)
            first_step = index + 1


def ring_frequency(env, folder, cells, band, vctrl, name):
    ladder(folder, name, ring_deck(env, cells, band, vctrl, name))
    data = figures.read_columns(folder / f"{name}.txt", ["time", "v(ph0)"])
    if data["time"][-1] < RING_STOP * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {data['time'][-1]:.4g} s")
    hertz = figures.frequency(data["time"], data["v(ph0)"], RING_SETTLED)
    print(f"ring at band {band}, {vctrl:.4f} V: {hertz / 1e9:.4f} GHz", flush=True)
    return hertz


def preset_voltage(env):
    return PRESET * float(env["vdd"]) / NOMINAL_SUPPLY


def search_band(env, folder, cells):
    """The band that the controller's search picks for TARGET_HZ, from ring runs at the preset voltage, and its
    frequency there."""
    band, measured = figures.controller_band(
        lambda trial: ring_frequency(env, folder, cells, trial, preset_voltage(env), f"band{trial:03d}"), TARGET_HZ,
        BAND_BITS)
    return band, measured[band]


def ring_gain(env, folder, cells, band, at_preset):
    """Fractional gain (1/f) df/dv of the ring at band from its frequency at the preset and one short run GAIN_SPAN
    above it, and the gain at TARGET_HZ."""
    volts = (preset_voltage(env), preset_voltage(env) + GAIN_SPAN)
    hertz = (at_preset, ring_frequency(env, folder, cells, band, volts[1], "ring1"))
    fraction = figures.fractional_gain(volts, hertz)
    return fraction, fraction * TARGET_HZ


def spur(env, folder, cells, seed, current, gain):
    """Net charge a cycle with aligned edges, then the ripple with fb shifted so that the net charge is nil.

    Charge counts into the filter. Each window holds WINDOW_CYCLES whole cycles, ends one cycle before the
    run does, and starts half way to the edges of a cycle.
    """
    def run(name, shift, cycles):
        ladder(folder, name, spur_deck(env, cells, seed, shift, cycles, name))
        return figures.read_columns(folder / f"{name}.txt", ["time", "i(vmeter)", "v(vctrl)", "v(up)", "v(dn)", "i(vdd)"])

    data = run("aligned", 0.0, ALIGN_CYCLES)
    first = ALIGN_CYCLES - WINDOW_CYCLES - 1
    charge = figures.charge_per_cycle(data["time"], data["i(vmeter)"], PERIOD, first, WINDOW_CYCLES, EDGE / 2)
    shift = -charge / current
    print(f"net charge with aligned edges: {charge * 1e15:.4f} fC a cycle, fb moved by {shift * 1e12:.3f} ps", flush=True)

    data = run("locked", shift, RIPPLE_CYCLES)
    first = RIPPLE_CYCLES - WINDOW_CYCLES - 1
    residual = figures.charge_per_cycle(data["time"], data["i(vmeter)"], PERIOD, first, WINDOW_CYCLES, EDGE / 2)
    ripple = figures.fundamental(data["time"], data["v(vctrl)"], PERIOD, first * PERIOD + EDGE / 2, WINDOW_CYCLES)
    print(f"net charge in lock: {residual * 1e15:.4f} fC a cycle, ripple at the reference {ripple * 1e6:.3f} uV", flush=True)

    vdd = float(env["vdd"])
    start, stop = first * PERIOD + EDGE / 2, (first + WINDOW_CYCLES) * PERIOD + EDGE / 2
    pulses = [figures.pulse_width(data["time"], data[signal], vdd / 2, start, stop) for signal in ("v(up)", "v(dn)")]
    power = -vdd * figures.charge_per_cycle(data["time"], data["i(vdd)"], PERIOD, first, WINDOW_CYCLES, EDGE / 2) / PERIOD
    print(f"up and dn pulses in lock: {pulses[0] * 1e12:.1f} and {pulses[1] * 1e12:.1f} ps", flush=True)
    return figures.spur_dbc(ripple, gain, REFERENCE), min(pulses), power


def mismatch(env, folder, cells):
    seeds = range(SAMPLES + 1)
    simulate(folder, "mismatch", mismatch_deck(env, cells, seeds))
    names = ["v(vctrl)"] + [f"{kind}(vmeter_s{seed}_{state})" for seed in seeds for kind, state in (("i", "up"), ("i", "dn"))]
    names += [f"v({node}_s{seed})" for seed in seeds for node in ("balance", "dummy")]
    data = figures.read_columns(folder / "mismatch.txt", names)
    vctrl = data["v(vctrl)"]
    expected = np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2])
    if vctrl.size != expected.size or np.abs(vctrl - expected).max() > 1e-6:
        raise BenchError(f"the sweep gave {vctrl.size} points, not {expected.size} from {SWEEP[0]} to {SWEEP[1]} V")
    table = {}
    for seed in seeds:
        up, down = -data[f"i(vmeter_s{seed}_up)"], data[f"i(vmeter_s{seed}_dn)"]
        table[seed] = figures.mismatch_pct(up, down)
        print(f"sample {seed:2d}: " + " ".join(f"{value:6.2f}" for value in table[seed]) +
              f"  balance {data[f'v(balance_s{seed})'].min():.3f} to {data[f'v(balance_s{seed})'].max():.3f} V"
              f"  offset {1e3 * np.abs(data[f'v(dummy_s{seed})'] - vctrl).max():.2f} mV", flush=True)
    nominal = table.pop(0)
    print(f"vctrl: " + " ".join(f"{value:6.3f}" for value in vctrl))
    print(f"up_ua: " + " ".join(f"{-1e6 * value:6.2f}" for value in data["i(vmeter_s0_up)"]))
    print(f"dn_ua: " + " ".join(f"{1e6 * value:6.2f}" for value in data["i(vmeter_s0_dn)"]))
    value, index = figures.worst(np.array(list(table.values())))
    sample, point = list(table)[index // vctrl.size], index % vctrl.size
    print(f"worst: sample {sample} at {vctrl[point]:.3f} V")
    middle = int(np.argmin(np.abs(vctrl - LOCK_VCTRL)))
    current = (-data["i(vmeter_s0_up)"][middle] + data["i(vmeter_s0_dn)"][middle]) / 2
    return value, figures.worst(nominal)[0], sample, current


def main():
    env = environment()
    folder = Path(env["dir"])
    cells = read_cells(env["netlist"])
    missing = [cell for cell in {*SPUR_CELLS, *RING_CELLS} if cell not in cells]
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(sorted(missing))}")
    worst_pct, nominal_pct, worst_sample, current = mismatch(env, folder, cells)
    print(f"icp_ua = {current * 1e6:.2f}")
    band, at_preset = search_band(env, folder, cells)
    print(f"gain_band = {band}")
    fraction, gain = ring_gain(env, folder, cells, band, at_preset)
    print(f"gain_fraction = {fraction:.4f}")

    # the loop's margin from this bench's own pump, ring and filter figures, a short check beside the model bench
    r, c1, c2 = filter_values(env, folder)
    margin, bandwidth = figures.loop_margin(current, fraction, r, c1, c2, REFERENCE)
    print(f"filter: R {r:.1f} ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF", flush=True)
    print(f"loop_pm_deg = {margin:.3f}")
    print(f"loop_bw_mhz = {bandwidth / 1e6:.4f}")
    spur_value, reset, power = spur(env, folder, cells, worst_sample, current, gain)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"mismatch_nominal_pct = {nominal_pct:.3f}")
    print(f"mismatch_pct = {abs(worst_pct):.3f}")
    print(f"spur_dbc = {spur_value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
