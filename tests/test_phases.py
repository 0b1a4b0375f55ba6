import numpy as np
import pytest

from rxpll.measure import duty_cycle, frequency, spacing_error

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
