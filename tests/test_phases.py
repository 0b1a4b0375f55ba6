import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rxpll.measure import (chopped_trim, duty_cycle, frequency, sar_code, spacing_deviations, spacing_error, spacing_sigma,
                           trip_point, window_duty)
from rxpll.mismatch import draw, instantiate, read_subckts

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import phases as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"

PERIOD = 222.2e-12


def phases(offsets, cycles=6, start=1e-9):
    """Rising edges of eight phases T/8 apart, with an offset in seconds added to each phase."""
    base = start + np.arange(cycles) * PERIOD
    return [base + k * PERIOD / 8 + offset for k, offset in enumerate(offsets)]


def test_frequency_of_a_clock():
    edges = 3e-9 + np.arange(20) * PERIOD
    assert frequency(edges) == pytest.approx(1 / PERIOD, rel=1e-9)


def test_frequency_rejects_short_or_unordered():
    with pytest.raises(ValueError):
        frequency([1e-9])
    with pytest.raises(ValueError):
        frequency([2e-9, 1e-9, 3e-9])


def test_spacing_error_zero_for_even_phases():
    assert spacing_error(phases([0] * 8), PERIOD) == pytest.approx(0, abs=1e-18)


def test_spacing_error_of_one_late_phase():
    # a phase 1 ps late widens one gap and narrows the next, each by 1 ps
    assert spacing_error(phases([0, 0, 0, 1e-12, 0, 0, 0, 0]), PERIOD) == pytest.approx(1e-12, rel=1e-6)


def test_spacing_error_takes_the_worst_in_either_order():
    first = [0, 0.5e-12, 0, 0, 0, -2e-12, 0, 0]
    second = [0, -2e-12, 0, 0, 0, 0.5e-12, 0, 0]
    assert spacing_error(phases(first), PERIOD) == pytest.approx(2e-12, rel=1e-6)
    assert spacing_error(phases(second), PERIOD) == pytest.approx(2e-12, rel=1e-6)


def test_spacing_error_sees_the_wrap_to_phase_zero():
    # phase 7 late by 1.5 ps narrows the gap to the next edge of phase 0
    assert spacing_error(phases([0] * 7 + [1.5e-12]), PERIOD) == pytest.approx(1.5e-12, rel=1e-6)


def test_spacing_error_rejects_phases_out_of_order():
    edges = phases([0] * 8)
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(ValueError):
        spacing_error(edges, PERIOD)


def test_spacing_error_rejects_missing_phase():
    edges = phases([0] * 8)
    edges[5] = np.array([])
    with pytest.raises(ValueError):
        spacing_error(edges, PERIOD)


def test_duty_cycle_known_and_not_swapped():
    rises = 1e-9 + np.arange(5) * PERIOD
    falls = rises + 0.4 * PERIOD
    assert duty_cycle(rises, falls, PERIOD) == pytest.approx(0.4, rel=1e-9)
    # with the edges swapped the high time is the other 60%
    assert duty_cycle(falls, rises + PERIOD, PERIOD) == pytest.approx(0.6, rel=1e-9)


def test_duty_cycle_needs_a_falling_edge():
    with pytest.raises(ValueError):
        duty_cycle([1e-9, 2e-9], [0.5e-9], PERIOD)


def test_spacing_error_keeps_the_worst_cycle_not_the_last():
    # phase 3 is 1.5 ps late in the second cycle alone; later cycles are 0.2 ps off
    edges = phases([0, 0, 0, 0.2e-12, 0, 0, 0, 0])
    edges[3][1] += 1.3e-12
    assert spacing_error(edges, PERIOD) == pytest.approx(1.5e-12, rel=1e-6)
    edges = phases([0, 0, 0, 0.2e-12, 0, 0, 0, 0])
    edges[3][-2] += 1.3e-12
    assert spacing_error(edges, PERIOD) == pytest.approx(1.5e-12, rel=1e-6)



def test_spacing_deviations_one_row_a_cycle():
    deviations = spacing_deviations(phases([0, 0, 0, 1e-12, 0, 0, 0, 0]), PERIOD)
    assert deviations.shape == (5, 8)
    assert deviations[:, 2] == pytest.approx(np.full(5, 1e-12), abs=1e-18)
    assert deviations[:, 3] == pytest.approx(np.full(5, -1e-12), abs=1e-18)
    assert np.abs(deviations[:, [0, 1, 4, 5, 6, 7]]).max() < 1e-18


def test_spacing_sigma_of_one_late_phase_pooled_with_an_even_sample():
    # two of eight intervals off by 1 ps give 0.5 ps; an even sample beside it halves the mean square
    late = spacing_deviations(phases([0, 0, 0, 1e-12, 0, 0, 0, 0]), PERIOD)
    even = spacing_deviations(phases([0] * 8), PERIOD)
    assert spacing_sigma([late]) == pytest.approx(0.5e-12, rel=1e-6)
    assert spacing_sigma([late, even]) == pytest.approx(0.5e-12 / np.sqrt(2), rel=1e-6)


def test_spacing_sigma_is_taken_from_the_period_given():
    # edges 1% slower than the period given put every interval 1% of T/8 long
    edges = [edges * 1.01 for edges in phases([0] * 8, start=0)]
    assert spacing_sigma([spacing_deviations(edges, PERIOD)]) == pytest.approx(0.01 * PERIOD / 8, rel=1e-6)


def test_spacing_deviations_reject_a_swapped_edge():
    edges = phases([0] * 8)
    edges[4], edges[5] = edges[5], edges[4]
    with pytest.raises(ValueError):
        spacing_deviations(edges, PERIOD)


@pytest.mark.parametrize("runs", [
    [],
    [np.array([])],
    [np.zeros(8)],
    [np.zeros((3, 8)), np.zeros((3, 7))],
    [np.array([[0.0] * 7 + [np.nan]])],
])
def test_spacing_sigma_rejects_garbled_or_missing_runs(runs):
    with pytest.raises(ValueError):
        spacing_sigma(runs)

# duty and level in a window

def trapezoid(duty, rise=10e-12, fall=30e-12, cycles=6, vdd=0.7):
    """A clock of the given duty at half swing with straight edges of unequal length, sampled finely."""
    time = np.linspace(0, cycles * PERIOD, cycles * 2000 + 1)
    phase = (time - 20e-12) % PERIOD
    high = duty * PERIOD
    values = np.interp(phase, [0, rise / 2, high - fall / 2, high + fall / 2, PERIOD - rise / 2, PERIOD],
                       [vdd / 2, vdd, vdd, 0, 0, vdd / 2])
    return time, values


def test_window_duty_known_clock():
    time, values = trapezoid(0.4)
    duty, level = window_duty(time, values, 0.35, PERIOD, 5 * PERIOD)
    assert duty == pytest.approx(0.4, abs=1e-4)
    # straight edges give a mean level equal to the duty
    assert level / 0.7 == pytest.approx(0.4, abs=1e-4)


def test_window_duty_inverted_clock_is_the_other_share():
    time, values = trapezoid(0.4)
    duty, level = window_duty(time, 0.7 - values, 0.35, PERIOD, 5 * PERIOD)
    assert duty == pytest.approx(0.6, abs=1e-4)
    assert level / 0.7 == pytest.approx(0.6, abs=1e-4)


def test_window_duty_needs_two_rising_edges():
    time, values = trapezoid(0.5)
    with pytest.raises(ValueError):
        window_duty(time, values, 0.35, PERIOD, 1.5 * PERIOD)


def test_window_duty_rejects_a_glitch():
    time, values = trapezoid(0.5)
    glitch = (time > 1.2 * PERIOD) & (time < 1.2 * PERIOD + 5e-12)
    values = np.where(glitch, 0.0, values)
    with pytest.raises(ValueError):
        window_duty(time, values, 0.35, PERIOD, 5 * PERIOD)


# trim rule

def ramp_table(low=0.44, high=0.56, vdd=0.7):
    """Detector input levels that rise evenly with the code."""
    return np.linspace(low, high, 32) * vdd


def test_sar_code_finds_the_last_code_below():
    levels = ramp_table()
    # the largest code whose level does not exceed half the supply
    expected = int(np.nonzero(levels <= 0.35)[0][-1])
    assert sar_code(lambda code: levels[code] > 0.35) == expected
    assert sar_code(lambda code: True) == 0
    assert sar_code(lambda code: False) == 31


def test_chopped_trim_cancels_an_offset():
    levels = ramp_table()
    step = levels[1] - levels[0]
    below = int(np.nonzero(levels <= 0.35)[0][-1])
    # an offset of three steps moves the two searches three codes apart each way, and the kept code is the
    # one above the last code below the crossing
    low, high, kept = chopped_trim(levels, 0.35 + 3 * step, 0.35 - 3 * step)
    assert (low, high) == (below + 3, below - 3)
    assert kept == below + 1
    low, high, kept = chopped_trim(levels, 0.35 - 3 * step, 0.35 + 3 * step)
    assert (low, high) == (below - 3, below + 3)
    assert kept == below + 1


def test_chopped_trim_rounds_an_odd_sum_down_and_holds_the_top():
    levels = ramp_table()
    step = levels[1] - levels[0]
    low, high, kept = chopped_trim(levels, 0.35 + 3.5 * step, 0.35 - 2.5 * step)
    assert (low, high, kept) == (18, 13, 16)
    assert chopped_trim(levels, 1.0, 1.0) == (31, 31, 31)
    assert chopped_trim(levels, 0.0, 0.0) == (0, 0, 1)


@pytest.mark.parametrize("levels", [np.linspace(0.3, 0.4, 30), np.append(ramp_table()[:-1], np.nan), [0.35]])
def test_chopped_trim_rejects_a_bad_table(levels):
    with pytest.raises(ValueError):
        chopped_trim(levels, 0.35, 0.35)


def test_trip_point_either_direction():
    inputs = np.linspace(0.3, 0.4, 101)
    rising = np.clip((inputs - 0.352) * 100, 0, 0.7)
    assert trip_point(inputs, rising, 0.35) == pytest.approx(0.352 + 0.0035, abs=1e-9)
    assert trip_point(inputs, 0.7 - rising, 0.35) == pytest.approx(0.352 + 0.0035, abs=1e-9)


def test_trip_point_rejects_two_crossings_or_none():
    inputs = np.linspace(0.3, 0.4, 101)
    with pytest.raises(ValueError):
        trip_point(inputs, 0.7 * (np.abs(inputs - 0.35) < 0.01), 0.35)
    with pytest.raises(ValueError):
        trip_point(inputs, np.zeros_like(inputs), 0.35)
    with pytest.raises(ValueError):
        trip_point(inputs[::-1], inputs, 0.35)


# mismatch draws

CELLS = """
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss vss nmos_lvt l=20n
+ nfin=1
Cw out vss {cwire*cscale}
.ends inv
* a chain of two
.subckt chain a b vdd vss
x1 a m vdd vss inv
x2 m b vdd vss inv
.ends chain
"""


def test_instantiate_gives_every_finfet_its_own_draw():
    subckts = read_subckts(CELLS)
    copies, top, offsets = instantiate(subckts, ["xa in out vdd 0 chain", "xb out in2 vdd 0 inv"], seed=3)
    assert sorted(offsets) == ["xa.x1.nn", "xa.x1.np", "xa.x2.nn", "xa.x2.np", "xb.nn", "xb.np"]
    assert len(set(offsets.values())) == 6
    # four copies of inv and one of chain, each named once
    assert copies.count(".subckt inv_") == 3 and copies.count(".subckt chain_") == 1
    assert top[0].split()[-1].startswith("chain_") and top[1].split()[-1].startswith("inv_")
    assert "{cwire*cscale}" in copies


def test_draws_follow_the_path_and_seed_alone():
    subckts = read_subckts(CELLS)
    _, _, first = instantiate(subckts, ["xa in out vdd 0 chain", "xb out in2 vdd 0 inv"], seed=3)
    _, _, alone = instantiate(subckts, ["xb out in2 vdd 0 inv"], seed=3)
    _, _, other = instantiate(subckts, ["xb out in2 vdd 0 inv"], seed=4)
    assert alone["xb.np"] == first["xb.np"]
    assert other["xb.np"] != first["xb.np"]
    _, _, plain = instantiate(subckts, ["xb out in2 vdd 0 inv"], seed=None)
    assert plain == {}


def test_draw_sigma_scales_with_fins():
    one = np.array([draw(seed, "x.n", 1) for seed in range(4000)])
    four = np.array([draw(seed, "x.n", 4) for seed in range(4000)])
    assert np.std(one) == pytest.approx(12e-3, rel=0.05)
    assert np.std(four) == pytest.approx(6e-3, rel=0.05)
    assert abs(np.mean(one)) < 1e-3



def test_instantiate_draws_only_the_devices_chosen():
    subckts = read_subckts(CELLS)
    top = ["xa in out vdd 0 chain", "xb out in2 vdd 0 inv"]
    _, _, every = instantiate(subckts, top, seed=3)
    copies, _, chosen = instantiate(subckts, top, seed=3, chosen=lambda path: path.startswith("xa.x2."))
    assert chosen == {path: every[path] for path in ("xa.x2.nn", "xa.x2.np")}
    assert copies.count("delvtrand") == 2

@pytest.mark.parametrize("text, top", [
    (CELLS, ["xa in out 0 chain"]),
    (CELLS, ["xa in out vdd 0 missing"]),
    (CELLS.replace(".ends chain", ""), ["xa in out vdd 0 chain"]),
    (CELLS + CELLS, ["xa in out vdd 0 chain"]),
    (CELLS.replace("nfin=4", "w=4"), ["xa in out vdd 0 chain"]),
])
def test_instantiate_rejects_a_bad_netlist(text, top):
    with pytest.raises(ValueError):
        instantiate(read_subckts(text), top, seed=1)


# snapshots and largest steps

@pytest.fixture(scope="module")
def snapshot_raw(tmp_path_factory):
    """The binary raw file that ngspice writes from phases_snapshot.sp."""
    folder = tmp_path_factory.mktemp("snapshot")
    deck = folder / "phases_snapshot.sp"
    deck.write_text((CASES / "phases_snapshot.sp").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and (folder / "rc.raw").exists(), result.stdout[-2000:]
    return folder / "rc.raw"


def test_read_snapshot_takes_the_last_point(snapshot_raw):
    # ngspice 45 printed these values at the deck's last point
    state, time = bench.read_snapshot(snapshot_raw)
    assert time == pytest.approx(2e-9)
    assert state["x1.mid"] == pytest.approx(3.887751e-01, rel=1e-6)
    assert state["b"] == pytest.approx(2.587390e-02, rel=1e-6)
    assert state["in"] == pytest.approx(0.7)
    assert sorted(state) == ["a", "b", "in", "x1.mid", "x2.mid"]


def test_read_snapshot_leaves_out_held_and_internal_nodes(tmp_path, snapshot_raw):
    text = snapshot_raw.read_bytes()
    renamed = text.replace(b"\tv(a)\t", b"\tv(en)\t").replace(b"\tv(x2.mid)\t", b"\tv(n.x2.m#d)\t")
    path = tmp_path / "renamed.raw"
    path.write_bytes(renamed)
    state, _ = bench.read_snapshot(path)
    assert sorted(state) == ["b", "in", "x1.mid"]


@pytest.mark.parametrize("change", ["missing", "short", "complex", "text"])
def test_read_snapshot_rejects_a_bad_file(tmp_path, change, snapshot_raw):
    text = snapshot_raw.read_bytes()
    path = tmp_path / "bad.raw"
    if change == "short":
        path.write_bytes(text[:-8])
    elif change == "complex":
        path.write_bytes(text.replace(b"Flags: real", b"Flags: complex"))
    elif change == "text":
        path.write_bytes(text.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(bench.BenchError):
        bench.read_snapshot(path)


def test_ic_lines_set_every_node_once():
    lines = bench.ic_lines({f"n{index}": index / 10 for index in range(10)})
    assert lines[0].startswith(".ic v(n0)=0 ") and lines[1].startswith("+ ")
    assert " ".join(lines).count("v(") == 10
    assert "v(n9)=0.9" in lines[1]


def test_step_sizes_follow_the_edge_and_their_limit():
    assert bench.step_sizes(5.1e-12, (0.4, 2e-12)) == ("2p", "1p", "0.5p")
    assert bench.step_sizes(3.0e-12, (0.4, 2e-12)) == ("1.2p", "0.6p", "0.3p")
    assert bench.step_sizes(3.0e-12, (0.8, 4e-12)) == ("2.4p", "1.2p", "0.6p")
    with pytest.raises(bench.BenchError):
        bench.step_sizes(0.3e-12, (0.4, 2e-12))


def test_ladder_leaves_out_the_first_step_at_ff_cold_alone():
    assert bench.ladder(("4p", "2p", "1p"), "tt") == ("4p", "2p", "1p")
    assert bench.ladder(("4p", "2p", "1p"), "ss_hot") == ("4p", "2p", "1p")
    assert bench.ladder(bench.step_sizes(4.25e-12, (0.8, 4e-12)), "ff_cold") == ("1.7p", "0.85p")
    with pytest.raises(bench.BenchError):
        bench.ladder(("2p",), "ff_cold")


# stepped codes

def test_held_repeats_a_code_after_a_large_change():
    # 16 to 0 and 0 to 8 flip a top bit and 15 to 16 flips five, while 8 to 12, 12 to 13 and 13 to 15 flip one
    assert bench.held([0, 8, 12, 13, 15, 16]) == [0, 0, 8, 8, 12, 13, 15, 16, 16]
    # 31 to 24 flips three low bits and 18 to 17 two
    assert bench.held([31, 24, 18, 17, 16]) == [31, 31, 24, 24, 18, 18, 17, 16]
    # the code after the change is the one repeated
    assert bench.held([4], first=3) == [4, 4]
    assert bench.held([6], first=5) == [6]


@pytest.mark.parametrize("codes, first", [([], 16), ([32], 16), ([-1], 16), ([5], 40)])
def test_held_rejects_codes_out_of_range(codes, first):
    with pytest.raises(ValueError):
        bench.held(codes, first)


def stepped_clocks(steps, firsts, stop, vdd=0.7, edge=10e-12):
    """Clocks that rise every PERIOD from their first edge with a duty of 0.4 + 0.01 code, where code is the
    last one set before the rising edge. The first period after a change of a top bit or of three or more
    bits reads 0.05 low."""
    time = np.arange(0, stop + 2 * PERIOD, 0.1e-12)
    data = {"time": time}
    for path, (changes, first) in enumerate(zip(steps, firsts)):
        times = np.array([when for when, _ in changes])
        codes = [code for _, code in changes]
        knots, before = [], codes[0]
        for rise in first + PERIOD * np.arange(int((time[-1] - first) / PERIOD)):
            code = codes[int(np.nonzero(times <= rise)[0][-1])]
            flipped = before ^ code
            duty = 0.4 + 0.01 * code - (0.05 if flipped >= 8 or bin(flipped).count("1") >= 3 else 0)
            before = code
            fall = rise + duty * PERIOD
            knots += [(rise - edge / 2, 0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0)]
        data[f"v(clk{path})"] = np.interp(time, *zip(*knots))
    return data


def test_stepped_reads_a_held_code_in_its_second_period(monkeypatch):
    firsts = [30e-12 + path * PERIOD / 8 for path in range(8)]
    runs = {}

    def ring(*args, **options):
        runs["steps"] = args[4]
        assert options["levels"] is False and options["drive"] == bench.STEPPED_DRIVE
        return "deck"

    def read_run(folder, run, names, stop):
        return stepped_clocks(runs["steps"], firsts, stop)

    def collect(folder, run):
        raise AssertionError("the stepped run's stiff code drive must not give node levels")

    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text, steps: name)
    monkeypatch.setattr(bench, "read_run", read_run)
    deck = SimpleNamespace(vdd=0.7, ring=ring, collect=collect)
    setup = SimpleNamespace(tag="4.5ghz", band=7, vctrl=0.31, fixed_steps=("2p",))
    mid = dict(period=PERIOD, firsts=firsts, end=0.0, state={})
    codes = [12, 14, 15, 16, 17, 24]
    tables = bench.stepped(deck, None, 1, setup, mid, [codes] * 8, "stepped")
    for table in tables:
        assert sorted(table) == codes
        for code, (duty, level) in table.items():
            assert duty == pytest.approx(0.4 + 0.01 * code, abs=1e-4)
            assert level / 0.7 == pytest.approx(duty, abs=1e-3)


def test_ring_frequency_needs_the_edges_asked_for(monkeypatch):
    period = 541e-12
    time = np.arange(0, bench.SEARCH_STOP, 0.1e-12)
    # rising edges at 2.45 and 2.991 ns in the window, and the next one after the end of the run
    phase = (time - 2.45e-9 + 5e-12) % period
    values = np.interp(phase, [0, 10e-12, 0.5 * period, 0.5 * period + 10e-12, period], [0, 0.7, 0.7, 0, 0])
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text, steps: name)
    monkeypatch.setattr(bench, "read_run", lambda folder, run, names, stop: {"time": time, "v(clk0)": values})
    monkeypatch.setattr(bench, "take_snapshot", lambda folder, run: ({"ph0": 0.0}, bench.SEARCH_STOP))
    deck = SimpleNamespace(vdd=0.7, env={"corner": "tt"}, ring=lambda *args, **options: "deck",
                           collect=lambda folder, run: None)
    frequency, state, edge = bench.ring_frequency(deck, None, 80, 0.31, "search", least=2)
    assert frequency == pytest.approx(1 / period, rel=1e-4)
    assert edge == pytest.approx(8e-12, rel=0.05)
    with pytest.raises(bench.BenchError):
        bench.ring_frequency(deck, None, 80, 0.31, "search")


# seeds

def test_seed_list_reads_a_list_and_falls_back_to_the_bench_seeds():
    assert bench.seed_list("203,207") == (203, 207)
    assert bench.seed_list(" ") == bench.SEEDS


@pytest.mark.parametrize("text", ["203;207", "203,", "seven", "203,203", "-1,4"])
def test_seed_list_rejects_a_bad_list(text):
    with pytest.raises(bench.BenchError):
        bench.seed_list(text)


# least trim step

def duty_table(duties, first=16):
    return {first + index: (duty, duty * 0.7) for index, duty in enumerate(duties)}


def test_least_step_finds_a_falling_step_in_either_order():
    rising = duty_table([0.500, 0.5033, 0.5066, 0.5099])
    falling = duty_table([0.500, 0.5040, 0.5034, 0.5070])
    expected = (pytest.approx(-0.0006), "falling", 17)
    assert bench.least_step({"rising": rising, "falling": falling}) == expected
    assert bench.least_step({"falling": falling, "rising": rising}) == expected


def test_least_step_skips_codes_that_are_not_neighbours():
    # 17 to 19 falls but is not a step of one code
    table = {16: (0.50, 0.35), 17: (0.51, 0.357), 19: (0.505, 0.3535), 20: (0.508, 0.3556)}
    assert bench.least_step({"path": table}) == (pytest.approx(0.003), "path", 19)


def test_least_step_needs_two_neighbouring_codes():
    with pytest.raises(bench.BenchError):
        bench.least_step({"path": {0: (0.45, 0.3), 16: (0.5, 0.35), 31: (0.55, 0.38)}})
    with pytest.raises(bench.BenchError):
        bench.least_step({})


# node levels

CORRECTOR_CELLS = """
.subckt inverter in out vdd vss
np out in vdd vdd pmos_lvt l=20n nfin=2
nn out in vss vss nmos_lvt l=20n nfin=2
.ends
.subckt corrector ph c0 out vdd vss
n1 mid ph vdd vdd pmos_lvt l=20n nfin=2
n2 mid ph vss vss nmos_lvt l=20n nfin=2
cvar c0 mid 1f
xinv mid out vdd vss inverter
.ends
.subckt buffer in out vdd vss
xinv in out vdd vss inverter
.ends
.subckt path ph c0 clk vdd vss
xcor ph c0 clkb vdd vss corrector
xbuf clkb clk vdd vss buffer
xload clk lane vdd vss inverter
.ends
"""
CORRECTOR_TOP = ["xpath0 ph0 code0 clk0 vdd 0 path", "xother ph0 ph1 vdd 0 inverter"]
CORRECTOR_WATCHED = {"corrector": ("ph", "c0", "vdd", "vss"), "buffer": ("in", "vdd", "vss")}


def test_block_nodes_takes_inner_and_driven_nodes_alone():
    nodes = bench.block_nodes(read_subckts(CORRECTOR_CELLS), CORRECTOR_TOP, CORRECTOR_WATCHED)
    assert nodes == ["clk0", "xpath0.clkb", "xpath0.xcor.mid"]


@pytest.mark.parametrize("cells, watched", [
    (CORRECTOR_CELLS, {"corrector": ("ph", "enable")}),
    (CORRECTOR_CELLS.replace("cvar c0 mid 1f", "q1 c0 mid 0 npn"), CORRECTOR_WATCHED),
    (CORRECTOR_CELLS, {"divider": ("in",)}),
    (CORRECTOR_CELLS.replace("xbuf clkb clk vdd vss buffer", "xbuf clkb clk vdd vss repeater"), CORRECTOR_WATCHED),
])
def test_block_nodes_rejects_a_circuit_it_cannot_read(cells, watched):
    with pytest.raises(ValueError):
        bench.block_nodes(read_subckts(cells), CORRECTOR_TOP, watched)


@pytest.fixture(scope="module")
def levels_log(tmp_path_factory):
    """The log of phases_levels.sp with the bench's level lines for in and x1.half."""
    folder = tmp_path_factory.mktemp("levels")
    control = [".control", "set num_threads=1", "run", *bench.level_lines(["in", "x1.half"]), ".endc", ".end"]
    (folder / "levels.sp").write_text((CASES / "phases_levels.sp").read_text() + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def test_read_levels_of_a_known_waveform(levels_log):
    levels = bench.read_levels(levels_log, ["in", "x1.half"])
    assert levels["in"] == (pytest.approx(-0.2, abs=1e-6), pytest.approx(0.75, abs=1e-6))
    assert levels["x1.half"] == (pytest.approx(-0.1, abs=1e-6), pytest.approx(0.375, abs=1e-6))


@pytest.mark.parametrize("change", ["missing", "unasked", "twice", "text", "nan", "short", "swapped"])
def test_read_levels_rejects_a_bad_log(change, levels_log):
    nodes = ["in", "x1.half"]
    lines = [line for line in levels_log.splitlines() if line.startswith("node_level")]
    assert len(lines) == 2
    if change == "missing":
        lines = lines[:1]
    elif change == "unasked":
        nodes = nodes[:1]
    elif change == "twice":
        lines.append(lines[0])
    elif change == "text":
        lines[1] = "node_level x1.half low 0.375"
    elif change == "nan":
        lines[1] = "node_level x1.half nan 0.375"
    elif change == "short":
        lines[1] = "node_level x1.half -0.1"
    elif change == "swapped":
        lines[1] = "node_level x1.half 0.375 -0.1"
    with pytest.raises(bench.BenchError):
        bench.read_levels("\n".join(lines), nodes)


def test_node_extremes_take_the_worst_of_every_run_in_either_order():
    mid = {"xpg.clkb0": (-0.02, 0.70), "clk0": (0.0, 0.73)}
    stepped = {"xpg.clkb0": (-0.21, 0.69), "clk0": (0.01, 0.70)}
    expected = (pytest.approx(-0.21), ("stepped", "xpg.clkb0"), pytest.approx(-0.03), ("mid", "clk0"))
    assert bench.node_extremes({"mid": mid, "stepped": stepped}, 0.7) == expected
    assert bench.node_extremes({"stepped": stepped, "mid": mid}, 0.7) == expected


def test_node_extremes_need_levels():
    with pytest.raises(bench.BenchError):
        bench.node_extremes({}, 0.7)
    with pytest.raises(bench.BenchError):
        bench.node_extremes({"mid": {}}, 0.7)


def test_code_swing_raises_and_drops_every_bit_through_the_controller_drive(monkeypatch):
    seen, collected = {}, []

    def ring(title, band, vctrl, seed, codes, stop, saved, **options):
        seen.update(codes=codes, seed=seed, stop=stop, **options)
        return "deck"

    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text, steps: name)
    deck = SimpleNamespace(ring=ring, collect=lambda folder, run: collected.append(run))
    setup = SimpleNamespace(tag="3.5ghz", band=52, vctrl=0.34, fixed_steps=("2p",), state={"xpg.tap": 0.3})
    assert bench.code_swing(deck, None, setup) == "swing_3.5ghz"
    assert collected == ["swing_3.5ghz"]
    assert seen["seed"] is None and seen["state"] == setup.state and "drive" not in seen and "levels" not in seen
    assert len(seen["codes"]) == 8
    for steps in seen["codes"]:
        assert [code for _, code in steps] == [0, bench.CODES - 1, 0]
        assert [time for time, _ in steps] == [0.0, *bench.CODE_SWING]
    assert seen["stop"] > bench.CODE_SWING[1] + 1e-9


@pytest.mark.parametrize("levels", [True, False])
def test_ring_deck_watches_nodes_only_when_asked(levels):
    fake = SimpleNamespace(head=lambda title, instances, seed: ["* ring"], nodes=["xpg.xdcc0.y2"], vdd=0.7)
    text = bench.Deck.ring(fake, "t", 7, 0.31, None, [[(0.0, 16)]] * 8, 1e-9, ["v(clk0)"], levels=levels)
    assert ("node_level xpg.xdcc0.y2" in text) is levels
    assert ("v(xpg.xdcc0.y2)" in text) is levels
    assert 'rdcc0_0 dcc0_0_source dcc0_0 {1k*rscale}' in text
