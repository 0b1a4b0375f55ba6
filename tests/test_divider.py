import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxpll import waves

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "bench" / "divider.py")
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

VDD = 0.7
CURRENT = 27e-6
FB_DELAY = 21e-12
GRID = 0.5e-12


def clock(frequency, count):
    return divider.CLOCK_START + np.arange(count) / frequency


def fb_rises(frequency, ratios=None, first=divider.FIRST_EDGES):
    """Rising fb edges of a divider that counts right, one clock-to-output delay after their clock edges."""
    sections, stop = divider.schedule(frequency)
    edges = clock(frequency, int(stop * frequency) + 2)
    rises = []
    for index, (n, _, release, end) in enumerate(sections):
        n = ratios[index] if ratios else n
        after = edges[edges > release]
        rises += [edge + FB_DELAY for edge in after[first - 1::n] if edge + FB_DELAY <= end]
    return np.array(rises)


def square(time, rises, high):
    """A signal that is high for the given time after each rise, with 2 ps edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 2e-12 + 0.5, 0, 1) - np.clip((time - rise - high) / 2e-12 + 0.5, 0, 1)
    return VDD * level


def synthetic_run(path, frequency, rises=None, current=CURRENT, inverted=False):
    """Write the waveforms that a divider which divides right gives in the bench's schedule."""
    sections, stop = divider.schedule(frequency)
    period = 1 / frequency
    time = np.arange(0, stop + GRID, GRID)
    phase = (time - divider.CLOCK_START) % period
    clk = VDD * np.clip(np.minimum(phase, period / 2 - phase) / 2e-12 + 0.5, 0, 1)
    clk[time < divider.CLOCK_START - 1e-12] = 0
    rises = fb_rises(frequency) if rises is None else rises
    fb = square(time, rises, 2 * period)
    if inverted:
        fb = VDD - fb
    rst = np.zeros_like(time)
    for index, (_, hold, release, _) in enumerate(sections):
        rst[(time >= hold) & (time < release)] = VDD
    ramp = time < divider.SUPPLY_RAMP
    rst[ramp] = VDD * time[ramp] / divider.SUPPLY_RAMP
    data = {"time": time, "v(clk)": clk, "v(fb)": fb, "v(rst)": rst, "i(vdiv)": np.full_like(time, -current)}
    waves.write_wrdata(path, data, divider.SAVED)
    return path


def test_schedule_keeps_rst_edges_between_clock_edges():
    for frequency in divider.FREQUENCIES:
        sections, stop = divider.schedule(frequency)
        assert [n for n, *_ in sections] == list(divider.SETTINGS)
        for index, (n, hold, release, end) in enumerate(sections):
            for edge in (hold, release) if index else (release,):
                phase = (edge - divider.CLOCK_START) * frequency % 1
                assert phase == pytest.approx(divider.RST_PHASE, abs=1e-6)
            assert (end - release) * frequency >= divider.FIRST_EDGES + divider.COUNTED_PERIODS * n
        assert sections[-1][3] == stop


def test_counts_between_known_train():
    edges = clock(4.5e9, 60)
    assert divider.counts_between(edges, edges[[4, 22, 40]] + FB_DELAY) == [18, 18]
    assert divider.counts_between(edges, edges[[4, 18, 33]] + FB_DELAY) == [14, 15]


def test_counts_between_rejects_garbled_edges():
    edges = clock(4.5e9, 40)
    with pytest.raises(ValueError):
        divider.counts_between(edges, [3e-9, 2e-9])
    with pytest.raises(ValueError):
        divider.counts_between(edges, [2e-9, np.nan])
    with pytest.raises(ValueError):
        divider.counts_between(edges[::-1], [2e-9, 3e-9])


def test_section_right():
    frequency, n = 5e9, 17
    edges = clock(frequency, 100)
    release = edges[10] + 0.7 / frequency
    fb = edges[[15, 15 + n, 15 + 2 * n]] + FB_DELAY
    result = divider.judge_section(edges, fb, edges[3] + 0.7 / frequency, release, edges[60], n, 2)
    assert result == {"held": 0, "first": 5, "counts": [n, n], "ratio_ok": True, "reset_ok": True}


def test_section_wrong_ratio_and_missing_edge():
    frequency, n = 5e9, 16
    edges = clock(frequency, 120)
    release = edges[10] + 0.7 / frequency
    hold = edges[3] + 0.7 / frequency
    for picks, counts in (([15, 32, 48], [17, 16]), ([15, 15 + 2 * n, 15 + 4 * n], [2 * n, 2 * n]), ([15, 15 + 2 * n], [2 * n])):
        result = divider.judge_section(edges, edges[picks] + FB_DELAY, hold, release, edges[110], n, 2)
        assert result["counts"] == counts
        assert not result["ratio_ok"]
        assert result["reset_ok"]


def test_section_too_few_or_too_many_periods():
    frequency, n = 3.5e9, 14
    edges = clock(frequency, 100)
    release = edges[10] + 0.7 / frequency
    hold = edges[3] + 0.7 / frequency
    for count in (1, 3):
        fb = edges[[15 + k * n for k in range(count + 1)]] + FB_DELAY
        assert not divider.judge_section(edges, fb, hold, release, edges[99], n, 2)["ratio_ok"]
    assert not divider.judge_section(edges, [], hold, release, edges[99], n, 2)["ratio_ok"]


def test_section_edge_while_held_or_late_first_edge():
    frequency, n = 4.5e9, 18
    edges = clock(frequency, 100)
    release = edges[10] + 0.7 / frequency
    hold = edges[3] + 0.7 / frequency
    good = edges[[15, 15 + n, 15 + 2 * n]] + FB_DELAY
    held = divider.judge_section(edges, np.concatenate(([edges[7] + FB_DELAY], good)), hold, release, edges[80], n, 2)
    assert held["held"] == 1 and not held["reset_ok"] and held["ratio_ok"]
    late = divider.judge_section(edges, good + 1 / frequency, hold, release, edges[80], n, 2)
    assert late["first"] == 6 and not late["reset_ok"] and late["ratio_ok"]
    early = divider.judge_section(edges, good - 1 / frequency, hold, release, edges[80], n, 2)
    assert early["first"] == 4 and not early["reset_ok"]


def test_section_allows_an_edge_before_reset_takes_hold():
    frequency, n = 4.5e9, 18
    edges = clock(frequency, 100)
    hold = edges[3] + 0.7 / frequency
    release = edges[10] + 0.7 / frequency
    fb = np.concatenate(([edges[4] + FB_DELAY], edges[[15, 15 + n, 15 + 2 * n]] + FB_DELAY))
    assert divider.judge_section(edges, fb, hold, release, edges[80], n, 2)["reset_ok"]


def test_section_rejects_window_out_of_order():
    edges = clock(5e9, 50)
    with pytest.raises(ValueError):
        divider.judge_section(edges, [], 3e-9, 2e-9, 5e-9, 14, 2)
    with pytest.raises(ValueError):
        divider.judge_section(edges, [], 1e-9, 1.1e-9, 5e-9, 14, 2)


def test_known_run(tmp_path):
    results = divider.judge_run(synthetic_run(tmp_path / "run.txt", 4.5e9), 4.5e9, VDD)
    assert [result["n"] for result in results] == list(divider.SETTINGS)
    for result in results:
        assert result["ratio_ok"] and result["reset_ok"]
        assert result["first"] == divider.FIRST_EDGES
        assert result["counts"] == [result["n"]] * divider.COUNTED_PERIODS
    assert results[-1]["power"] == pytest.approx(VDD * CURRENT, rel=1e-6)
    assert all("power" not in result for result in results[:-1])


def test_power_sign(tmp_path):
    results = divider.judge_run(synthetic_run(tmp_path / "run.txt", 4.5e9, current=-CURRENT), 4.5e9, VDD)
    assert results[-1]["power"] == pytest.approx(-VDD * CURRENT, rel=1e-6)


def test_run_with_a_wrong_ratio(tmp_path):
    rises = fb_rises(5e9, ratios=[14, 15, 17, 17, 18])
    results = divider.judge_run(synthetic_run(tmp_path / "run.txt", 5e9, rises), 5e9, VDD)
    assert [result["ratio_ok"] for result in results] == [True, True, False, True, True]
    assert all(result["reset_ok"] for result in results)


def test_run_with_inverted_fb(tmp_path):
    results = divider.judge_run(synthetic_run(tmp_path / "run.txt", 3.5e9, inverted=True), 3.5e9, VDD)
    assert not any(result["reset_ok"] for result in results)


def test_run_with_a_missing_edge(tmp_path):
    rises = fb_rises(3.5e9)
    results = divider.judge_run(synthetic_run(tmp_path / "run.txt", 3.5e9, np.delete(rises, 4)), 3.5e9, VDD)
    assert sum(not result["ratio_ok"] for result in results) == 1


def test_run_inputs_that_must_fail(tmp_path):
    with pytest.raises(ValueError):
        divider.judge_run(tmp_path / "absent.txt", 4.5e9, VDD)
    with pytest.raises(ValueError):
        divider.judge_run(CASES / "divider_garbled.txt", 4.5e9, VDD)
    with pytest.raises(ValueError, match="stops at"):
        divider.judge_run(CASES / "divider_short.txt", 4.5e9, VDD)


def source_level(deck, name, time):
    """Level of a pwl source of the deck at a time, 1 for {vdd} and 0 for 0."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(word) for word in words[0::2]]
    levels = [1.0 if word == "{vdd}" else float(word) for word in words[1::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    return float(np.interp(time, times, levels))


def test_deck_holds_each_ratio_through_its_count():
    env = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    for frequency in divider.FREQUENCIES:
        deck = divider.deck(env, frequency)
        sections, _ = divider.schedule(frequency)
        for n, hold, release, end in sections:
            prog, swallow = divider.SETTINGS[n]
            for time in (release + divider.EDGE, (release + end) / 2, end - divider.EDGE):
                assert [source_level(deck, f"prog{k}", time) for k in range(3)] == divider.bits(prog, 3)
                assert [source_level(deck, f"swallow{k}", time) for k in range(2)] == divider.bits(swallow, 2)
                assert source_level(deck, "rst", time) == 0
            assert source_level(deck, "rst", (hold + release) / 2) == 1
