import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll import extract  # noqa: E402

CASES = ROOT / "tests" / "cases"


def admittance_table(path):
    table = np.loadtxt(path, skiprows=1)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def test_filter_fit_known_network():
    f = np.geomspace(1e3, 1e10, 141)
    r, c1, c2 = extract.fit_filter(f, extract.filter_admittance(3.6e3, 43e-12, 1.43e-12, f))
    assert r == pytest.approx(3.6e3, rel=1e-4)
    assert c1 == pytest.approx(43e-12, rel=1e-4)
    assert c2 == pytest.approx(1.43e-12, rel=1e-4)


def test_filter_fit_small_resistor():
    f = np.geomspace(1e3, 1e10, 141)
    r, c1, c2 = extract.fit_filter(f, extract.filter_admittance(360, 43e-12, 1.43e-12, f))
    assert r == pytest.approx(360, rel=1e-4)
    assert c1 == pytest.approx(43e-12, rel=1e-4)


def test_filter_fit_from_ngspice_table(tmp_path):
    # ac run of 3.6k, 43p and 1.43p in ngspice, written by wrdata
    deck = tmp_path / "model_filter_ac.sp"
    deck.write_text((CASES / "model_filter_ac.sp").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and (tmp_path / "model_filter_ac.txt").exists(), result.stdout[-2000:]
    f, y = admittance_table(tmp_path / "model_filter_ac.txt")
    r, c1, c2 = extract.fit_filter(f, y)
    assert r == pytest.approx(3.6e3, rel=1e-3)
    assert c1 == pytest.approx(43e-12, rel=1e-3)
    assert c2 == pytest.approx(1.43e-12, rel=1e-3)


def test_filter_fit_refuses_other_network():
    f = np.geomspace(1e3, 1e10, 141)
    s = 2j * math.pi * f
    # a plain rc in series has no parallel capacitor and no low-frequency capacitance to match
    y = 1 / (1e3 + 1 / (s * 10e-12)) + 1 / 50e3
    with pytest.raises(ValueError):
        extract.fit_filter(f, y)


@pytest.mark.parametrize("bad", ["nan", "short", "unsorted"])
def test_filter_fit_refuses_garbled_input(bad):
    f = np.geomspace(1e3, 1e10, 141)
    y = extract.filter_admittance(3.6e3, 43e-12, 1.43e-12, f)
    if bad == "nan":
        y[10] = np.nan
    elif bad == "short":
        f, y = f[:4], y[:4]
    else:
        f = f[::-1]
    with pytest.raises(ValueError):
        extract.fit_filter(f, y)


def test_lock_point_of_a_linear_oscillator():
    v = np.array([0.325, 0.345, 0.365, 0.385, 0.405])
    f = 4.4e9 * (1 + 0.4 * (v - 0.325))
    vlock, gain = extract.lock_point(v, f, 4.5e9)
    assert vlock == pytest.approx(0.325 + (4.5 / 4.4 - 1) / 0.4, abs=1e-9)
    assert gain == pytest.approx(0.4 * 4.4 / 4.5, rel=1e-9)


def test_lock_point_follows_the_local_slope():
    v = np.linspace(0.30, 0.40, 6)
    f = 4.0e9 * np.exp(0.6 * (v - 0.30))
    vlock, gain = extract.lock_point(v, f, 4.1e9)
    assert vlock == pytest.approx(0.30 + math.log(4.1 / 4.0) / 0.6, abs=1e-4)
    assert gain == pytest.approx(0.6, rel=0.01)


def test_lock_point_refuses_unreached_target_and_falling_gain():
    v = np.array([0.30, 0.32, 0.34, 0.36])
    with pytest.raises(ValueError):
        extract.lock_point(v, 4e9 * (1 + 0.4 * (v - 0.3)), 5e9)
    with pytest.raises(ValueError):
        extract.lock_point(v, np.array([4.5e9, 4.4e9, 4.3e9, 4.2e9]), 4.35e9)


def test_search_band_matches_the_rule():
    table = 6e9 * 0.99 ** np.arange(128)
    target = 4.5e9
    band, read = extract.search_band(lambda code: table[code], target)
    assert table[band] <= target < table[band - 1]
    assert [code for code, _ in read][:2] == [64, 32]
    assert len(read) == 7


def test_search_band_refuses_out_of_range():
    with pytest.raises(ValueError):
        extract.search_band(lambda code: 9e9, 4.5e9)
    with pytest.raises(ValueError):
        extract.search_band(lambda code: 1e9, 4.5e9)


def decaying(cycles, start, tau, step):
    errors = np.zeros(cycles)
    errors[start:] = step * np.exp(-np.arange(cycles - start) / tau)
    return errors


def test_lock_time_of_an_exponential():
    errors = decaying(600, 100, 50.0, 50e-12)
    expected = math.ceil(50.0 * math.log(50e-12 / 5e-12))
    assert extract.lock_time(errors, 100, 4e-9) == pytest.approx(expected * 4e-9)


def test_lock_time_counts_a_late_excursion():
    errors = decaying(600, 100, 50.0, 50e-12)
    errors[400] = -6e-12
    assert extract.lock_time(errors, 100, 4e-9) == pytest.approx(301 * 4e-9)


def test_lock_time_fails_out_of_lock_and_with_missing_edges():
    errors = decaying(600, 100, 50.0, 50e-12)
    errors[-3] = 20e-12
    with pytest.raises(ValueError):
        extract.lock_time(errors, 100, 4e-9)
    errors = decaying(600, 100, 50.0, 50e-12)
    errors[-1] = np.nan
    with pytest.raises(ValueError):
        extract.lock_time(errors, 100, 4e-9)


def test_pump_currents_from_two_offsets():
    up, down = 85e-6, 90e-6
    widths = [(386e-12, 86e-12), (86e-12, 386e-12)]
    charges = [up * w_up - down * w_down for w_up, w_down in widths]
    assert extract.pump_currents(widths, charges) == pytest.approx((up, down), rel=1e-9)
    assert extract.pump_currents(widths[::-1], charges[::-1]) == pytest.approx((up, down), rel=1e-9)


def test_pump_currents_refuse_bad_cases():
    with pytest.raises(ValueError):
        extract.pump_currents([(386e-12, 86e-12), (772e-12, 172e-12)], [2e-14, 4e-14])
    with pytest.raises(ValueError):
        extract.pump_currents([(386e-12, 86e-12)], [2e-14])
    with pytest.raises(ValueError):
        extract.pump_currents([(386e-12, 86e-12), (86e-12, 386e-12)], [-4e-14, 4e-14])
    with pytest.raises(ValueError):
        extract.pump_currents([(386e-12, np.nan), (86e-12, 386e-12)], [2e-14, -2e-14])


def test_loop_rows_pick_the_worst_in_either_order():
    first = {"bw": 5e6, "pm": 60.0, "k": 30e6}
    second = {"bw": 9e6, "pm": 57.0, "k": 36e6}
    for rows in ({14: first, 18: second}, {14: second, 18: first}):
        result = extract.loop_rows(rows)
        assert result["bw_min"] == 5e6
        assert result["bw_max"] == 9e6
        assert result["pm_min"] == 57.0
        assert result["spread"] == pytest.approx(0.2)


def test_loop_rows_refuse_missing_figures():
    with pytest.raises(ValueError):
        extract.loop_rows({})
    with pytest.raises((ValueError, KeyError)):
        extract.loop_rows({14: {"bw": 5e6, "pm": 60.0}})
    with pytest.raises(ValueError):
        extract.loop_rows({14: {"bw": math.nan, "pm": 60.0, "k": 1.0}})


def test_pump_charges_from_three_offsets():
    up, down, extra = 60e-6, 57e-6, -0.2e-15
    widths = np.array([(136e-12, 86e-12), (86e-12, 136e-12), (86e-12, 86e-12)])
    charges = up * widths[:, 0] - down * widths[:, 1] + extra
    assert extract.pump_charges(widths, charges) == pytest.approx((up, down, extra), rel=1e-9)
    assert extract.pump_charges(widths[::-1], charges[::-1]) == pytest.approx((up, down, extra), rel=1e-9)
    # the same charges read with the extra charge left out give other currents, which is why it is fitted
    assert extract.pump_currents(widths[:2], charges[:2])[0] != pytest.approx(up, rel=1e-3)


def test_pump_charges_refuse_bad_cases():
    widths = [(136e-12, 86e-12), (86e-12, 136e-12), (86e-12, 86e-12)]
    with pytest.raises(ValueError):
        extract.pump_charges(widths[:2], [1e-15, -1e-15])
    with pytest.raises(ValueError):
        extract.pump_charges([(136e-12, 86e-12), (136e-12, 86e-12), (272e-12, 172e-12)], [1e-15, 1e-15, 2e-15])
    with pytest.raises(ValueError):
        extract.pump_charges(widths, [1e-15, np.nan, 0.0])
    with pytest.raises(ValueError):
        extract.pump_charges(widths, [-3e-15, 3e-15, 0.0])
