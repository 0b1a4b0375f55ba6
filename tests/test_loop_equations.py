import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from loop import Loop, bandwidth, crossover, damping, natural_frequency, phase_margin, slow_poles, step_response  # noqa: E402


def test_nominal_figures():
    loop = Loop()
    assert crossover(loop) == pytest.approx(4.5e6, rel=0.02)
    assert bandwidth(loop) == pytest.approx(6.7e6, rel=0.02)
    assert phase_margin(loop) == pytest.approx(66, abs=1)
    assert natural_frequency(loop) == pytest.approx(2.2e6, rel=0.03)
    assert damping(loop) == pytest.approx(1.06, abs=0.02)


def ideal(icp=80e-6, r=3.6e3, c1=43e-12, kvco=1.8e9, n=18):
    # no C2 and no sampling delay, so the loop has closed forms
    return Loop(icp=icp, r=r, c1=c1, c2=1e-24, kvco=kvco, n=n, fref=1e30)


def closed_forms(loop):
    gain = loop.icp * loop.kvco / loop.n
    x = (gain**2 * loop.r**2 + math.sqrt(gain**4 * loop.r**4 + 4 * gain**2 / loop.c1**2)) / 2
    omega_c = math.sqrt(x)
    margin = math.degrees(math.atan(omega_c * loop.r * loop.c1))
    omega_n = math.sqrt(gain / loop.c1)
    zeta = loop.r / 2 * math.sqrt(gain * loop.c1)
    a = 1 + 2 * zeta**2
    omega_3db = omega_n * math.sqrt(a + math.sqrt(a**2 + 1))
    return omega_c / (2 * math.pi), margin, omega_3db / (2 * math.pi)


@pytest.mark.parametrize("loop", [ideal(), ideal(icp=160e-6), ideal(n=36), ideal(r=1.8e3), ideal(c1=86e-12)])
def test_closed_forms(loop):
    fc, margin, f3db = closed_forms(loop)
    assert crossover(loop) == pytest.approx(fc, rel=1e-6)
    assert phase_margin(loop) == pytest.approx(margin, abs=1e-4)
    assert bandwidth(loop) == pytest.approx(f3db, rel=1e-6)


def test_doubled_pump_current_moves_crossover():
    nominal = crossover(Loop())
    doubled = crossover(Loop(icp=160e-6))
    assert doubled / nominal == pytest.approx(2.0, rel=0.1)
    assert bandwidth(Loop(icp=40e-6)) < 0.65 * bandwidth(Loop())


def test_delay_costs_margin():
    loop = Loop()
    no_delay = Loop(fref=1e30)
    lost = phase_margin(no_delay) - phase_margin(loop)
    expected = 360 * crossover(loop) / (2 * loop.fref)
    assert lost == pytest.approx(expected, rel=0.05)


def test_small_filter_resistor_loses_margin():
    assert phase_margin(Loop(r=360)) < 40


def test_step_response_first_cycle():
    loop = Loop()
    errors = step_response(loop, 50e-12, 2)
    charge = loop.icp * 50e-12
    tau = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    period = 1 / loop.fref
    area = charge / (loop.c1 + loop.c2) * (period + loop.c1 / loop.c2 * tau * (1 - math.exp(-period / tau)))
    expected = 50e-12 - loop.kvco / (loop.n * loop.fref) * area
    assert errors[0] == 50e-12
    assert errors[1] == pytest.approx(expected, rel=1e-9)
    assert errors[1] == pytest.approx(46.9e-12, abs=0.1e-12)


def test_step_response_settles_with_no_net_charge():
    errors = step_response(Loop(), 50e-12, 3000)
    # vctrl comes back to its start, so the pump charges cancel
    assert abs(errors.sum()) < 1e-6 * 50e-12
    assert abs(errors[-1]) < 1e-18
    assert errors.min() == pytest.approx(-7.2e-12, abs=0.2e-12)


def test_slow_poles_of_the_overdamped_loop():
    slow, fast = slow_poles(Loop())
    omega = 2 * math.pi * natural_frequency(Loop())
    zeta = damping(Loop())
    assert 1 / slow + 1 / fast == pytest.approx(2 * zeta * omega, rel=1e-9)
    assert 1 / (slow * fast) == pytest.approx(omega ** 2, rel=1e-9)
    assert slow == pytest.approx(102e-9, rel=0.02)
    assert slow_poles(Loop(r=1.8e3)) == []


def test_frequency_error_adds_a_ramp_response():
    loop = Loop()
    both = step_response(loop, 50e-12, 200, frequency_error=3.5e-4)
    step = step_response(loop, 50e-12, 200)
    ramp = step_response(loop, 0.0, 200, frequency_error=3.5e-4)
    assert both == pytest.approx(step + ramp, abs=1e-18)
    # a fast start makes fb lead, so the first cycle's error falls by about 4 ns times the error
    assert ramp[1] == pytest.approx(-3.5e-4 * 4e-9, rel=0.05)
    assert both.min() == pytest.approx(-15.35e-12, abs=0.1e-12)
