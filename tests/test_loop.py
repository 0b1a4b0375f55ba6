import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxpll.measure import agreement_pct, correction_right, count_cycles, ramp_rc_delay, tail_drift, whole_crossings

# loaded by path, because model/loop.py holds the loop equations under the same module name
_SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "bench" / "loop.py")
loop = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop)

PERIOD = 4e-9
RATIO = 18


# settling drift

def test_tail_drift_known_step():
    errors = np.r_[np.full(30, 3e-12), np.full(10, 3.5e-12)]
    assert tail_drift(errors) == pytest.approx(0.5e-12)
    assert tail_drift(2 * errors) == pytest.approx(1e-12)


def test_tail_drift_either_direction():
    rising = np.r_[np.full(10, 1e-12), np.full(10, 2e-12)]
    assert tail_drift(rising) == pytest.approx(tail_drift(rising[::-1]))


@pytest.mark.parametrize("errors", [np.zeros(19), np.r_[np.zeros(19), np.nan], np.r_[np.nan, np.zeros(19)]])
def test_tail_drift_rejects(errors):
    with pytest.raises(ValueError):
        tail_drift(errors)


# right count

def divided(cycles, ratio, lag=50e-12):
    """Reference, feedback and clock edges of a divider that divides exactly by ratio, with a 4.5 GHz clock."""
    ref = np.arange(1, cycles + 1) * PERIOD
    clock = np.arange(-ratio, (cycles + 2) * ratio) * PERIOD / RATIO + ref[0] + lag - 3e-12
    fb = clock[::ratio] + 3e-12
    return ref, fb, clock


def test_count_cycles_all_right():
    ref, fb, clock = divided(10, RATIO)
    assert count_cycles(ref, fb, clock, PERIOD, RATIO) == 10


def test_count_cycles_wrong_ratio():
    ref, fb, clock = divided(10, RATIO)
    assert count_cycles(ref, fb, clock, PERIOD, RATIO // 2) == 0
    ref, fb, clock = divided(10, RATIO // 2)
    assert count_cycles(ref, fb, clock, PERIOD, RATIO) == 0


def test_count_cycles_missing_clock():
    ref, fb, clock = divided(10, RATIO)
    clock = np.delete(clock, 5 * RATIO + 7)
    assert count_cycles(ref, fb, clock, PERIOD, RATIO) == 9


def test_count_cycles_extra_and_missing_edge():
    ref, fb, clock = divided(10, RATIO)
    assert count_cycles(ref, np.sort(np.r_[fb, ref[4] + 1e-9]), clock, PERIOD, RATIO) == 9
    assert count_cycles(ref, np.delete(fb, 6), clock, PERIOD, RATIO) == 8


def test_count_cycles_needs_reference():
    with pytest.raises(ValueError):
        count_cycles([], [1e-9], [1e-9], PERIOD, RATIO)


# correction sign

def test_correction_right_lagging():
    errors = 50e-12 * np.exp(-np.arange(10) / 8)
    vctrl = 0.35 + 1e-4 * np.arange(10)
    assert correction_right(errors, vctrl)
    assert not correction_right(errors, vctrl[::-1])


def test_correction_right_leading():
    errors = -50e-12 * np.exp(-np.arange(10) / 8)
    vctrl = 0.35 - 1e-4 * np.arange(10)
    assert correction_right(errors, vctrl)
    assert not correction_right(-errors, vctrl)


def test_correction_right_growing_error():
    errors = 50e-12 * np.exp(np.arange(10) / 8)
    assert not correction_right(errors, 0.35 + 1e-4 * np.arange(10))


@pytest.mark.parametrize("errors, vctrl", [
    (np.full(10, 1e-12), np.full(9, 0.35)),
    (np.r_[1e-12, np.nan, np.full(8, 1e-12)], np.full(10, 0.35)),
    (np.r_[0.0, np.full(9, 1e-12)], np.full(10, 0.35)),
    (np.full(3, 1e-12), np.full(3, 0.35)),
])
def test_correction_right_rejects(errors, vctrl):
    with pytest.raises(ValueError):
        correction_right(errors, vctrl)


# agreement

def test_agreement_known_values():
    settling = 50e-12 * np.exp(-np.arange(100) / 20) * np.cos(np.arange(100) / 10)
    assert agreement_pct(settling, settling) == pytest.approx(0)
    assert agreement_pct(0.9 * settling, settling) == pytest.approx(10)
    assert agreement_pct(2 * settling, settling) == pytest.approx(100)


def test_agreement_scales_by_the_settling_run():
    settling = np.linspace(50e-12, -5e-12, 40)
    assert agreement_pct(2 * settling, settling) == pytest.approx(100)
    assert agreement_pct(settling, 2 * settling) == pytest.approx(50)


@pytest.mark.parametrize("model, settling", [
    (np.ones(10), np.ones(9)),
    (np.r_[np.ones(9), np.nan], np.ones(10)),
    (np.ones(10), np.r_[np.nan, np.ones(9)]),
    (np.ones(10), np.zeros(10)),
    (np.array([]), np.array([])),
])
def test_agreement_rejects(model, settling):
    with pytest.raises(ValueError):
        agreement_pct(model, settling)


# divided edges from the phase

def test_whole_crossings_known_times():
    t = np.linspace(0, 10e-9, 101)
    cycles = 0.25 + t * 250e6
    assert whole_crossings(t, cycles) == pytest.approx([3e-9, 7e-9], abs=1e-18)


def test_whole_crossings_two_in_one_step():
    assert whole_crossings([0.0, 1.0], [0.5, 2.5]) == pytest.approx([0.25, 0.75])


@pytest.mark.parametrize("t, cycles", [([0.0, 1.0, 2.0], [0.5, 1.5, 1.2]), ([0.0, 1.0], [0.5]), ([0.0], [0.5])])
def test_whole_crossings_rejects(t, cycles):
    with pytest.raises(ValueError):
        whole_crossings(t, cycles)


# oscillator fit

def test_fit_oscillator_parabola():
    def frequency(v):
        return 4.5e9 + 1.8e9 * (v - 0.35) - 2e9 * (v - 0.35) ** 2
    points = [(v, frequency(v)) for v in (0.325, 0.345, 0.36, 0.45)]
    fit = loop.fit_oscillator(points, 0.352)
    assert fit["f0"] == pytest.approx(frequency(0.352), rel=1e-9)
    assert fit["gain"] == pytest.approx(1.8e9 - 4e9 * 0.002, rel=1e-6)
    assert fit["curvature"] == pytest.approx(-2e9, rel=1e-6)


def test_fit_oscillator_rejects_falling_gain():
    with pytest.raises(loop.BenchError):
        loop.fit_oscillator([(0.33, 4.6e9), (0.36, 4.4e9)], 0.35)
    with pytest.raises(loop.BenchError):
        loop.fit_oscillator([(0.33, 4.4e9)], 0.35)


# reference pad delay

def test_ramp_rc_delay_limits():
    assert ramp_rc_delay(20e-12, 0) == 0
    assert ramp_rc_delay(20e-12, 1e-16) == pytest.approx(1e-16, rel=1e-3)
    assert ramp_rc_delay(1e-15, 5e-12) == pytest.approx(5e-12 * np.log(2), rel=1e-3)


def test_ramp_rc_delay_known_value():
    # t - tau (1 - exp(-t / tau)) = rise / 2 at t = 14.7377 ps for a 20 ps ramp into 5 ps
    assert ramp_rc_delay(20e-12, 5e-12) == pytest.approx(4.7377e-12, abs=1e-16)
    assert ramp_rc_delay(20e-12, 5e-12) < ramp_rc_delay(20e-12, 10e-12) < 2 * ramp_rc_delay(20e-12, 5e-12)


@pytest.mark.parametrize("rise, tau", [(0, 5e-12), (20e-12, -1e-12), (float("nan"), 5e-12), (20e-12, float("inf"))])
def test_ramp_rc_delay_rejects(rise, tau):
    with pytest.raises(ValueError):
        ramp_rc_delay(rise, tau)
