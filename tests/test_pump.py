import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "pump"))

from figures import (charge_per_cycle, controller_band, fractional_gain, frequency, fundamental, loop_margin, mismatch_pct,  # noqa: E402
                     pulse_width, read_columns, spur_dbc, threshold_offset, worst)

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9


# threshold draws

def test_offsets_repeat_for_a_seed_and_differ_between_seeds():
    assert threshold_offset(3, "pump", "Nup_src", 1600) == threshold_offset(3, "pump", "Nup_src", 1600)
    assert threshold_offset(3, "pump", "Nup_src", 1600) != threshold_offset(4, "pump", "Nup_src", 1600)


def test_offset_sigma_scales_with_fins():
    one = np.std([threshold_offset(1, "cell", f"N{k}", 1) for k in range(4000)])
    four = np.std([threshold_offset(1, "cell", f"N{k}", 4) for k in range(4000)])
    assert one == pytest.approx(12e-3, rel=0.05)
    assert four == pytest.approx(6e-3, rel=0.05)


def test_offset_rejects_no_fins():
    with pytest.raises(ValueError):
        threshold_offset(1, "pump", "Nbalance", 0)


# dc sweep file

def test_read_columns():
    data = read_columns(CASES / "pump_dc_good.txt", ["v(vctrl)", "i(vmeter_s0_up)"])
    assert data["v(vctrl)"] == pytest.approx([0.2, 0.325, 0.45])
    assert data["i(vmeter_s0_up)"][0] == pytest.approx(-81e-6)


@pytest.mark.parametrize("name", ["no_such_file.txt", "pump_dc_garbled.txt", "pump_dc_short_line.txt",
                                  "pump_dc_header_only.txt"])
def test_read_columns_rejects(name):
    with pytest.raises((ValueError, OSError)):
        read_columns(CASES / name, ["v(vctrl)"])


def test_read_columns_missing_column():
    with pytest.raises(ValueError):
        read_columns(CASES / "pump_dc_good.txt", ["i(vmeter_s1_up)"])


# mismatch

def test_mismatch_from_the_good_file():
    data = read_columns(CASES / "pump_dc_good.txt", ["i(vmeter_s0_up)", "i(vmeter_s0_dn)"])
    values = mismatch_pct(-data["i(vmeter_s0_up)"], data["i(vmeter_s0_dn)"])
    assert values == pytest.approx([2.5, 0.0, -2.5])


def test_mismatch_sign_follows_up():
    assert mismatch_pct([82e-6], [80e-6])[0] == pytest.approx(200 * 2 / 162)
    assert mismatch_pct([80e-6], [82e-6])[0] == pytest.approx(-200 * 2 / 162)


@pytest.mark.parametrize("up, down", [([80e-6, 81e-6], [80e-6]), ([], []), ([-80e-6], [80e-6]), ([80e-6], [0.0])])
def test_mismatch_rejects(up, down):
    with pytest.raises(ValueError):
        mismatch_pct(up, down)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -3.0, 2.0]) == (-3.0, 1)
    assert worst([-0.5, 3.0, -2.0]) == (3.0, 1)
    assert worst([[0.1, 0.2], [-0.9, 0.4]]) == (-0.9, 2)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        worst(values)


# ripple and spur

def ripple(amplitude, harmonic=1, slope=0.0, cycles=6):
    time = np.linspace(0, cycles * PERIOD, cycles * 2000 + 1)
    values = 0.345 + slope * time + amplitude * np.sin(2 * np.pi * harmonic * time / PERIOD + 0.3)
    return time, values


def test_fundamental_of_a_sine_on_a_ramp():
    time, values = ripple(1e-4, slope=2e3)
    assert fundamental(time, values, PERIOD, 1e-9, 4) == pytest.approx(1e-4, rel=0.01)


def test_fundamental_ignores_the_second_harmonic():
    time, values = ripple(1e-4, harmonic=2)
    assert fundamental(time, values, PERIOD, 1e-9, 4) < 1e-6


def test_fundamental_rejects_a_short_record():
    time, values = ripple(1e-4, cycles=3)
    with pytest.raises(ValueError):
        fundamental(time, values, PERIOD, 1e-9, 4)


def test_spur_of_known_fm():
    # 1 mV at 250 MHz on 1 GHz/V swings 1 MHz, beta 4e-3, sidebands beta/2
    assert spur_dbc(1e-3, 1e9, 250e6) == pytest.approx(20 * math.log10(2e-3))
    assert spur_dbc(2e-3, 1e9, 250e6) - spur_dbc(1e-3, 1e9, 250e6) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("args", [(0.0, 1e9, 250e6), (1e-3, -1e9, 250e6), (1e-3, 1e9, 0.0)])
def test_spur_rejects(args):
    with pytest.raises(ValueError):
        spur_dbc(*args)


# ring gain

def test_fractional_gain():
    assert fractional_gain((0.30, 0.40), (4.0e9, 4.2e9)) == pytest.approx(2e9 / 4.1e9)
    assert fractional_gain((0.30, 0.40), (4.2e9, 4.0e9)) == pytest.approx(-2e9 / 4.1e9)


def test_fractional_gain_rejects_reversed_voltages():
    with pytest.raises(ValueError):
        fractional_gain((0.40, 0.30), (4.0e9, 4.2e9))


def test_frequency_of_a_clock():
    time = np.linspace(0, 5.5e-9, 55001)
    values = 0.25 + 0.25 * np.tanh(10 * np.sin(2 * np.pi * 4.4e9 * time))
    assert frequency(time, values, 3.5e-9) == pytest.approx(4.4e9, rel=1e-3)


def test_frequency_needs_edges():
    time = np.linspace(0, 5.5e-9, 5501)
    with pytest.raises(ValueError):
        frequency(time, np.sin(2 * np.pi * 0.5e9 * time), 3.5e-9)


# charge

def test_charge_per_cycle_of_a_pulse_train():
    time = np.linspace(0, 6 * PERIOD, 6 * 4000 + 1)
    current = np.where((time % PERIOD > 1e-9) & (time % PERIOD < 1.1e-9), 80e-6, 0.0)
    assert charge_per_cycle(time, current, PERIOD, 1, 4, 0.5e-9) == pytest.approx(8e-15, rel=0.01)
    assert charge_per_cycle(time, -current, PERIOD, 1, 4, 0.5e-9) == pytest.approx(-8e-15, rel=0.01)


def test_charge_per_cycle_rejects_a_window_past_the_record():
    time = np.linspace(0, 4 * PERIOD, 4001)
    with pytest.raises(ValueError):
        charge_per_cycle(time, np.zeros_like(time), PERIOD, 1, 4, 0.5e-9)


# deck building

def bench():
    import run
    return run


def test_read_cells_and_sample_copies():
    run = bench()
    cells = run.read_cells(CASES / "pump_cells.spice")
    assert cells["tiny"][0] == ["a", "b", "vdd", "vss"]
    plain = run.sample_cell(cells, "tiny", 0)
    assert plain[0] == ".subckt tiny_s0 a b vdd vss" and not any("delvtrand" in line for line in plain)
    drawn = run.sample_cell(cells, "tiny", 7)
    offsets = [float(line.split("delvtrand=")[1]) for line in drawn if "delvtrand" in line]
    assert len(offsets) == 2
    assert offsets[1] == pytest.approx(threshold_offset(7, "tiny", "Nna", 16))
    assert not any("delvtrand" in line for line in drawn if line.startswith("R1"))


def test_place_by_port_name():
    run = bench()
    cells = run.read_cells(CASES / "pump_cells.spice")
    line = run.place(cells, "tiny", "xone", {"a": "in", "vdd": "vdd", "vss": "0"}, 3)
    assert line == "xone in xone_b vdd 0 tiny_s3"
    with pytest.raises(run.BenchError):
        run.place(cells, "tiny", "xone", {"c": "in"}, 3)


def test_read_cells_rejects_continuations():
    run = bench()
    with pytest.raises(run.BenchError):
        run.read_cells(CASES / "pump_cells_continued.spice")


def test_bench_outside_signoff_fails(monkeypatch):
    run = bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(run.BenchError):
        run.environment()


def test_log_of_a_finished_run():
    run = bench()
    assert run.log_failures((CASES / "pump_log_good.txt").read_text(), "ring0", 0) == []
    assert run.log_failures((CASES / "pump_log_good.txt").read_text(), "ring0", 1) != []


@pytest.mark.parametrize("name", ["pump_log_stopped.txt", "pump_log_unfinished.txt"])
def test_log_of_a_run_that_stopped(name):
    run = bench()
    assert run.log_failures((CASES / name).read_text(), "ring0", 0)


# reset pulse

def pulses(widths, level=0.7):
    time = np.linspace(0, len(widths) * PERIOD, len(widths) * 40000 + 1)
    values = np.zeros_like(time)
    for cycle, width in enumerate(widths):
        rise = cycle * PERIOD + 1e-9
        values += level * np.clip((time - rise) / 10e-12 + 0.5, 0, 1) * np.clip((rise + width - time) / 10e-12 + 0.5, 0, 1)
    return time, values


def test_pulse_width_of_a_train():
    time, values = pulses([70e-12, 70e-12, 70e-12])
    assert pulse_width(time, values, 0.35, 0, 3 * PERIOD) == pytest.approx(70e-12, abs=0.2e-12)


def test_pulse_width_takes_only_whole_pulses_in_the_window():
    time, values = pulses([70e-12, 140e-12, 35e-12])
    assert pulse_width(time, values, 0.35, 0.5e-9, 2 * PERIOD) == pytest.approx(105e-12, abs=0.2e-12)
    assert pulse_width(time, values, 0.35, PERIOD + 1.05e-9, 3 * PERIOD) == pytest.approx(35e-12, abs=0.2e-12)


def test_pulse_width_needs_a_pulse():
    time, values = pulses([70e-12])
    with pytest.raises(ValueError):
        pulse_width(time, values, 0.35, 2e-9, 4e-9)


# loop margin from the pump bench's figures

def second_order_margin(current, kvco, r, c1, divide, reference):
    """Margin of the loop without C2: atan(wc R C1) at the crossover wc, less the pump's half-period delay."""
    a = current * kvco / (divide * c1)
    tau = r * c1
    wc = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return math.degrees(math.atan(wc * tau) - wc / (2 * reference))


def test_loop_margin_matches_the_second_order_loop():
    margin, bandwidth = loop_margin(80e-6, 0.40, 3.6e3, 43e-12, 1e-21, 250e6)
    expected = second_order_margin(80e-6, 0.40 * 18 * 250e6, 3.6e3, 43e-12, 18, 250e6)
    assert margin == pytest.approx(expected, abs=0.05)
    assert 1e6 < bandwidth < 50e6


def test_loop_margin_falls_with_the_resistor_and_the_delay():
    margin, _ = loop_margin(80e-6, 0.40, 3.6e3, 43e-12, 1.43e-12, 250e6)
    low_r, _ = loop_margin(80e-6, 0.40, 360.0, 43e-12, 1.43e-12, 250e6)
    assert 55 < margin < 80
    assert low_r < margin - 20


def test_loop_margin_does_not_depend_on_divide():
    assert loop_margin(80e-6, 0.40, 3.6e3, 43e-12, 1.43e-12, 250e6, 14)[0] == pytest.approx(
        loop_margin(80e-6, 0.40, 3.6e3, 43e-12, 1.43e-12, 250e6, 18)[0], abs=1e-6)


def test_loop_margin_bandwidth_grows_with_current():
    _, one = loop_margin(40e-6, 0.40, 3.6e3, 43e-12, 1.43e-12, 250e6)
    _, two = loop_margin(80e-6, 0.40, 3.6e3, 43e-12, 1.43e-12, 250e6)
    assert 1.3 < two / one < 2.5


@pytest.mark.parametrize("values", [(float("nan"), 0.4, 3.6e3, 43e-12, 1.43e-12, 250e6),
                                    (80e-6, -0.4, 3.6e3, 43e-12, 1.43e-12, 250e6),
                                    (80e-6, 0.4, 0.0, 43e-12, 1.43e-12, 250e6)])
def test_loop_margin_refuses_bad_values(values):
    with pytest.raises(ValueError):
        loop_margin(*values)


# band search

def period_line(base=0.15e-9, step=0.0025e-9):
    """Ring frequency with the period a line in the band code: 1/4.5 GHz falls at band 28.9."""
    return lambda band: 1 / (base + step * band)


def counted(frequency):
    calls = []

    def measure(band):
        calls.append(band)
        return frequency(band)
    return measure, calls


def test_band_search_known_line():
    measure, calls = counted(period_line())
    band, measured = controller_band(measure, 4.5e9)
    assert band == 29
    assert measured[28] >= 4.5e9 > measured[29]
    # the two end bands, the guess and its neighbour, where the controller's binary search takes seven
    assert len(calls) == len(set(calls)) == 4
    assert calls[:2] == [64, 32]


@pytest.mark.parametrize("target, expected", [(6.5e9, 2), (4.0e9, 41), (3.0e9, 74)])
def test_band_search_other_targets(target, expected):
    frequency = period_line()
    band, _ = controller_band(frequency, target)
    assert band == expected
    assert frequency(band) < target <= frequency(band - 1)


@pytest.mark.parametrize("target", [6.0e9, 4.5e9, 3.5e9, 2.6e9])
def test_band_search_from_a_poor_guess_ends_as_the_binary_search(target):
    # a period curved in the band code puts the line's guess several bands off
    frequency = lambda band: 1 / (0.15e-9 + 0.0005e-9 * band + 0.00002e-9 * band ** 2)
    expected = next(band for band in range(1, 128) if frequency(band) < target)
    band, measured = controller_band(frequency, target)
    assert band == expected
    assert measured[band - 1] >= target > measured[band]


def test_band_search_ends_on_the_slowest_band():
    frequency = period_line()
    assert controller_band(frequency, (frequency(126) + frequency(127)) / 2)[0] == 127


def test_band_search_takes_a_band_on_target_as_too_fast():
    # as the controller's count, a band exactly at the target counts as too fast
    frequency = lambda band: 4.5e9 * (1 + 0.01 * (29 - band))
    assert controller_band(frequency, 4.5e9)[0] == 30


def test_band_search_band_one_and_none():
    assert controller_band(lambda band: 4.6e9 / (1 + 0.05 * band), 4.5e9)[0] == 1
    with pytest.raises(ValueError):
        controller_band(lambda band: 4.4e9 - 1e6 * band, 4.5e9)
    with pytest.raises(ValueError):
        controller_band(lambda band: 9e9 - 1e6 * band, 4.5e9)


def test_band_search_refuses_the_mirrored_order():
    # the same ring read with the band code mirrored runs faster at higher codes
    falling = period_line()
    assert controller_band(falling, 4.5e9)[0] == 29
    with pytest.raises(ValueError):
        controller_band(lambda band: falling(127 - band), 4.5e9)
    with pytest.raises(ValueError):
        controller_band(lambda band: falling(127 - band), 3.0e9)


def test_band_search_refuses_swapped_band_bits():
    reversed_bits = lambda band: int(f"{band:07b}"[::-1], 2)
    falling = period_line()
    with pytest.raises(ValueError, match="no slower than band"):
        controller_band(lambda band: falling(reversed_bits(band)), 4.5e9)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), -1.0, 0.0, "4.5e9 Hz"])
def test_band_search_refuses_a_garbled_frequency(garbled):
    with pytest.raises(ValueError):
        controller_band(lambda band: garbled, 4.5e9)
