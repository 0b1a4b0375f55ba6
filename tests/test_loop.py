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


# band search

def linear_bands(base=0.15e-9, step=0.0025e-9):
    return lambda band: 1 / (base + step * band)


@pytest.mark.parametrize("ends", [(32, 80), (80, 32)])
def test_first_band_known_line(ends):
    frequency = linear_bands()
    # period 0.15 ns + 2.5 ps a band reaches 1/4.5 GHz at band 28.9
    assert loop.first_band({band: frequency(band) for band in ends}) == 29


def test_first_band_clips_and_rejects():
    frequency = linear_bands()
    assert loop.first_band({32: frequency(32), 80: frequency(80)}, target=20e9) == 0
    assert loop.first_band({32: frequency(32), 80: frequency(80)}, target=1e9) == 127
    with pytest.raises(loop.BenchError):
        loop.first_band({32: frequency(80), 80: frequency(32)})


def counting(frequency):
    runs = []
    known = {}

    def measured(bands):
        for band in bands:
            if band not in known:
                runs.append(band)
                known[band] = frequency(band)
        return known
    return measured, runs


@pytest.mark.parametrize("guess", [23, 29, 33])
def test_find_band_from_any_guess(guess):
    measured, runs = counting(linear_bands())
    assert loop.find_band(measured, guess) == 29
    assert len(runs) == len(set(runs)) == abs(guess - 29) + 2


def test_find_band_takes_a_band_exactly_on_target():
    measured, _ = counting(lambda band: 4.5e9 * (1 + 0.01 * (29 - band)))
    assert loop.find_band(measured, 34) == 29


def test_find_band_fastest_and_none():
    measured, _ = counting(lambda band: 4.0e9 - 1e6 * band)
    assert loop.find_band(measured, 3) == 0
    measured, _ = counting(lambda band: 9e9 - 1e6 * band)
    with pytest.raises(loop.BenchError):
        loop.find_band(measured, 125)
    measured, _ = counting(linear_bands())
    with pytest.raises(loop.BenchError):
        loop.find_band(measured, 29 + 3 * loop.SEARCH_TRIES)


# lock voltage of the fit

def test_lock_voltage_line():
    fit = {"f0": 4.49e9, "vfit": 0.33, "gain": 2e9, "curvature": 0.0}
    assert loop.lock_voltage(fit) == pytest.approx(0.335, abs=1e-12)
    assert loop.lock_voltage(dict(fit, f0=4.51e9)) == pytest.approx(0.325, abs=1e-12)


def test_lock_voltage_parabola():
    fit = {"f0": 4.49e9, "vfit": 0.33, "gain": 2e9, "curvature": -4e9}
    volts = loop.lock_voltage(fit)
    dv = volts - 0.33
    assert 4.49e9 + 2e9 * dv - 4e9 * dv ** 2 == pytest.approx(4.5e9, rel=1e-12)
    assert 0.335 < volts < 0.336
    with pytest.raises(loop.BenchError):
        loop.lock_voltage({"f0": 4.0e9, "vfit": 0.33, "gain": 1e9, "curvature": -4e9})


# pump figures from the pump run

def pump_waves(up_current, dn_current, reset, vdd=0.7, swap=False, extra=0.0):
    """UP and DN pulses and the current into vctrl for the pump run's edges, 1 ps apart, with 2 ps edges, and
    extra coulombs added 2 ns after each reference edge."""
    ref, fb = loop.pump_edges()
    time = np.arange(0, loop.REF_PERIOD * (ref.size + 1), 1e-12)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    kick = np.zeros_like(time)
    for r, f in zip(ref, fb):
        late = max(r, f) + reset
        up[(time >= r) & (time < late)] = 1
        dn[(time >= f) & (time < late)] = 1
        kick[(time >= r + 2e-9) & (time < r + 2e-9 + 10e-12)] = extra / 10e-12
    current = up_current * up - dn_current * dn + kick
    if swap:
        up, dn = dn, up
    return time, vdd * up, vdd * dn, current


def test_pump_edges_lead_lag_and_align():
    ref, fb = loop.pump_edges()
    cycles = loop.PUMP_CYCLES
    assert ref.size == 3 * cycles and np.all(np.diff(ref) == pytest.approx(loop.REF_PERIOD))
    assert fb[:cycles] - ref[:cycles] == pytest.approx(np.full(cycles, 50e-12))
    assert fb[cycles:2 * cycles] - ref[cycles:2 * cycles] == pytest.approx(np.full(cycles, -50e-12))
    assert fb[2 * cycles:] - ref[2 * cycles:] == pytest.approx(np.zeros(cycles), abs=1e-18)


def test_pump_figures_known_currents():
    figures = loop.pump_figures(*pump_waves(20e-6, 24e-6, 60e-12), 0.7)
    assert figures[0] == pytest.approx(20e-6, rel=0.01)
    assert figures[1] == pytest.approx(24e-6, rel=0.01)
    assert figures[2] == pytest.approx(60e-12, abs=1e-12)
    assert figures[3] == pytest.approx(0, abs=0.01 * 20e-6 * 60e-12)
    up, dn, _, _ = loop.pump_figures(*pump_waves(24e-6, 20e-6, 60e-12), 0.7)
    assert (up, dn) == (pytest.approx(24e-6, rel=0.01), pytest.approx(20e-6, rel=0.01))


def test_pump_figures_extra_charge_of_either_sign():
    # 0.1 fC a cycle is a tenth of the charge of 50 ps at 20 uA, and must not leak into the currents
    for extra in (0.1e-15, -0.1e-15):
        up, dn, reset, found = loop.pump_figures(*pump_waves(20e-6, 24e-6, 60e-12, extra=extra), 0.7)
        assert found == pytest.approx(extra, rel=0.02)
        assert (up, dn) == (pytest.approx(20e-6, rel=0.01), pytest.approx(24e-6, rel=0.01))


def test_pump_figures_swapped_pulses_fail():
    with pytest.raises(ValueError):
        loop.pump_figures(*pump_waves(20e-6, 24e-6, 60e-12, swap=True), 0.7)


def test_pump_figures_missing_pulse():
    time, up, dn, current = pump_waves(20e-6, 24e-6, 60e-12)
    ref, _ = loop.pump_edges()
    up[(time > ref[-2] - 1e-10) & (time < ref[-2] + 1e-9)] = 0
    with pytest.raises(loop.BenchError):
        loop.pump_figures(time, up, dn, current, 0.7)


ENV_TT = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": "0.7", "rscale": "1", "cscale": "1"}


def test_check_deck_starts_from_charged_nodes_alone():
    lines = loop.deck(ENV_TT, 25, 0.33723, True, 50e-9, ref_start=3e-9, release_divider=True,
                      pump_on=4e-9).splitlines()
    charged, disabled = [line.split()[1:] for line in lines if line.startswith(".ic")]
    assert charged == ["v(vctrl)=0.337230", "v(xpll.xfilter.zero)=0.337230", "v(xpll.dummy)=0.337230",
                       "v(xpll.vctrl_avg)=0.337230"]
    assert disabled == ["v(xpll.xpump.upb_sw)=0.700000", "v(xpll.xpump.dnb_sw)=0.700000", "v(xpll.xpump.enb)=0.700000",
                        "v(xpll.xfilter.presetb)=0.700000", "v(xpll.xpump.up_drain)=0.337230",
                        "v(xpll.xpump.dn_drain)=0.337230"]
    # no source, switch or controlled source may touch vctrl
    for line in lines:
        fields = line.split()
        if fields and fields[0][0].lower() in "vsiegfh" and not line.startswith("vref"):
            assert "vctrl" not in fields[1:3], line
    assert not any(line.lower().startswith(".model") for line in lines)
    assert "vdd vdd 0 {vdd}" in lines and "vpreset preset 0 0" in lines
    assert "vrst rst 0 pwl(0 {vdd} 1.99e-09 {vdd} 2.01e-09 0)" in lines
    assert "vcp_en cp_en 0 pwl(0 0 3.95e-09 0 4.05e-09 {vdd})" in lines
    assert next(line for line in lines if line.startswith(".tran")).endswith(" uic")


def test_ramped_loop_deck_sets_no_disabled_levels():
    lines = loop.deck(ENV_TT, 25, 0.33723, True, 50e-9, pump_on=4e-9, ramp=1e-10).splitlines()
    assert len([line for line in lines if line.startswith(".ic")]) == 1
    assert "vdd vdd 0 pwl(0 0 1e-10 {vdd})" in lines


def test_oscillator_deck_starts_as_the_check_run():
    lines = loop.deck(ENV_TT, 25, 0.33723, False, 5e-9).splitlines()
    assert "vdd vdd 0 {vdd}" in lines and "vctrl_force vctrl 0 0.337230" in lines
    assert "vband0 band0 0 {vdd}" in lines and "vrst rst 0 {vdd}" in lines
    assert not any(line.startswith(".ic") for line in lines)
    assert next(line for line in lines if line.startswith(".tran")).endswith(" uic")


def test_pump_deck_drives_the_filter():
    lines = loop.pump_deck(ENV_TT, 0.325)[0].splitlines()
    assert "vsense pump_out vctrl 0" in lines and "xfilter vctrl vpreset preset vdd 0 filter" in lines
    assert not any(line.startswith("vhold") for line in lines)
    start = next(line for line in lines if line.startswith(".ic"))
    assert "v(vctrl)=0.325000" in start and "v(xfilter.zero)=0.325000" in start


# filter voltages at the settling run's first divider edge

def settling_waves(vctrl_slope=-2e5, zero_slope=-1e4):
    time = np.linspace(0, 20e-9, 2001)
    return {"time": time, "v(vctrl)": 0.33 + vctrl_slope * time, "v(xpll.slip)": np.zeros_like(time),
            "v(xpll.xfilter.zero)": 0.33 + zero_slope * time}


def test_filter_start_known_values():
    # the first reference edge is the source's at 4.95 ns delayed by the pad, and the divider edge 53 ps after it
    edge = 4.95e-9 + ramp_rc_delay(20e-12, 5e-12) + 53e-12
    vctrl, zero = loop.filter_start(ENV_TT, settling_waves(), np.array([53e-12, 40e-12]))
    assert vctrl == pytest.approx(0.33 - 2e5 * edge, abs=1e-7)
    assert zero == pytest.approx(0.33 - 1e4 * edge, abs=1e-7)
    swapped = loop.filter_start(ENV_TT, settling_waves(-1e4, -2e5), np.array([53e-12, 40e-12]))
    assert swapped == (pytest.approx(zero, abs=1e-9), pytest.approx(vctrl, abs=1e-9))


@pytest.mark.parametrize("change, errors", [
    ({"v(xpll.xfilter.zero)": None}, [53e-12]),
    ({}, [np.nan, 40e-12]),
    ({}, []),
    ({"time": np.linspace(6e-9, 20e-9, 2001)}, [53e-12]),
    ({"v(vctrl)": np.full(2001, np.nan)}, [53e-12]),
])
def test_filter_start_rejects(change, errors):
    data = settling_waves()
    for name, value in change.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    with pytest.raises(loop.BenchError):
        loop.filter_start(ENV_TT, data, np.array(errors))


# fallback of a stopped transistor run

@pytest.mark.parametrize("corner, message, stops, runs, passes", [
    ("ff_cold", "Timestep too small", 1, ["check", "check_fallback"], True),
    ("ff_cold", "Timestep too small", 2, ["check", "check_fallback"], False),
    ("ff_cold", "stopped at 1e-9 s", 1, ["check"], False),
    ("ss_hot", "Timestep too small", 1, ["check", "check_fallback"], True),
    ("tt", "Timestep too small", 2, ["check", "check_fallback"], False),
])
def test_transistor_run_fallback(monkeypatch, corner, message, stops, runs, passes):
    called = []
    # the corner's own settings first, then every fallback that it has not used, in order
    own = (loop.MAX_STEP[corner], loop.OPTIONS[corner])
    expected = [own] + [fallback for fallback in loop.FALLBACKS if fallback != own]

    def simulate(folder, name, text, stop, names):
        step, options = expected[len(called)]
        assert f"0 {step} uic" in text and f".option {options}" in text
        called.append(name)
        if len(called) <= stops:
            raise loop.BenchError(f"ngspice failed in {name}: {message}")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "deck", lambda env, stop, step=None, options=None, **settings:
                        f".option {options if options is not None else loop.OPTIONS[env['corner']]}\n"
                        f".tran 1p {stop} 0 {step or loop.MAX_STEP[env['corner']]} uic")
    env = {"corner": corner}
    if passes:
        assert loop.transistor_run(env, Path("."), "check", 1e-8, [])["time"][-1] == 1e-8
    else:
        with pytest.raises(loop.BenchError, match=message):
            loop.transistor_run(env, Path("."), "check", 1e-8, [])
    assert called == runs



def test_transistor_run_skips_the_fallback_it_was_given(monkeypatch):
    """A run given the last fallback's settings that stops every time runs the other fallbacks, once each."""
    used = []

    def simulate(folder, name, text, stop, names):
        used.append((name, text.split()[-2], text.splitlines()[0]))
        raise loop.BenchError(f"ngspice failed in {name}: Timestep too small")

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "deck", lambda env, stop, step=None, options=None, **settings:
                        f".option {options}\n.tran 1p {stop} 0 {step} uic")
    step, options = loop.FALLBACKS[-1]
    with pytest.raises(loop.BenchError, match="Timestep too small"):
        loop.transistor_run({"corner": "tt"}, Path("."), "check", 1e-8, [], step=step, options=options)
    assert used == [("check", step, f".option {options}")] + [
        (f"check_fallback{index or ''}", other, f".option {more}")
        for index, (other, more) in enumerate(loop.FALLBACKS[:-1])]


# search on a known ring

def fake_ring(monkeypatch, preset_offset):
    """A ring whose period is linear in the band and whose frequency rises 0.4/V with vctrl; band 28 sits
    preset_offset below 4.5 GHz at the preset voltage."""
    runs = []
    base = 1 / (4.5e9 * (1 - preset_offset))

    def oscillator(env, folder, band, vctrl, name, window=loop.SEARCH_WINDOW, ratio=loop.RATIO):
        runs.append(name)
        return (1 + 0.4 * (vctrl - 0.325)) / (base + 2.5e-12 * (band - 28))

    monkeypatch.setattr(loop, "oscillator", oscillator)
    return runs


def test_find_start_close_to_preset(monkeypatch):
    runs = fake_ring(monkeypatch, 2e-4)
    band, vctrl, points = loop.find_start({}, Path("."), 0.7)
    assert band == 28
    assert abs((1 + 0.4 * (vctrl - 0.325)) * (1 - 2e-4) - 1) <= loop.ACCURACY
    assert "span" in runs and len(points) == 2
    assert points[1][0] - points[0][0] == pytest.approx(loop.GAIN_SPAN)
    fit = loop.fit_oscillator(points, vctrl)
    assert fit["gain"] == pytest.approx(0.4 * 4.5e9 * (1 - 2e-4), rel=1e-3)


def test_find_start_far_from_preset(monkeypatch):
    runs = fake_ring(monkeypatch, 6e-3)
    band, vctrl, points = loop.find_start({}, Path("."), 0.7)
    assert band == 28 and "span" not in runs
    assert vctrl - 0.325 > loop.GAIN_SPAN
    assert [point[0] for point in points][:2] == [0.325, pytest.approx(0.325 + 6e-3 / (1 - 6e-3) / 0.4)]


def test_find_start_at_n14_shares_the_ends(monkeypatch):
    # band 28 runs 4.5 GHz, so 3.5 GHz falls at band 53.4 of the line, and band 54 is the fastest not above it
    runs = fake_ring(monkeypatch, 0.0)
    ends = loop.search_ends({}, Path("."), 0.7)
    assert runs == ["band032", "band080"]
    band, vctrl, points = loop.find_start({}, Path("."), 0.7, 14, ends)
    assert band == 54
    assert "band032" not in runs[2:] and all(name.startswith("n14_") for name in runs[2:])
    assert abs(points[-1][1] / 3.5e9 - 1) <= loop.ACCURACY
    assert vctrl > 0.325


def test_divider_controls_of_each_ratio():
    for ratio, prog, swallow in ((18, 4, 2), (14, 3, 2), (16, 4, 0), (15, 3, 3)):
        controls = loop.static_controls(5, (16,) * 8, ratio)
        assert sum(controls[f"prog{k}"] << k for k in range(3)) == prog
        assert sum(controls[f"swallow{k}"] << k for k in range(2)) == swallow
    assert loop.tag(18) == "" and loop.tag(14) == "n14_"


# start of the check run

def test_start_offset_known_frequency():
    edges = 1e-9 + np.arange(20) / (4.5e9 * (1 + 3e-4))
    assert loop.start_offset(edges, 1.5e-9, 5e-9) == pytest.approx(3e-4, rel=1e-6)
    slow = 1e-9 + np.arange(20) / (4.5e9 * (1 - 1e-4))
    assert loop.start_offset(slow, 1.5e-9, 5e-9) == pytest.approx(-1e-4, rel=1e-6)
    assert loop.start_offset(slow, 1.5e-9, 5e-9, goal=3.5e9) == pytest.approx(4.5 / 3.5 * (1 - 1e-4) - 1, rel=1e-9)


def test_start_offset_window():
    # edges outside the window are not read, and too few inside fail
    edges = np.r_[1e-9 + np.arange(10) / 4.0e9, 4e-9 + np.arange(10) / 4.5e9]
    assert loop.start_offset(edges, 4e-9, 7e-9) == pytest.approx(0, abs=1e-9)
    with pytest.raises(loop.BenchError):
        loop.start_offset(edges, 4e-9, 4.3e-9)
    with pytest.raises(loop.BenchError):
        loop.start_offset([], 0, 1)


# model agreement

def agreement_inputs(monkeypatch, model_errors):
    calls = {}
    monkeypatch.setattr(loop, "characterise_pump", lambda env, folder, vctrl, vdd: (90e-6, 88e-6, 70e-12, 2e-16))
    monkeypatch.setattr(loop, "characterise_filter", lambda env, folder, vdd: (3600.0, 43e-12, 1.43e-12))

    def run_model(folder, **settings):
        calls.update(settings)
        return np.asarray(model_errors)

    monkeypatch.setattr(loop.loopmodel, "run_model", run_model)
    return calls


def test_model_agreement_starts_at_the_first_error(monkeypatch, tmp_path):
    # the model's reference leads by the settling run's first error, not the nominal shift
    settling = np.array([53.4e-12, 59.6e-12, 61.9e-12, 50e-12])
    calls = agreement_inputs(monkeypatch, settling)
    env = {"corner": "ss_hot", "rscale": "1.2", "cscale": "1.2"}
    fit = {"f0": 4.496e9, "gain": 1.64e9, "vfit": 0.334, "curvature": 0.0}
    assert loop.model_agreement(env, tmp_path, 0.334, fit, settling, 0.665, 500e-9) == pytest.approx(0.0)
    assert calls["ref_shift"] == pytest.approx(53.4e-12)
    assert calls["v_start"] == 0.334 and calls["f_start"] == 4.496e9
    assert calls["vctrl_first"] == 0.334 and calls["zero_first"] == 0.334


def test_model_agreement_starts_from_the_filter_voltages(monkeypatch, tmp_path):
    # the ring keeps its fit at the searched voltage, and only the filter starts where the settling run's was
    settling = np.array([53.4e-12, 59.6e-12, 61.9e-12, 50e-12])
    calls = agreement_inputs(monkeypatch, settling)
    env = {"corner": "ss_hot", "rscale": "1.2", "cscale": "1.2"}
    fit = {"f0": 4.496e9, "gain": 1.64e9, "vfit": 0.334, "curvature": 0.0}
    loop.model_agreement(env, tmp_path, 0.334, fit, settling, 0.665, 500e-9, start=(0.331, 0.3339))
    assert calls["v_start"] == 0.334
    assert (calls["vctrl_first"], calls["zero_first"]) == (0.331, 0.3339)


def test_model_agreement_compares_cycle_by_cycle(monkeypatch, tmp_path):
    # a model one cycle behind the settling run reads as a difference
    settling = np.array([50e-12, 40e-12, 30e-12, 20e-12])
    agreement_inputs(monkeypatch, np.r_[settling[1:], 10e-12])
    env = {"corner": "tt", "rscale": "1", "cscale": "1"}
    fit = {"f0": 4.5e9, "gain": 1.8e9, "vfit": 0.33, "curvature": 0.0}
    assert loop.model_agreement(env, tmp_path, 0.33, fit, settling, 0.7, 500e-9) == pytest.approx(
        agreement_pct(np.r_[settling[1:], 10e-12], settling))
    assert agreement_pct(np.r_[settling[1:], 10e-12], settling) > 20


def test_model_agreement_needs_a_first_error(monkeypatch, tmp_path):
    agreement_inputs(monkeypatch, [50e-12])
    env = {"corner": "tt", "rscale": "1", "cscale": "1"}
    fit = {"f0": 4.5e9, "gain": 1.8e9, "vfit": 0.33, "curvature": 0.0}
    with pytest.raises(loop.BenchError):
        loop.model_agreement(env, tmp_path, 0.33, fit, np.array([np.nan, 40e-12]), 0.7, 500e-9)


def test_oscillator_runs_release_the_divider_as_the_check_run(monkeypatch):
    seen = {}

    def run(env, folder, name, stop, names, **settings):
        seen.update(settings)
        time = np.linspace(0, stop, 20001)
        return {"time": time, "v(xpll.ph0)": 0.35 + 0.35 * np.sin(2 * np.pi * 4.4e9 * time)}

    monkeypatch.setattr(loop, "transistor_run", run)
    frequency = loop.oscillator(ENV_TT, None, 25, 0.33723, "band025")
    assert frequency == pytest.approx(4.4e9, rel=1e-4)
    assert seen["release_divider"] and not seen["loop"]
    deck = loop.deck(ENV_TT, 25, 0.33723, False, 5e-9, release_divider=True).splitlines()
    assert "vrst rst 0 pwl(0 {vdd} 1.99e-09 {vdd} 2.01e-09 0)" in deck and "vdd vdd 0 {vdd}" in deck
