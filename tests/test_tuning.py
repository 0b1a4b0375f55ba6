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
PRESET = 0.325
STEP = 0.011


def family(bands, gain=0.4, top=6.5e9, step=STEP, gaps=None):
    """Curves f = top (1 - step)^band exp(gain (v - preset)) at the five control voltages of 0.70 V."""
    levels = np.array(tuning.control_levels(0.70))
    curves = {}
    for band in bands:
        scale = top * (1 - step) ** band * (gaps or {}).get(band, 1.0)
        curves[band] = (levels, scale * np.exp(gain * (levels - PRESET)))
    return curves


# frequency windows

def test_window_frequencies_known_signal():
    data = waves.read_wrdata(CASES / "tuning_two_windows.txt", NAMES)
    found = tuning.window_frequencies(data["time"], data["v(ph0)"], WINDOWS)
    assert found[0] == pytest.approx(4.0e9, rel=1e-3)
    assert found[1] == pytest.approx(3.6e9, rel=1e-3)


def test_window_means_known_rail():
    data = waves.read_wrdata(CASES / "tuning_two_windows.txt", NAMES)
    rails = tuning.window_means(data["time"], data["v(xring.vring)"], WINDOWS)
    assert rails == pytest.approx([0.48, 0.47], rel=1e-3)


def test_window_frequencies_stopped_short():
    data = waves.read_wrdata(CASES / "tuning_stopped_short.txt", NAMES)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(data["time"], data["v(ph0)"], WINDOWS)


def test_window_frequencies_no_swing():
    data = waves.read_wrdata(CASES / "tuning_no_swing.txt", NAMES)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(data["time"], data["v(ph0)"], WINDOWS)


def test_window_frequencies_too_few_edges():
    data = waves.read_wrdata(CASES / "tuning_two_windows.txt", NAMES)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(data["time"], data["v(ph0)"], [(0.6e-9, 0.85e-9)])


def test_window_frequencies_unsettled():
    time = np.arange(0, 1.5e-9, 1e-12)
    chirp = 2 * np.pi * (3.0e9 * time + 0.5e18 * time ** 2)
    with pytest.raises(tuning.BenchError):
        tuning.window_frequencies(time, 0.25 + 0.25 * np.sin(chirp), [(0.2e-9, 1.5e-9)])


def test_garbled_waves_fail():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "tuning_garbled.txt", NAMES)


def test_missing_waves_fail():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "tuning_no_such_run.txt", NAMES)


# schedule and deck

def test_control_levels_scale_with_supply():
    assert tuning.control_levels(0.70) == pytest.approx([0.20, 0.2625, 0.325, 0.3875, 0.45])
    assert tuning.control_levels(0.665)[2] == pytest.approx(0.30875)


def test_serpentine_alternates():
    assert tuning.serpentine([5, 6], [0.2, 0.3]) == [(5, 0.2), (5, 0.3), (6, 0.3), (6, 0.2)]


def test_timetable_windows():
    starts, windows = tuning.timetable([0.7e-9, 0.7e-9, 0.9e-9], 1e-9, 0.5e-9)
    assert starts == pytest.approx([0, 1.7e-9, 2.9e-9])
    assert windows[2] == pytest.approx((3.4e-9, 4.3e-9))


def test_window_lengths_hold_two_slow_periods():
    coarse = family((0, 32, 64))
    lengths = tuning.window_lengths([(0, 0.2), (64, 0.2)], coarse, PRESET)
    assert lengths[0] == tuning.WINDOW
    slow = 1 / tuning.frequency_at(coarse[64], PRESET)
    assert lengths[1] == pytest.approx(2 * tuning.SLOW_MARGIN * slow)


def test_steps_changes_only_at_starts():
    text = tuning.steps([0, 1e-9, 2e-9], [0.2, 0.2, 0.3])
    assert text.startswith("pwl(0 0.2 ")
    assert "1.98e-09 0.2 2e-09 0.3" in text
    assert "1e-09" not in text


def test_deck_takes_models_from_the_header():
    env = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt"}
    text, windows = tuning.deck(env, [(33, 0.2), (33, 0.45)], [0.7e-9, 0.7e-9], 0.7)
    assert '.include "header.spice"' in text
    assert ".pm" not in text and "/opt/" not in text
    assert len(windows) == 2
    assert "xphasegen" in text and "tap_dummy" in text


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
    levels = np.array(tuning.control_levels(0.70))
    search = (levels, 4e9 * np.exp(0.4 * levels))
    slower = (levels, 0.96 * 4e9 * np.exp(0.4 * levels))
    low, high = tuning.hold_range(search, slower, PRESET, STEP)
    shift = -np.log(0.96) / 0.4
    assert low == pytest.approx(PRESET + shift, abs=1e-3)
    assert high == pytest.approx(PRESET + np.log(1 + STEP) / 0.4 + shift, abs=1e-3)
    low, high = tuning.hold_range(slower, search, PRESET, STEP)
    assert low == pytest.approx(PRESET - shift, abs=1e-3)


def test_band_set_brackets_the_range():
    coarse = family((0, 32, 64, 96, 127))
    bands = tuning.band_set(coarse, PRESET)
    exact = family(range(128))
    assert tuning.frequency_at(exact[bands[0]], PRESET) > tuning.HIGH_HZ
    assert tuning.frequency_at(exact[bands[-1]], PRESET) < tuning.LOW_HZ


def test_widen_adds_missing_ends():
    curves = family(range(36, 55))
    assert tuning.widen(curves, PRESET) == [34, 35, 55, 56]
    assert tuning.widen(family(range(30, 66)), PRESET) == []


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
