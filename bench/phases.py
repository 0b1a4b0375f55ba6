#!/usr/bin/env python3
"""Phase spacing and duty cycle of the ring, phase generator, duty corrector and detector with mismatch, run by
signoff as the command bench 'phases'."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import cores, measure, mismatch, waves  # noqa: E402

TARGETS_HZ = (3.5e9, 4.5e9)
SEEDS = tuple(range(1, 9))
WORKERS = 2
BAND_BITS = 7
CODE_BITS = 5
CODES = 1 << CODE_BITS
MID_CODE = CODES // 2

EN_RISE = 100e-12
SETTLED = 2.0e-9
SEARCH_STOP = 3.5e-9
SEARCH_ENDS = (0, 80)
SEARCH_TRIES = 12
# a sample started from the state of the no-mismatch run at its band is within 0.05 ps and 0.05% duty of
# its own settled run after 0.8 ns
RESUMED = 0.8e-9
# a code changes this share of a period after its path's rising edge. The next falling edge, which the code
# moves, must come before the following change, so duty up to CODE_LEAD - 0.05 is read: 0.7 stopped the
# stepped run at ss_hot and 4.5 GHz once code 31 gave 60.9% and the ring's period had drifted 0.4 ps a cycle
# from the mid-code run's
CODE_LEAD = 0.8
# the duty step of one code at tt, used only to guess which codes the trim will read
CODE_GUESS = 0.003
CODE_WINDOW = 3
CODE_PASSES = 3
CONFIRM_CYCLES = 4
TRIM_SETTLE = 1
CODE_EDGE = 20e-12
# the stepped run's code drive in ohms. The corrector's top bit carries 960 fF of decoupling, and 100 ohms
# left a held code 16 reading 1.3% low at ss_hot, so 15 ohms keep its time constant near 20 ps
STEPPED_DRIVE = "15"
# at ss_hot a code read in the first period after a change of one of the two top bits, or of this many bits
# or more, read 0.7 to 3% low (16 after 15, 31 after 16). Such a code is held for a second period and read
# there, which came within 0.2% of fixed-code runs at seed 1 and 4.5 GHz.
HOLD_BITS = 3
# the code swing run: every code bit rises at the first time and falls at the second through the 1 kohm drive of
# the fixed-code runs, which settles the top bit's 960 fF in about 1 ns. Each coupling peak comes within about
# 0.2 ns of its change, while the code edge is steepest
CODE_SWING = (0.2e-9, 1.4e-9)
CODE_SWING_STOP = 2.6e-9
# a settled run at ff_cold wobbles by 0.1% in duty over about eight periods, so a window's first and last
# period may differ by up to 0.3%
SETTLE_LIMIT = 0.003
# largest step as a fraction of the fastest 10 to 90% clock edge of the corner, and its upper limit. The stepped
# runs take it too: at 0.8 of the edge and 4 ps, one period's duty at tt wandered by up to 0.2% with a beat of
# five periods between the time steps and the clock, and a sample read falling steps of up to -0.07% where
# fixed-code runs step 0.33% a code. At 2 ps a held code reads within 0.05% from period to period, for 1.7
# times the stepped run's CPU
FIXED_STEP = (0.4, 2e-12)
MAX_STEPS = ("2p", "1p")
TABLE_STEPS = ("4p", "2p", "1p")
# at ff_cold the search runs stopped with too small a time step at their first largest step, so they start at
# the second step there
SECOND_STEP_CORNERS = ("ff_cold",)
TRIP_SPAN = 0.04
TRIP_RAMP = 100e-9
TRIP_CHOP = 420e-9
TRIP_RAMPS = ((200e-9, True), (310e-9, False), (440e-9, True), (550e-9, False))
TRIP_STOP = 660e-9
# at ss and -40 C the comparator's output chain switches in 4 to 20 ps (hi_load 4 ps, duty_hi 9 ps) when the
# slow input crosses, and a 50 ps step stopped there at 615 ns with too small a time step, so a 10 ps step is
# tried last. At seed 1 it gives the same trip levels as a 20 ps step to 0.0001% duty.
TRIP_STEPS = ("200p", "50p", "10p")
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
# device groups of the spacing attribution, by device path; the last takes what the others leave
GROUPS = (
    ("corrector chain", r"xpg\.xdcc\d\.n(a[123][pn]|d[12][pn]|dcap2?|acap)$"),
    ("corrector input", r"xpg\.xdcc\d\.nin[pn]$"),
    ("corrector y path", r"xpg\.xdcc\d\.n(y\d[pn]|var\d|ycapn?)$"),
    ("aoi", r"xpg\.xdcc\d\.naoi"),
    ("phase buffer", r"xpg\.xbuf\d\."),
    ("ring", r"xring\."),
    ("lanes, tap copies, bias", None),
)
HELD = re.compile(r"(vdd|vddl|en|vctrl|band\d+|dcc\d+_\d+_source|sel\d|chop)$")
# blocks whose nodes the node figures watch, with the ports that the block does not drive
WATCHED = {"dcc": ("ph", "code0", "code1", "code2", "code3", "code4", "vdd", "vss"), "phbuf": ("in", "vdd", "vss")}
TERMINALS = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 2, "g": 2}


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


def seed_list(text):
    """Seeds from a list such as "203,207", or the bench's own for an empty one."""
    if not text.strip():
        return SEEDS
    try:
        seeds = tuple(int(item) for item in text.split(","))
    except ValueError:
        raise BenchError(f"seeds {text!r} are not whole numbers with commas between them") from None
    if len(set(seeds)) != len(seeds) or min(seeds) < 0:
        raise BenchError(f"seeds {text!r} repeat a seed or hold a negative one")
    return seeds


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
        "Nhi_p hi_load duty_hi vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
        "Nhi_n hi_load duty_hi 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=68n pdej=68n",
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


def block_nodes(subckts, top_lines, watched=WATCHED):
    """Top-level names of the nodes inside every instance of the watched blocks, with the ports that they drive."""

    def resolve(node, prefix, mapping):
        node = node.lower()
        return mapping.get(node, prefix + node if prefix and node != "0" else node)

    def walk(lines, prefix, mapping, inside):
        found = set()
        for line in lines:
            fields = line.split()
            name = fields[0].lower()
            if name[0] == "x":
                child = fields[-1].lower()
                if child not in subckts:
                    raise ValueError(f"{prefix}{name} uses {child}, which is not defined")
                ports, body = subckts[child]
                nodes = [resolve(node, prefix, mapping) for node in fields[1:-1]]
                if len(nodes) != len(ports):
                    raise ValueError(f"{prefix}{name} gives {len(nodes)} nodes to {child}, which has {len(ports)} ports")
                mapping_inner = dict(zip((port.lower() for port in ports), nodes))
                inner = walk(body, f"{prefix}{name}.", mapping_inner, inside or child in watched)
                if child in watched:
                    missing = [port for port in watched[child] if port not in mapping_inner]
                    if missing:
                        raise ValueError(f"{child} has no port {missing[0]}")
                    inner -= {mapping_inner[port] for port in watched[child]}
                found |= inner
            elif inside:
                if name[0] not in TERMINALS:
                    raise ValueError(f"{prefix}{name}: no terminal count for this kind of element")
                found |= {resolve(node, prefix, mapping) for node in fields[1:1 + TERMINALS[name[0]]]}
        return found

    nodes = sorted(walk(top_lines, "", {}, False))
    if not nodes:
        raise ValueError(f"no instance of {', '.join(watched)} in the circuit")
    return nodes


def level_lines(nodes):
    """Control lines that echo the lowest and highest level of each node over the whole run."""
    lines = []
    for node in nodes:
        lines += [f"let node_low = vecmin(v({node}))", f"let node_high = vecmax(v({node}))",
                  f'echo "node_level {node} $&node_low $&node_high"']
    return lines


def read_levels(text, nodes):
    """{node: (lowest, highest)} from the node_level lines of an ngspice log. Every node must appear exactly once."""
    levels = {}
    for line in text.splitlines():
        if not line.startswith("node_level"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"node level line {line!r} does not hold a node and two values")
        try:
            low, high = float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"node level line {line!r} holds a value that is not a number") from None
        if not (np.isfinite(low) and np.isfinite(high)) or low > high:
            raise BenchError(f"node level line {line!r} holds a value that is not finite, or its low is above its high")
        if fields[1] in levels:
            raise BenchError(f"node {fields[1]} has two level lines")
        levels[fields[1]] = (low, high)
    missing = sorted(set(nodes) - set(levels))
    unknown = sorted(set(levels) - set(nodes))
    if missing or unknown:
        raise BenchError(f"node levels lack {missing[:3]} ({len(missing)} in all) and hold {unknown[:3]} that were not asked for")
    return levels


def node_extremes(runs, vdd):
    """The lowest level of any node in any run and vdd less the highest, each with its run and node:
    (low, (run, node), headroom, (run, node))."""
    if not runs or not all(runs.values()):
        raise BenchError("no node levels to judge")
    lows = [(low, run, node) for run, levels in runs.items() for node, (low, _) in levels.items()]
    highs = [(high, run, node) for run, levels in runs.items() for node, (_, high) in levels.items()]
    low, *low_at = min(lows)
    high, *high_at = max(highs)
    return low, tuple(low_at), vdd - high, tuple(high_at)


class Deck:
    def __init__(self, env, subckts, chosen=None):
        self.env = env
        self.subckts = subckts
        self.vdd = float(env["vdd"])
        self.chosen = chosen
        self.nodes = block_nodes(subckts, circuit_lines())
        self.levels = {}

    def collect(self, folder, run):
        self.levels[run] = read_levels((folder / f"{run}.log").read_text(errors="replace"), self.nodes)

    def head(self, title, instances, seed, supply="{vdd}"):
        copies, top, _ = mismatch.instantiate(self.subckts, instances, seed, self.chosen)
        sample = "no mismatch" if seed is None else f"seed {seed}"
        return [f"* rxpll phases {title} at {self.env['corner']}, {sample}", f'.include "{ROOT / "spice/params.spice"}"',
                f'.include "{self.env["header"]}"', copies, *common_lines(supply), *top]

    def ring(self, title, band, vctrl, seed, codes, stop, saved, drive="1k", select=None, state=None, snapshot=False,
             levels=True):
        """Ring and phase generator with the code of each path given as a list of (time, code) steps through a
        source of drive ohms. The run starts from en, or with state from the node voltages of an earlier run,
        its code nodes at their first codes. snapshot writes every node at the end. With select as (path, chop)
        the whole detector reads that path. With levels the log holds the lowest and highest level of every
        watched node."""
        lines = self.head(title, circuit_lines(detector=select is not None), seed)
        if select is not None:
            path, chop = select
            lines += [f"vsel{bit} sel{bit} 0 {{{(path >> bit) & 1}*vdd}}" for bit in range(3)]
            lines += [f"vchop chop 0 {{{chop}*vdd}}"]
        if state is None:
            # the averaging RCs start at half the supply, where they sit in operation; from the stopped ring's
            # levels at 0 and vdd they pull the clocks of paths 4 to 7 against those of 0 to 3 by 0.7 ps at ss_hot
            averages = [f"xdet.avg{index}" for index in range(8)] if select else [f"avg{path}" for path in range(8)]
            if select:
                averages.append("xdet.xcomp.ref")
            lines += ic_lines({name: self.vdd / 2 for name in averages})
            lines.append(f"ven en 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 20e-12:.4g} {{vdd}})")
        else:
            first = {f"dcc{path}_{bit}": ((steps[0][1] >> bit) & 1) * self.vdd
                     for path, steps in enumerate(codes) for bit in range(CODE_BITS)}
            lines += ic_lines({**state, **first})
            lines.append("ven en 0 {vdd}")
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

        # the whole run is kept, so that the node levels take in the start from en or from state
        watched = [f"v({node})" for node in self.nodes] if levels else []
        control = [".option method=trap klu", *([] if snapshot else [f".save {' '.join(saved + watched)}"]),
                   f".tran 1p {stop:.12g} 0 MAX_STEP", ".control", "set wr_singlescale",
                   "set wr_vecnames", "option numdgt=10", "run", f"wrdata RUN.txt {' '.join(saved)}",
                   *(level_lines(self.nodes) if levels else [])]
        if snapshot:
            control += ["set filetype=binary", "write RUN.raw"]
        return "\n".join(lines + control + ["echo RUN_end_reached", ".endc", ".end"]) + "\n"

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
        lines += [".option method=trap klu chgtol=1e-17 reltol=1e-4", ".save v(xdet.avg0) v(duty_hi)",
                  f".tran 10p {TRIP_STOP:.6g} 0 MAX_STEP uic", ".control",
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
            code = cores.ngspice(deck.name, folder, out)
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


def step_sizes(edge, rule):
    """Largest steps for a run, the first from the fastest clock edge and then halved for the retries."""
    fraction, limit = rule
    step = np.floor(min(limit, fraction * edge) * 1e13) / 1e13
    if step < 0.2e-12:
        raise BenchError(f"a clock edge of {edge * 1e12:.2f} ps asks for a largest step below 0.2 ps")
    return tuple(f"{step * 1e12 / (1 << halving):.4g}p" for halving in range(3))


def ladder(steps, corner):
    """The largest steps that a search or stepped run tries in turn at corner."""
    if corner not in SECOND_STEP_CORNERS:
        return tuple(steps)
    if len(steps) < 2:
        raise BenchError(f"{corner} starts at the second largest step, and {tuple(steps)} has none")
    return tuple(steps[1:])


def ic_lines(values):
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return [(".ic " if index == 0 else "+ ") + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def read_snapshot(path):
    """Node voltages at the last point of an ngspice binary raw file, and its time. Nodes inside the devices and
    nodes that sources hold are left out, since .ic cannot set them."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    head, mark, body = path.read_bytes().partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    fields = {key.strip(): value.strip() for key, _, value in (line.partition(":") for line in lines if not line.startswith("\t"))}
    if not mark or fields.get("Flags") != "real" or "Variables" not in fields:
        raise BenchError(f"{path}: not a real binary raw file")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:]]
    data = np.frombuffer(body, dtype="<f8")
    if len(names) != count or names[0] != "time" or points < 1 or data.size != count * points:
        raise BenchError(f"{path}: {len(names)} names and {data.size} values for {count} variables and {points} points")
    last = data.reshape(points, count)[-1]
    if not np.all(np.isfinite(last)):
        raise BenchError(f"{path}: a value at the last point is not finite")
    state = {}
    for name, value in zip(names[1:], last[1:]):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node and "#" not in node and not HELD.match(node):
            state[node] = float(value)
    if not state:
        raise BenchError(f"{path}: no node voltages")
    return state, float(last[0])


def take_snapshot(folder, run):
    raw = folder / f"{run}.raw"
    state = read_snapshot(raw)
    raw.unlink()
    return state


class Setup:
    def __init__(self, target, band, vctrl, frequency, state, edge):
        self.tag = f"{target / 1e9:.1f}ghz"
        self.band, self.vctrl, self.frequency, self.state, self.edge = band, vctrl, frequency, state, edge
        self.period = 1 / frequency
        self.fixed_steps = step_sizes(edge, FIXED_STEP)


def ring_frequency(deck, folder, band, vctrl, name, least=3):
    """Frequency at mid code with no mismatch, the node voltages at the end, and the fastest clock edge, from at
    least this many rising edges in the window."""
    codes = [[(0.0, MID_CODE)]] * 8
    text = deck.ring(f"band {band}", band, vctrl, None, codes, SEARCH_STOP, ["v(clk0)"], snapshot=True)
    run = run_deck(folder, name, text, ladder(TABLE_STEPS, deck.env["corner"]))
    deck.collect(folder, run)
    data = read_run(folder, run, ["clk0"], SEARCH_STOP)
    settled = data["time"] > SETTLED
    time, values = data["time"][settled], data["v(clk0)"][settled]
    edges = measure.crossings(time, values, deck.vdd / 2)
    if len(edges) < least:
        raise BenchError(f"{name}: {len(edges)} edges at band {band}")
    state, _ = take_snapshot(folder, run)
    edge = measure.fastest_edge(time, values, 0.1 * deck.vdd, 0.9 * deck.vdd)
    return measure.frequency(edges), state, edge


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
            # two whole periods of a settled run give a band's frequency, and one is enough for a first guess.
            # The preset frequency moves with the V-to-I, and one revision ran band 80 at 1.85 GHz at ss_hot,
            # which left two edges in the window.
            least = 2 if band in SEARCH_ENDS else 3
            known[band] = ring_frequency(deck, folder, band, preset, f"search_{tag}_band{band}", least)
        return known[band][0]

    list(pool.map(measured, SEARCH_ENDS))
    (first, f_first), (last, f_last) = ((band, known[band][0]) for band in SEARCH_ENDS)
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
                return Setup(target, band, preset, *known[band])
            if not 0 <= band < 1 << BAND_BITS:
                break
        raise BenchError(f"no band found for {target / 1e9:.1f} GHz in {SEARCH_TRIES} tries")

    return list(pool.map(settle, targets))


def spacing_in(data, vdd, start, stop):
    rises = [measure.crossings(data["time"], data[f"v({clock})"], vdd / 2) for clock in CLOCKS]
    first = rises[0][(rises[0] >= start) & (rises[0] < stop)]
    rises = [first] + [edges[edges > first[0]] for edges in rises[1:]]
    return measure.spacing_deviations(rises, float(np.mean(np.diff(first))))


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


def fixed(deck, folder, seed, band, vctrl, period, codes, name, state=None, settle=SETTLED, steps=MAX_STEPS,
          snapshot=False):
    """Duty and level by path, the spacing, and the first rising edge of each path with the period, all with
    fixed codes and read over CONFIRM_CYCLES periods after settle. The run starts from en, or from state. The
    first and last period of the window must give the same duty within SETTLE_LIMIT."""
    stop = settle + CONFIRM_CYCLES * period
    text = deck.ring(name, band, vctrl, seed, [[(0.0, code)] for code in codes], stop, [f"v({clock})" for clock in CLOCKS],
                     state=state, snapshot=snapshot)
    run = run_deck(folder, f"{name}_s{seed}", text, steps)
    deck.collect(folder, run)
    data = read_run(folder, run, CLOCKS, stop)
    time = data["time"]
    duty, level, rises = [], [], []
    for clock in CLOCKS:
        values = data[f"v({clock})"]
        high, mean = measure.window_duty(time, values, deck.vdd / 2, settle, stop)
        duty.append(high)
        level.append(mean)
        edges = measure.crossings(time, values, deck.vdd / 2)
        edges = edges[edges >= settle]
        rises.append(edges)
        if edges.size < 3:
            raise BenchError(f"{run}: {edges.size} rising edges of {clock} in the window, need at least 3")
        ends = [measure.window_duty(time, values, deck.vdd / 2, edges[index], edges[index] + 1.5 * period)[0]
                for index in (0, -2)]
        if abs(ends[1] - ends[0]) > SETTLE_LIMIT:
            raise BenchError(f"{run}: the duty of {clock} moves from {ends[0] * 100:.3f}% to {ends[1] * 100:.3f}% "
                             "in the window, which is not settled")
    deviations = spacing_in(data, deck.vdd, settle, stop)
    return dict(duty=np.array(duty), level=np.array(level), spacing=float(np.abs(deviations).max()),
                deviations=deviations, firsts=[float(edges[0]) for edges in rises],
                period=1 / measure.frequency(rises[0]), end=stop, state=take_snapshot(folder, run)[0] if snapshot else None)


def stepped(deck, folder, seed, setup, mid, paths, name):
    """The given codes of each path in turn, one period each or two after a large change (see held), from the
    state at the end of the mid-code run: {code: (duty, level)} by path.

    A path's code changes CODE_LEAD of a period after its rising edge, once its falling edge has passed, and the
    next period is read. Its falling edge comes before the following change, so the next code does not reach
    the edge that is read; the run checks both. The edge times carry on from the mid-code run.
    """
    period = mid["period"]
    firsts = [first + np.ceil((mid["end"] - first) / period) * period - mid["end"] for first in mid["firsts"]]
    # the codes load the ring, so odd paths step down while even paths step up, which holds the load near its
    # mean. The stiff code drive reads about 0.3% (one code) above fixed-code runs, whose drive is 1 kohm.
    paths = [held(sorted(codes, reverse=bool(path % 2))) for path, codes in enumerate(paths)]
    count = max(len(codes) for codes in paths)
    # a path with fewer codes repeats its last one
    paths = [codes + [codes[-1]] * (count - len(codes)) for codes in paths]
    changes = [[first + (CODE_LEAD + index) * period for index in range(count)] for first in firsts]
    stop = max(times[-1] for times in changes) + 1.6 * period
    steps = [[(0.0, MID_CODE)] + list(zip(times, codes)) for times, codes in zip(changes, paths)]
    # a stiff code drive settles every code well before the falling edge that it moves. It is a reading device,
    # 67 times stiffer than the controller's drive, and the y2 node of the corrector overshoots the supply by up
    # to 0.14 V on its code edges, so the node levels come from the code swing run instead (see code_swing)
    text = deck.ring(f"stepped codes, {setup.tag}", setup.band, setup.vctrl, seed, steps, stop,
                     [f"v({clock})" for clock in CLOCKS], drive=STEPPED_DRIVE, state=mid["state"], levels=False)
    run = run_deck(folder, name, text, setup.fixed_steps)
    data = read_run(folder, run, CLOCKS, stop)
    time = data["time"]
    tables = []
    for path, clock in enumerate(CLOCKS):
        values = data[f"v({clock})"]
        falls = measure.crossings(time, values, deck.vdd / 2, rising=False)
        table = {}
        # a held code is read again in its second period, which replaces the first
        for code, start in zip(paths[path], changes[path]):
            duty, level = measure.window_duty(time, values, deck.vdd / 2, start, start + 1.5 * period)
            fall = falls[(falls > start) & (falls < start + 1.5 * period)]
            if fall.size != 1 or not start + 0.5 * period < fall[0] < start + 0.95 * period:
                raise BenchError(f"{name}: the falling edge of {clock} at code {code} is not between its code "
                                 "change and the next")
            table[code] = (duty, level)
        tables.append(table)
    return tables


def held(codes, first=MID_CODE):
    """The codes with each one that follows a large change repeated, so that it is read in its second period."""
    if not codes or any(not 0 <= code < CODES for code in [first, *codes]):
        raise ValueError(f"codes {[first, *codes]} are not codes of {CODE_BITS} bits")
    out = []
    for before, after in zip([first] + codes[:-1], codes):
        flipped = before ^ after
        large = flipped >> (CODE_BITS - 2) or bin(flipped).count("1") >= HOLD_BITS
        out += [after] * (2 if large else 1)
    return out


def code_swing(deck, folder, setup):
    """The node levels while every code bit of every path rises at once and then falls at once through the
    controller's drive, from the no-mismatch state at the setup's band: the largest code change of the trim."""
    codes = [[(0.0, 0), (CODE_SWING[0], CODES - 1), (CODE_SWING[1], 0)]] * 8
    text = deck.ring(f"code swing, {setup.tag}", setup.band, setup.vctrl, None, codes, CODE_SWING_STOP, ["v(clk0)"],
                     state=setup.state)
    run = run_deck(folder, f"swing_{setup.tag}", text, setup.fixed_steps)
    deck.collect(folder, run)
    return run


def trim_codes(deck, folder, seed, setup, mid, trips):
    """Steps the codes that the trim rule reads around the crossing guessed from the mid-code level, and the end
    and mid codes, and replays the rule. A code that the rule reads outside them is stepped in a further run."""
    tables = [{} for _ in range(8)]
    wanted = []
    for path in range(8):
        guesses = [MID_CODE + (trip - mid["level"][path]) / (CODE_GUESS * deck.vdd) for trip in trips]
        answers = range(max(0, int(np.floor(min(guesses))) - CODE_WINDOW), min(CODES - 1, int(np.ceil(max(guesses))) + CODE_WINDOW) + 1)
        wanted.append(measure.sar_reads(answers, CODE_BITS) | {0, MID_CODE, CODES - 1})
    for attempt in range(CODE_PASSES):
        paths = [sorted(codes - set(table)) or [MID_CODE] for codes, table in zip(wanted, tables)]
        name = f"stepped_{setup.tag}_s{seed}" + (f"_pass{attempt}" if attempt else "")
        for table, found in zip(tables, stepped(deck, folder, seed, setup, mid, paths, name)):
            table.update(found)
        codes = [measure.partial_trim({code: level for code, (_, level) in table.items()}, *trips, CODE_BITS)
                 for table in tables]
        if not any(code[3] for code in codes):
            return tables, [code[:3] for code in codes]
        wanted = [set(table) | set(code[3]) for table, code in zip(tables, codes)]
        print(f"seed {seed} {setup.tag}: the trim reads codes outside the table, "
              + ", ".join(f"path {path} {code[3]}" for path, code in enumerate(codes) if code[3]), flush=True)
    raise BenchError(f"seed {seed} {setup.tag}: the trim still reads codes outside the table after {CODE_PASSES} runs")


def sample(deck, folder, seed, setups):
    trips = trip_levels(deck, folder, seed)
    results = []
    for setup in setups:
        mid = fixed(deck, folder, seed, setup.band, setup.vctrl, setup.period, [MID_CODE] * 8, f"mid_{setup.tag}",
                    state=setup.state, settle=RESUMED, steps=setup.fixed_steps, snapshot=True)
        tables, codes = trim_codes(deck, folder, seed, setup, mid, trips)
        trimmed = fixed(deck, folder, seed, setup.band, setup.vctrl, mid["period"], [code[2] for code in codes],
                        f"trimmed_{setup.tag}", state=mid["state"], settle=TRIM_SETTLE * mid["period"],
                        steps=setup.fixed_steps)
        results.append(dict(seed=seed, tag=setup.tag, trips=trips, tables=tables, codes=codes, duty_raw=mid["duty"],
                            spacing_raw=mid["spacing"], deviations_raw=mid["deviations"], spacing_trimmed=trimmed["spacing"],
                            duty_trimmed=trimmed["duty"]))
    return results


def closed_decision(deck, folder, seed, setup, chop, code):
    """duty_hi from the transistor detector with the closed-trim path at code, the other paths at mid code."""
    stop = SETTLED + CLOSED_WAIT
    codes = [[(0.0, code if path == CLOSED_PATH else MID_CODE)] for path in range(8)]
    text = deck.ring(f"closed trim, chop {chop}, code {code}", setup.band, setup.vctrl, seed, codes, stop, ["v(duty_hi)"],
                     select=(CLOSED_PATH, chop))
    run = run_deck(folder, f"closed_chop{chop}_code{code:02d}", text, TABLE_STEPS)
    deck.collect(folder, run)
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
        (setup,) = find_bands(deck, folder, pool, (CLOSED_TARGET_HZ,))
        print(f"band {setup.band} at {setup.vctrl:.4f} V runs at {setup.frequency / 1e9:.4f} GHz", flush=True)
        low, high = pool.map(lambda chop: measure.sar_code(
            lambda code: closed_decision(deck, folder, seed, setup, chop, code), CODE_BITS), (0, 1))
    kept = measure.kept_code(low, high, CODE_BITS)

    (result,) = sample(deck, folder, seed, [setup])
    replay = result["codes"][CLOSED_PATH]
    codes = [kept if path == CLOSED_PATH else MID_CODE for path in range(8)]
    duty = fixed(deck, folder, seed, setup.band, setup.vctrl, setup.period, codes, "closed_kept", state=setup.state,
                 settle=RESUMED, steps=setup.fixed_steps)["duty"]
    print(f"closed trim of path {CLOSED_PATH}, seed {seed}: codes {low}/{high}/{kept} (chop low/high/kept), "
          f"replay {replay[0]}/{replay[1]}/{replay[2]}, duty {duty[CLOSED_PATH] * 100:.3f}% at the kept code")
    print(f"closed_code = {kept}")
    print(f"replay_code = {replay[2]}")
    print(f"closed_duty_pct = {duty[CLOSED_PATH] * 100:.4f}")


def least_step(tables):
    """The least duty step between neighbouring codes that a table holds both of, over tables given by name:
    (step, name, lower code)."""
    steps = [(table[code + 1][0] - table[code][0], name, code)
             for name, table in tables.items() for code in sorted(table) if code + 1 in table]
    if not steps:
        raise BenchError("no table holds two neighbouring codes")
    return min(steps)


def report(results, vdd):
    for result in results:
        low, high = result["trips"]
        print(f"seed {result['seed']} {result['tag']}: spacing {result['spacing_raw'] * 1e12:.3f} ps at mid code, "
              f"{result['spacing_trimmed'] * 1e12:.3f} ps trimmed; trip offsets {(low / vdd - 0.5) * 100:+.3f}% "
              f"{(high / vdd - 0.5) * 100:+.3f}% duty")
        print("  duty at mid code: " + " ".join(f"{value * 100:.2f}" for value in result["duty_raw"]))
        print("  codes low/high/mean: " + " ".join(f"{a}/{b}/{c}" for a, b, c in result["codes"]))
        print("  trimmed duty: " + " ".join(f"{value * 100:.2f}" for value in result["duty_trimmed"]))
        for path, table in enumerate(result["tables"]):
            print(f"  path {path} duty by code: " + " ".join(f"{code}:{table[code][0] * 100:.2f}" for code in sorted(table)))
    tables = [table for result in results for table in result["tables"]]
    ends = np.array([[table[0][0], table[MID_CODE][0], table[CODES - 1][0]] for table in tables])
    # steps between neighbouring codes where both were stepped
    steps = [table[code + 1][0] - table[code][0] for table in tables for code in sorted(table) if code + 1 in table]
    least, where, code = least_step({f"seed {result['seed']} {result['tag']} path {path}": table
                                     for result in results for path, table in enumerate(result["tables"])})
    print(f"least step {least * 100:.4f}% at {where} from code {code} to {code + 1}")
    offsets = np.array([[low / vdd - 0.5, high / vdd - 0.5] for low, high in (result["trips"] for result in results)])
    shape = [level / vdd - duty for table in tables for duty, level in table.values()]
    print(f"dcc_step_pct = {np.mean(ends[:, 2] - ends[:, 0]) / (CODES - 1) * 100:.4f}")
    print(f"dcc_step_max_pct = {np.max(steps) * 100:.4f}")
    print(f"dcc_step_min_pct = {least * 100:.4f}")
    print(f"dcc_range_low_pct = {np.max(ends[:, 0] - ends[:, 1]) * 100:.4f}")
    print(f"dcc_range_high_pct = {np.min(ends[:, 2] - ends[:, 1]) * 100:.4f}")
    raw = np.array([result["duty_raw"] for result in results])
    print(f"duty_mid_mean_pct = {np.mean(raw) * 100:.4f}")
    print(f"detector_offset_worst_pct = {np.max(np.abs(offsets)) * 100:.4f}")
    print(f"detector_offset_chop_mean_pct = {np.max(np.abs(offsets.mean(axis=1))) * 100:.4f}")
    print(f"level_minus_duty_pct = {np.mean(shape) * 100:.4f}")
    print(f"spacing_raw_ps = {max(result['spacing_raw'] for result in results) * 1e12:.4f}")
    print(f"spacing_trimmed_ps = {max(result['spacing_trimmed'] for result in results) * 1e12:.4f}")
    print(f"spacing_ps = {max(max(result['spacing_raw'], result['spacing_trimmed']) for result in results) * 1e12:.4f}")
    print(f"spacing_sigma_ps = {measure.spacing_sigma([result['deviations_raw'] for result in results]) * 1e12:.4f}")
    print(f"duty_raw_err_pct = {np.max(np.abs(raw - 0.5)) * 100:.4f}")
    print(f"duty_err_pct = {max(np.max(np.abs(result['duty_trimmed'] - 0.5)) for result in results) * 100:.4f}")


def attribution(deck, folder, workers, target, seeds):
    """Mid-code spacing with mismatch on one device group at a time, and each group's share of the variance of one
    interval with mismatch on every device."""
    patterns = {name: re.compile(pattern) for name, pattern in GROUPS if pattern}

    def rest(path):
        return not any(pattern.match(path) for pattern in patterns.values())

    groups = [("every device", None)] + [(name, patterns[name].match if pattern else rest) for name, pattern in GROUPS]
    with ThreadPoolExecutor(workers) as pool:
        (setup,) = find_bands(deck, folder, pool, (target,))
        print(f"{setup.tag}: band {setup.band} at {setup.vctrl:.4f} V runs at {setup.frequency / 1e9:.4f} GHz", flush=True)

        def run(job):
            index, seed = job
            part = Deck(deck.env, deck.subckts, groups[index][1])
            return fixed(part, folder, seed, setup.band, setup.vctrl, setup.period, [MID_CODE] * 8,
                         f"group{index}_{setup.tag}", state=setup.state, settle=RESUMED, steps=setup.fixed_steps)

        jobs = [(index, seed) for index in range(len(groups)) for seed in seeds]
        runs = list(pool.map(run, jobs))

    results = [[result for (index, _), result in zip(jobs, runs) if index == group] for group in range(len(groups))]
    sigmas = [measure.spacing_sigma([result["deviations"] for result in group]) for group in results]
    lines = [f"spacing by device group at {deck.env['corner']}, {setup.tag}, mid code, seeds {seeds[0]} to {seeds[-1]}",
             f"{'group':26} {'sigma ps':>9} {'worst ps':>9} {'share':>7}"]
    for (name, _), sigma, group in zip(groups, sigmas, results):
        worst = max(result["spacing"] for result in group)
        lines.append(f"{name:26} {sigma * 1e12:9.3f} {worst * 1e12:9.3f} {(sigma / sigmas[0]) ** 2 * 100:6.1f}%")
    total = sum(sigma ** 2 for sigma in sigmas[1:]) / sigmas[0] ** 2
    lines.append(f"{'sum of the groups':26} {'':9} {'':9} {total * 100:6.1f}%")
    (folder / "attribution.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    # signoff starts the bench with no arguments, so the short runs at the crossings set these through the environment
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=seed_list, default=seed_list(os.environ.get("PHASES_SEEDS", "")),
                        help="seeds with commas between them, in place of the bench's own")
    parser.add_argument("--samples", type=int, default=int(os.environ.get("PHASES_SAMPLES", 0)),
                        help="the first this many seeds, all of them by default")
    parser.add_argument("--closed", action="store_true", default=os.environ.get("PHASES_CLOSED") == "1",
                        help="trim one path through the transistor detector")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("PHASES_WORKERS", WORKERS)),
                        help="ngspice runs at once")
    args = parser.parse_args()
    if not 0 <= args.samples <= len(args.seeds):
        raise BenchError(f"--samples must lie in 1 to {len(args.seeds)}, or be 0 for all")
    seeds = args.seeds[:args.samples or None]
    if not 1 <= args.workers <= WORKERS:
        raise BenchError(f"--workers must lie in 1 to {WORKERS}")

    env = environment()
    folder = Path(env["dir"])
    deck = Deck(env, read_cells(env))
    if args.closed:
        closed(deck, folder, args.workers)
        return
    if os.environ.get("PHASES_ATTRIBUTION"):
        attribution(deck, folder, args.workers, float(os.environ["PHASES_ATTRIBUTION"]) * 1e9, seeds)
        return

    with ThreadPoolExecutor(args.workers) as pool:
        searches = find_bands(deck, folder, pool)
    for setup in searches:
        print(f"{setup.tag}: band {setup.band} at {setup.vctrl:.4f} V runs at {setup.frequency / 1e9:.4f} GHz, fastest clock "
              f"edge {setup.edge * 1e12:.2f} ps, largest step {setup.fixed_steps[0]}", flush=True)

    with ThreadPoolExecutor(args.workers) as pool:
        list(pool.map(lambda setup: code_swing(deck, folder, setup), searches))
        results = [item for items in pool.map(lambda seed: sample(deck, folder, seed, searches), seeds)
                   for item in items]
    report(results, deck.vdd)
    low, low_at, headroom, high_at = node_extremes(deck.levels, deck.vdd)
    print(f"node levels over {len(deck.levels)} runs: lowest {low:.4f} V at {low_at[1]} in {low_at[0]}, highest "
          f"{deck.vdd - headroom:.4f} V at {high_at[1]} in {high_at[0]}")
    print(f"node_low_v = {low:.4f}")
    print(f"node_headroom_v = {headroom:.4f}")
    # only the bench's own seeds count, so another seed set can't stand in for them
    print(f"samples = {len({result['seed'] for result in results} & set(SEEDS))}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
