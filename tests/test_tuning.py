import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import tuning  # noqa: E402
from rxpll import waves  # noqa: E402

CASES = Path(__file__).parent / "cases"
NAMES = ["v(ph0)", "v(xring.vring)", "i(vddr)"]
WINDOWS = [(0.6e-9, 1.3e-9), (1.9e-9, 2.6e-9)]
SHORT_WINDOWS = [(0.6e-9, 0.95e-9), (1.9e-9, 2.3e-9)]
PRESET = 0.325
STEP = 0.011
# hold time constant and coupling of every plate, with no time for a plate to be left out of a window
PLATES = {bit: (0.0, 0.8) for bit in range(tuning.BAND_BITS)}


def family(bands, gain=0.4, top=6.5e9, step=STEP, gaps=None):
    """Curves f = top (1 - step)^band exp(gain (v - preset)) at the control voltages of 0.70 V."""
    levels = np.array(tuning.band_levels(0.70))
    curves = {}
    for band in bands:
        scale = top * (1 - step) ** band * (gaps or {}).get(band, 1.0)
        curves[band] = (levels, scale * np.exp(gain * (levels - PRESET)))
    return curves


def linear_family(bands, first=155e-12, slope=2.45e-12, gain=0.4):
    """Curves whose period at the preset is first + slope * band, as the capacitor bank gives."""
    levels = np.array(tuning.band_levels(0.70))
    return {band: (levels, np.exp(gain * (levels - PRESET)) / (first + slope * band)) for band in bands}


def eight_phases():
    data = waves.read_wrdata(CASES / "tuning_eight_phases.txt", tuning.SAVED)
    return data["time"], [data[f"v(ph{k})"] for k in range(tuning.PHASES)]


# frequency windows

def test_window_frequencies_known_signal():
    data = waves.read_wrdata(CASES / "tuning_two_windows.txt", NAMES)
    found = tuning.window_frequencies(data["time"], [data["v(ph0)"]], [(0.6e-9, 1.3e-9), (1.7e-9, 2.6e-9)])
    assert found[0] == pytest.approx(4.0e9, rel=1e-3)
    assert found[1] == pytest.approx(3.6e9, rel=1e-3)


def test_window_frequencies_eight_phases_in_short_windows():
    time, phases = eight_phases()
    found = tuning.window_frequencies(time, phases, SHORT_WINDOWS)
    assert found[0] == pytest.approx(4.0e9, rel=1e-3)
    assert found[1] == pytest.approx(3.6e9, rel=1e-3)


def test_window_frequencies_eight_phases_too_short():
    time, phases = eight_phases()
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(time, phases, [(0.6e-9, 0.85e-9)])


def test_window_frequencies_one_phase_flat():
    time, phases = eight_phases()
    phases[5] = np.full_like(time, 0.35)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(time, phases, SHORT_WINDOWS)


def test_window_frequencies_phase_out_of_step():
    time, phases = eight_phases()
    phases[3] = 0.25 + 0.25 * np.sin(2 * np.pi * 3.8e9 * time)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(time, phases, SHORT_WINDOWS)


def test_window_means_known_rail():
    data = waves.read_wrdata(CASES / "tuning_two_windows.txt", NAMES)
    rails = tuning.window_means(data["time"], data["v(xring.vring)"], WINDOWS)
    assert rails == pytest.approx([0.48, 0.47], rel=1e-3)


def test_window_frequencies_stopped_short():
    data = waves.read_wrdata(CASES / "tuning_stopped_short.txt", NAMES)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(data["time"], [data["v(ph0)"]], WINDOWS)


def test_window_frequencies_no_swing():
    data = waves.read_wrdata(CASES / "tuning_no_swing.txt", NAMES)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(data["time"], [data["v(ph0)"]], WINDOWS)


def test_window_frequencies_too_few_edges():
    data = waves.read_wrdata(CASES / "tuning_two_windows.txt", NAMES)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(data["time"], [data["v(ph0)"]], [(0.6e-9, 0.85e-9)])


def test_window_frequencies_unsettled():
    time = np.arange(0, 1.5e-9, 1e-12)
    chirp = 2 * np.pi * (3.0e9 * time + 0.5e18 * time ** 2)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(time, [0.25 + 0.25 * np.sin(chirp)], [(0.2e-9, 1.5e-9)])


def test_run_pairs_skips_pairs_without_a_window(tmp_path, monkeypatch):
    monkeypatch.setattr(tuning, "simulate", lambda *args: CASES / "tuning_eight_phases.txt")
    env = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    pairs = [(5, 0.2), (6, 0.2), (7, 0.2)]
    rows = tuning.run_pairs(env, tmp_path, "bands0", pairs, [0.0, 0.35e-9, 0.4e-9], [0.6e-9, 0.0, 0.95e-9], 0.7, PLATES)
    assert [row[:2] for row in rows] == [(6, 0.2), (7, 0.2)]
    assert [row[2] for row in rows] == pytest.approx([4.0e9, 3.6e9], rel=1e-3)
    assert [row[3] for row in rows] == pytest.approx([0.48, 0.47], rel=1e-3)
    assert [row[4] for row in rows] == pytest.approx([1.2e-3, 1.1e-3], rel=1e-3)


def test_eight_phase_case_missing_column_fails():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "tuning_two_windows.txt", tuning.SAVED)


def test_garbled_waves_fail():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "tuning_garbled.txt", NAMES)


def test_missing_waves_fail():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "tuning_no_such_run.txt", NAMES)


# schedule and deck

def test_band_levels_scale_with_supply():
    assert tuning.band_levels(0.70) == pytest.approx([0.20, 0.325, 0.45])
    assert tuning.band_levels(0.665)[1] == pytest.approx(0.30875)


def test_level_major_enters_every_band_from_below():
    pairs, measured = tuning.level_major([5, 6], [0.2, 0.3])
    assert pairs == [(4, 0.2), (5, 0.2), (6, 0.2), (4, 0.3), (5, 0.3), (6, 0.3)]
    assert measured == [False, True, True, False, True, True]
    pairs, measured = tuning.level_major([9, 0, 20], [0.2])
    assert pairs == [(0, 0.2), (8, 0.2), (9, 0.2), (19, 0.2), (20, 0.2)]
    assert measured == [True, False, True, False, True]


def test_settles_by_kind_of_change():
    pairs = [(5, 0.2), (6, 0.2), (6, 0.3), (5, 0.3), (31, 0.3), (32, 0.3), (31, 0.3)]
    assert tuning.settles(pairs, first=1.0, band=0.1, level=0.4, carry=0.01) == pytest.approx(
        [1.0, 0.1, 0.4, 0.1, 0.1, 0.14, 0.1])


def test_timetable_windows():
    starts, windows = tuning.timetable([0.7e-9, 0.7e-9, 0.9e-9], [1e-9, 0.5e-9, 0.2e-9])
    assert starts == pytest.approx([0, 1.7e-9, 2.9e-9])
    assert windows[1] == pytest.approx((2.2e-9, 2.9e-9))
    assert windows[2] == pytest.approx((3.1e-9, 4.0e-9))


def test_window_lengths_hold_the_slow_periods():
    coarse = family((0, 32, 64), top=12e9)
    lengths = tuning.window_lengths([(0, 0.2), (64, 0.2)], coarse, PRESET)
    assert lengths[0] == tuning.WINDOW
    slow = 1 / tuning.frequency_at(coarse[64], PRESET)
    assert lengths[1] == pytest.approx(tuning.WINDOW_PERIODS * tuning.SLOW_MARGIN * slow)


def test_steps_changes_only_at_starts():
    text = tuning.steps([0, 1e-9, 2e-9], [0.2, 0.2, 0.3])
    assert text.startswith("pwl(0 0.2 ")
    assert "2e-09 0.2 2.02e-09 0.3" in text
    assert "1e-09" not in text and "1.98e-09" not in text


def test_deck_takes_models_from_the_header():
    env = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    text, windows = tuning.deck(env, [(33, 0.2), (33, 0.45)], [0.7e-9, 0.7e-9], [1e-9, 0.4e-9], 0.7, PLATES)
    assert '.include "header.spice"' in text
    assert ".pm" not in text and "/opt/" not in text
    assert windows[1] == pytest.approx((2.1e-9, 2.8e-9))
    assert "xphasegen" in text and "tap_dummy" in text
    assert all(name in text for name in tuning.SAVED)


# the controller's rule and the rows

def test_pick_fastest_band_not_above_target():
    curves = family(range(30, 40))
    target = tuning.frequency_at(curves[34], PRESET) * 1.001
    assert tuning.pick(curves, PRESET, target) == 34
    reordered = dict(reversed(list(curves.items())))
    assert tuning.pick(reordered, PRESET, target) == 34


def test_pick_none_below_slowest():
    curves = family(range(30, 40))
    assert tuning.pick(curves, PRESET, 1e9) is None


def test_coverage_continuous():
    curves = family(range(30, 66))
    low, high = tuning.coverage(curves, PRESET)
    assert low == pytest.approx(tuning.frequency_at(curves[65], PRESET), abs=1e6)
    assert high == pytest.approx(tuning.frequency_at(curves[30], PRESET), abs=1e6)


def test_coverage_stops_at_a_gap():
    gap = family(range(30, 66), gaps={band: 0.93 for band in range(50, 66)})
    low, high = tuning.coverage(gap, PRESET)
    top_of_slow = tuning.frequency_at(gap[50], tuning.CLAMP[1])
    assert low == pytest.approx(tuning.frequency_at(gap[49], PRESET), abs=1e6)
    assert top_of_slow < low


def test_coverage_fails_when_centre_uncovered():
    curves = family(range(0, 10))
    assert tuning.coverage(curves, PRESET) == (tuning.CENTRE_HZ, tuning.CENTRE_HZ)


def test_overlap_known_value():
    curves = family(range(30, 66))
    expected = 100 * ((1 - STEP) * np.exp(0.4 * 0.25) - 1)
    assert tuning.overlap(curves) == pytest.approx(expected, rel=1e-6)


def test_overlap_least_in_both_orders():
    for band in (40, 55):
        curves = family(range(30, 66), gaps={k: 0.95 for k in range(band, 66)})
        expected = 100 * (0.95 * (1 - STEP) * np.exp(0.4 * 0.25) - 1)
        assert tuning.overlap(curves) == pytest.approx(expected, rel=1e-6)


def test_fractional_gain_known_and_signed():
    levels = np.array([0.2, 0.3, 0.4])
    assert tuning.fractional_gains((levels, 4e9 * np.exp(0.4 * levels))) == pytest.approx([0.4, 0.4])
    falling = tuning.fractional_gains((levels, np.array([4.5e9, 4.537e9, 4.493e9])))
    assert falling[1] < 0 < falling[0]


def test_lock_voltage_interpolates_and_extrapolates():
    levels = np.array([0.2, 0.325, 0.45])
    curve = (levels, np.array([4.0e9, 4.2e9, 4.4e9]))
    assert tuning.lock_voltage(curve, 4.3e9, 0.325) == pytest.approx(0.3875)
    assert tuning.lock_voltage(curve, 4.6e9, 0.325) == pytest.approx(0.575)
    assert tuning.lock_voltage((levels, np.array([4.0e9, 4.2e9, 4.1e9])), 4.15e9, 0.325) == float("inf")


def test_lock_voltage_max_known():
    curves = family(range(30, 66))
    expected = PRESET + np.log(1 / (1 - STEP)) / 0.4
    assert tuning.lock_voltage_max(curves, PRESET) == pytest.approx(expected, abs=2e-3)


def test_bands_in_use_span_the_range():
    curves = family(range(30, 66))
    use = tuning.bands_in_use(curves, PRESET)
    assert tuning.frequency_at(curves[use[0]], PRESET) <= tuning.HIGH_HZ < tuning.frequency_at(curves[use[0] - 1], PRESET)
    assert tuning.frequency_at(curves[use[-1]], PRESET) <= tuning.LOW_HZ


def test_largest_step_both_orders():
    for band in (40, 55):
        curves = family(range(30, 66), gaps={k: 0.98 for k in range(band, 66)})
        use = tuning.bands_in_use(curves, PRESET)
        assert tuning.largest_step(curves, use, PRESET) == pytest.approx(1 / (0.98 * (1 - STEP)) - 1, rel=1e-6)


def test_hold_range_follows_a_shift():
    levels = np.array(tuning.band_levels(0.70))
    search = (levels, 4e9 * np.exp(0.4 * levels))
    slower = (levels, 0.96 * 4e9 * np.exp(0.4 * levels))
    low, high = tuning.hold_range(search, slower, PRESET, STEP)
    shift = -np.log(0.96) / 0.4
    assert low == pytest.approx(PRESET + shift, abs=1e-3)
    assert high == pytest.approx(PRESET + np.log(1 + STEP) / 0.4 + shift, abs=1e-3)
    low, high = tuning.hold_range(slower, search, PRESET, STEP)
    assert low == pytest.approx(PRESET - shift, abs=1e-3)


def test_band_set_brackets_the_range():
    for slope in (2.45e-12, 1.2e-12):
        exact = linear_family(range(128), slope=slope)
        bands = tuning.band_set({band: exact[band] for band in tuning.COARSE_BANDS}, PRESET)
        first, last = tuning.ends(exact, PRESET)
        assert bands[0] <= first and bands[-1] >= last
        assert first - bands[0] <= 1 and bands[-1] - last <= 1


def test_band_set_rejects_unordered_coarse_bands():
    exact = linear_family(range(128))
    with pytest.raises(tuning.BenchError):
        tuning.band_set({0: exact[64], 64: exact[0], 127: exact[127]}, PRESET)


def test_ends_one_beyond_the_bands_in_use():
    curves = family(range(20, 70))
    use = tuning.bands_in_use(curves, PRESET)
    assert tuning.ends(curves, PRESET) == (use[0] - 1, use[-1] + 1)


def test_widen_adds_one_band_beyond_each_end():
    exact = family(range(20, 70))
    first, last = tuning.ends(exact, PRESET)
    assert tuning.widen({band: exact[band] for band in range(first + 1, last)}, PRESET) == [first, last]
    assert tuning.widen({band: exact[band] for band in range(first, last)}, PRESET) == [last]
    assert tuning.widen({band: exact[band] for band in range(first + 1, last + 1)}, PRESET) == [first]
    assert tuning.widen({band: exact[band] for band in range(first, last + 1)}, PRESET) == []


def test_widen_goes_slower_when_no_band_reaches_the_bottom():
    exact = family(range(20, 70))
    first, last = tuning.ends(exact, PRESET)
    assert tuning.widen({band: exact[band] for band in range(first, last - 4)}, PRESET) == [last - 4]


def test_row_bands_drop_extra_bands():
    exact = family(range(10, 90))
    first, last = tuning.ends(exact, PRESET)
    kept = tuning.row_bands(exact, PRESET)
    assert sorted(kept) == list(range(first, last + 1))
    assert tuning.coverage(kept, PRESET) == tuning.coverage({band: exact[band] for band in kept}, PRESET)
    assert tuning.coverage(kept, PRESET)[1] == pytest.approx(tuning.frequency_at(exact[first], PRESET), abs=1e6)


# result table

def test_table_round_trip(tmp_path):
    rows = [(33, 0.2, 4.1e9, 0.48, 1.2e-3), (34, 0.2, 4.05e9, 0.479, 1.2e-3)]
    tuning.write_table(tmp_path / "tuning.csv", rows)
    found = tuning.read_table(tmp_path / "tuning.csv")
    assert [row[0] for row in found] == [33, 34]
    assert np.array([row[1:] for row in found]) == pytest.approx(np.array([row[1:] for row in rows]))


def test_table_case_reads():
    rows = tuning.read_table(CASES / "tuning_table.csv")
    assert rows[0][0] == 33 and rows[0][2] == pytest.approx(4.1e9)


@pytest.mark.parametrize("name", ["tuning_table_garbled.csv", "tuning_table_short_line.csv", "tuning_no_such_table.csv"])
def test_table_rejects(name):
    with pytest.raises((ValueError, OSError)):
        tuning.read_table(CASES / name)


# node levels

CELLS = (CASES / "tuning_cells.spice").read_text()
NODE_GROUPS = {"bank": ["xring.xbank0.bot0"], "corrector": ["xphasegen.xdcc0.m"]}


def test_internal_nets_leave_out_ports():
    assert tuning.internal_nets(CELLS, "capbank") == ["bot0", "bot1", "hold0", "vmid"]
    assert tuning.internal_nets(CELLS, "dcc") == ["m", "n1"]
    assert tuning.internal_nets(CELLS, "phbuf") == []


def test_internal_nets_missing_cell_fails():
    with pytest.raises(ValueError):
        tuning.internal_nets(CELLS, "ring_stage")


def test_internal_nets_unknown_device_fails():
    with pytest.raises(ValueError):
        tuning.internal_nets(CELLS, "odd")


def test_node_groups_name_every_instance():
    groups = tuning.node_groups(CELLS)
    assert len(groups["bank"]) == 4 * tuning.PHASES
    assert "xring.xbank7.vmid" in groups["bank"]
    assert "xphasegen.xdcc3.n1" in groups["corrector"]
    assert {"tap", "xphasegen.tap7", "xphasegen.clkb0", "clk5"} <= set(groups["corrector"])
    assert not set(groups["bank"]) & set(groups["corrector"])


def node_case():
    names = [f"v({names[0]})" for names in NODE_GROUPS.values()]
    data = waves.read_wrdata(CASES / "tuning_eight_phases_nodes.txt", names)
    return data["time"], {node: data[f"v({node})"] for names in NODE_GROUPS.values() for node in names}


def test_node_extremes_known_levels():
    time, found = node_case()
    low, low_node, high, high_node = tuning.node_extremes(time, found, [SHORT_WINDOWS[0]])
    assert (low, high) == pytest.approx((-0.12, 0.66), abs=2e-3)
    assert low_node == high_node == "xphasegen.xdcc0.m"
    low, low_node, high, high_node = tuning.node_extremes(time, found, [SHORT_WINDOWS[1]])
    assert (low, high) == pytest.approx((-0.10, 0.72), abs=2e-3)
    assert (low_node, high_node) == ("xring.xbank0.bot0", "xphasegen.xdcc0.m")


def test_node_extremes_over_both_windows_in_either_order():
    time, found = node_case()
    for windows in (SHORT_WINDOWS, SHORT_WINDOWS[::-1]):
        low, low_node, high, high_node = tuning.node_extremes(time, found, windows)
        assert (low, high) == pytest.approx((-0.12, 0.72), abs=2e-3)
        assert (low_node, high_node) == ("xphasegen.xdcc0.m", "xphasegen.xdcc0.m")
    reordered = dict(reversed(list(found.items())))
    low, low_node, high, high_node = tuning.node_extremes(time, reordered, [SHORT_WINDOWS[1]])
    assert (low, high) == pytest.approx((-0.10, 0.72), abs=2e-3)
    assert (low_node, high_node) == ("xring.xbank0.bot0", "xphasegen.xdcc0.m")


def test_node_extremes_window_past_the_run_fails():
    time, found = node_case()
    with pytest.raises(tuning.BenchError):
        tuning.node_extremes(time, found, [(2.3e-9, 2.7e-9)])


def test_node_extremes_no_nodes_fails():
    time, _ = node_case()
    with pytest.raises(tuning.BenchError):
        tuning.node_extremes(time, {}, SHORT_WINDOWS)


def test_node_extremes_not_finite_fails():
    time, found = node_case()
    found["xring.xbank0.bot0"] = found["xring.xbank0.bot0"].copy()
    found["xring.xbank0.bot0"][200] = np.nan
    with pytest.raises(tuning.BenchError):
        tuning.node_extremes(time, found, SHORT_WINDOWS)


def run_with_nodes(tmp_path, monkeypatch, nodes_text):
    shutil.copy(CASES / "tuning_eight_phases.txt", tmp_path / "bands0.txt")
    if nodes_text is not None:
        (tmp_path / "bands0_nodes.txt").write_text(nodes_text)
    monkeypatch.setattr(tuning, "simulate", lambda *args: tmp_path / "bands0.txt")
    env = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    levels = {}
    rows = tuning.run_pairs(env, tmp_path, "bands0", [(5, 0.2), (6, 0.2), (7, 0.2)], [0.0, 0.35e-9, 0.4e-9],
                            [0.6e-9, 0.0, 0.95e-9], 0.7, PLATES, groups=NODE_GROUPS, levels=levels)
    return rows, levels


def test_run_pairs_keeps_node_levels_by_window(tmp_path, monkeypatch):
    rows, levels = run_with_nodes(tmp_path, monkeypatch, (CASES / "tuning_eight_phases_nodes.txt").read_text())
    assert [row[:2] for row in rows] == [(6, 0.2), (7, 0.2)]
    assert sorted(levels) == [(6, 0.2), (7, 0.2)]
    assert levels[(6, 0.2)][0]["bank"][0] == pytest.approx(0.10, abs=2e-3)
    assert levels[(7, 0.2)][0]["bank"][0] == pytest.approx(-0.10, abs=2e-3)
    assert levels[(7, 0.2)][0]["corrector"][2] == pytest.approx(0.72, abs=2e-3)


def test_run_pairs_without_node_waves_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        run_with_nodes(tmp_path, monkeypatch, None)


def test_run_pairs_with_garbled_node_waves_fails(tmp_path, monkeypatch):
    lines = (CASES / "tuning_eight_phases_nodes.txt").read_text().splitlines(keepends=True)
    lines[300] = lines[300].replace("e", "x", 1)
    with pytest.raises(ValueError):
        run_with_nodes(tmp_path, monkeypatch, "".join(lines))


def test_run_pairs_with_a_node_missing_fails(tmp_path, monkeypatch):
    lines = (CASES / "tuning_eight_phases_nodes.txt").read_text().splitlines()
    text = "\n".join(" ".join(line.split()[:2]) for line in lines) + "\n"
    with pytest.raises(ValueError):
        run_with_nodes(tmp_path, monkeypatch, text)


def test_node_levels_pick_the_bands_asked_for():
    levels = {(0, 0.3): [{"bank": (-0.01, "b0", 0.55, "b1")}],
              (6, 0.2): [{"bank": (-0.08, "b2", 0.52, "b3")}],
              (7, 0.2): [{"bank": (-0.03, "b4", 0.61, "b5")}],
              (30, 0.2): [{"bank": (-0.30, "b6", 0.69, "b7")}]}
    assert tuning.node_levels(levels, {0}) == {"bank": (-0.01, "b0", (0, 0.3), 0.55, "b1", (0, 0.3))}
    for bands in ({0, 6, 7}, {7, 6, 0}):
        assert tuning.node_levels(levels, bands) == {"bank": (-0.08, "b2", (6, 0.2), 0.61, "b5", (7, 0.2))}
    assert tuning.node_levels(dict(reversed(list(levels.items()))), {6, 7}) == \
        {"bank": (-0.08, "b2", (6, 0.2), 0.61, "b5", (7, 0.2))}


def test_node_levels_without_the_bands_fails():
    with pytest.raises(tuning.BenchError):
        tuning.node_levels({(6, 0.2): [{"bank": (-0.08, "b2", 0.52, "b3")}]}, {40})


def test_plate_start_sets_the_midpoints_and_the_off_plates():
    levels = tuning.plate_start(0b0000101, 0.7, PLATES)
    assert len(levels) == 6 * tuning.PHASES
    # 0.35 V plus 0.8 of the phase's distance from its mean, 0.245 V
    assert "v(xring.xbank0.bot1)=0.714" in levels and "v(xring.xbank4.bot1)=0.154" in levels
    assert "v(xring.xbank7.vmid)=0.35" in levels
    assert not any(".bot0)" in level or ".bot2)" in level for level in levels)


def test_deck_saves_and_writes_the_nodes():
    env = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    text, _ = tuning.deck(env, [(3, 0.2), (3, 0.45)], [0.7e-9, 0.7e-9], [1e-9, 0.4e-9], 0.7, PLATES,
                          nodes=["xring.xbank2.vmid"])
    assert "v(xring.xbank2.vmid)" in text.split(".save", 1)[1].splitlines()[0]
    assert "wrdata nodes.txt v(xring.xbank2.vmid)" in text
    assert ".ic v(xring.xbank0.bot6)=0.714" in text and "bot0)=" not in text


# plate hold and recovery

HEADER = (CASES / "tuning_header.spice").read_text()
PROJECT = ".param cwire=0.15f\n"
RECOVERY_PLATES = {0: (0.5e-9, 0.8), 1: (0.25e-9, 0.8)}
# bit 0 off at 0.6 ns and on at 1.5 ns, bit 1 on at 0.6 ns and off at 1.9 ns, as in the recovery case
RECOVERY_PAIRS = [(1, 0.2), (2, 0.2), (2, 0.2), (3, 0.2), (1, 0.2)]
RECOVERY_STARTS = [0.0, 0.6e-9, 0.95e-9, 1.5e-9, 1.9e-9]
RECOVERY_NODES = [f"xring.xbank{bank}.bot{bit}" for bank in range(tuning.PHASES) for bit in (0, 1)]


@pytest.mark.parametrize("text, value", [("{2meg*rscale}", 2.4e6), ("0.656f", 6.56e-16), ("100k", 1e5),
                                         ("'9.18e-16*4 '", 3.672e-15), ("{cwire*cscale}", 3.6e-16), ("68n", 6.8e-8),
                                         ("1.5m", 1.5e-3)])
def test_spice_value_known(text, value):
    assert tuning.spice_value(text, {"rscale": 1.2, "cscale": 1.2, "cwire": 3e-16}) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("text", ["{2meg*rsclae}", "{2meg+rscale}", "two", ""])
def test_spice_value_garbled_fails(text):
    with pytest.raises(ValueError):
        tuning.spice_value(text, {"rscale": 1.2})


def test_parameters_later_text_wins():
    known = tuning.parameters(PROJECT, HEADER)
    assert known == pytest.approx({"cwire": 3e-16, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2})
    assert tuning.parameters(HEADER, PROJECT)["cwire"] == pytest.approx(1.5e-16)


def test_plate_constants_known():
    plates = tuning.plate_constants(CELLS, "capbank", tuning.parameters(PROJECT, HEADER), bits=1)
    # 2.4 Mohm times 0.7872 fF of bank capacitor and 0.36 fF of wire
    assert plates[0][0] == pytest.approx(2.4e6 * 1.1472e-15, rel=1e-9)
    assert plates[0][1] == pytest.approx(0.7872 / 1.1472, rel=1e-9)


def test_plate_constants_without_a_hold_fails():
    with pytest.raises(ValueError):
        tuning.plate_constants(CELLS, "capbank", tuning.parameters(PROJECT, HEADER), bits=2)


def test_plate_constants_unknown_parameter_fails():
    with pytest.raises(ValueError):
        tuning.plate_constants(CELLS, "capbank", tuning.parameters(PROJECT), bits=1)


def test_switch_events_known():
    events = tuning.switch_events(RECOVERY_PAIRS, RECOVERY_STARTS)
    assert events == [(0.6e-9, 0, False), (0.6e-9, 1, True), (1.5e-9, 0, True), (1.9e-9, 1, False)]


@pytest.mark.parametrize("start, bits", [(0.5e-9, set()), (1.0e-9, {0}), (1.6e-9, set()), (2.0e-9, {1}),
                                         (3.0e-9, {1}), (3.2e-9, set())])
def test_recovering_within_five_time_constants(start, bits):
    events = tuning.switch_events(RECOVERY_PAIRS, RECOVERY_STARTS)
    assert tuning.recovering(events, RECOVERY_PLATES, start) == bits
    assert tuning.recovering(events[::-1], RECOVERY_PLATES, start) == bits


def recovery_case():
    data = waves.read_wrdata(CASES / "tuning_plate_recovery.txt", [f"v({node})" for node in RECOVERY_NODES])
    return data["time"], {node: data[f"v({node})"] for node in RECOVERY_NODES}


def test_plate_recovery_known_in_either_order():
    time, found = recovery_case()
    events = tuning.switch_events(RECOVERY_PAIRS, RECOVERY_STARTS)
    for order in (events, events[::-1]):
        low, node, seconds = tuning.plate_recovery(time, found, order)
        # bank 6's bit 1 falls to 0.35 - 0.7 V, and bank 3's bit 0 stays below -0.05 V for 0.5 ns ln(0.6 / 0.4)
        assert low == pytest.approx(-0.35, abs=1e-6)
        assert node == "xring.xbank6.bot1"
        assert seconds == pytest.approx(0.5e-9 * np.log(1.5), abs=5e-12)


def test_plate_recovery_stops_at_the_turn_on():
    time, found = recovery_case()
    events = [event for event in tuning.switch_events(RECOVERY_PAIRS, RECOVERY_STARTS) if event[1] == 0]
    low, node, seconds = tuning.plate_recovery(time, found, events)
    assert (low, node) == (pytest.approx(-0.25, abs=1e-6), "xring.xbank3.bot0")
    assert seconds == pytest.approx(0.5e-9 * np.log(1.5), abs=5e-12)
    assert tuning.plate_recovery(time, found, events[1:]) is None


def test_plate_recovery_missing_plate_fails():
    time, found = recovery_case()
    del found["xring.xbank5.bot1"]
    with pytest.raises(tuning.BenchError):
        tuning.plate_recovery(time, found, tuning.switch_events(RECOVERY_PAIRS, RECOVERY_STARTS))


def test_plate_recovery_not_finite_fails():
    time, found = recovery_case()
    found["xring.xbank2.bot0"] = found["xring.xbank2.bot0"].copy()
    found["xring.xbank2.bot0"][200] = np.inf
    with pytest.raises(tuning.BenchError):
        tuning.plate_recovery(time, found, tuning.switch_events(RECOVERY_PAIRS, RECOVERY_STARTS))


def test_run_pairs_leaves_out_recovering_plates(tmp_path, monkeypatch):
    shutil.copy(CASES / "tuning_eight_phases.txt", tmp_path / "bands0.txt")
    shutil.copy(CASES / "tuning_plate_recovery.txt", tmp_path / "bands0_nodes.txt")
    monkeypatch.setattr(tuning, "simulate", lambda *args: tmp_path / "bands0.txt")
    env = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    levels, recoveries = {}, []
    rows = tuning.run_pairs(env, tmp_path, "bands0", RECOVERY_PAIRS, [0.0, 0.35e-9, 0.0, 0.0, 0.4e-9],
                            [0.6e-9, 0.0, 0.55e-9, 0.4e-9, 0.0], 0.7, RECOVERY_PLATES, groups={"bank": RECOVERY_NODES},
                            levels=levels, recoveries=recoveries)
    assert [row[:2] for row in rows] == [(2, 0.2), (1, 0.2)]
    # bit 0 is left out of the first window, where bit 1 is on at 0.1 V, and bit 1 out of the second
    assert levels[(2, 0.2)][0]["bank"][:2] == (pytest.approx(0.10), "xring.xbank0.bot1")
    assert levels[(1, 0.2)][0]["bank"][:2] == (pytest.approx(-0.40), "xring.xbank0.bot0")
    assert len(recoveries) == 1 and recoveries[0][:2] == (pytest.approx(-0.35, abs=1e-6), "xring.xbank6.bot1")
