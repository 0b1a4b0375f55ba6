import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from loop import Loop  # noqa: E402
from rxpll import measure, noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 222e-12
CHARGE = 0.5e-15


def sensitivity(phase):
    return 3e3 * math.sin(2 * math.pi * phase) + 1e3


def kicked_edges(plan, cycles=90):
    """Rising edges of a ring kicked at (cycle, phase) pairs, the phase counted from the edge as already moved."""
    edges = PERIOD * np.arange(1, cycles + 1)
    times = []
    for cycle, phase in plan:
        time = edges[cycle] + phase * PERIOD
        edges[edges > time] += sensitivity(phase) * CHARGE
        times.append(time)
    return edges, times


def test_isf_recovers_known_function():
    kicked, kicks = kicked_edges([(3 * k + 2, k / 24) for k in range(24)])
    phases, values = noise.isf_from_kicks(kicked, kicks, CHARGE)
    assert np.all(np.diff(phases) > 0)
    assert phases == pytest.approx(np.arange(24) / 24, abs=1e-6)
    assert values == pytest.approx([sensitivity(p) for p in phases], rel=1e-6, abs=1e-3)


def test_isf_needs_no_quiet_run_at_another_period():
    # the run is its own reference, so an offset start and a period other than the nominal one change nothing
    kicked, kicks = kicked_edges([(3 * k + 2, 0.25) for k in range(6)])
    phases, values = noise.isf_from_kicks(1.3e-9 + kicked * 1.01, 1.3e-9 + np.array(kicks) * 1.01, CHARGE)
    assert phases == pytest.approx(np.full(6, 0.25), abs=1e-6)
    assert values == pytest.approx(np.full(6, sensitivity(0.25) * 1.01), rel=1e-6)


def test_isf_sign_follows_the_delay():
    plan = [(3 * k + 2, 0.25) for k in range(4)]
    kicked, kicks = kicked_edges(plan)
    _, later = noise.isf_from_kicks(kicked, kicks, CHARGE)
    quiet = PERIOD * np.arange(1, kicked.size + 1)
    _, earlier = noise.isf_from_kicks(2 * quiet - kicked, kicks, CHARGE)
    assert later == pytest.approx(4e3, rel=1e-6)
    assert earlier == pytest.approx(-4e3, rel=1e-3)


def test_isf_refuses_crowded_large_or_garbled_input():
    kicked, kicks = kicked_edges([(3 * k + 2, 0.5) for k in range(6)])
    with pytest.raises(ValueError):
        noise.isf_from_kicks(kicked[:12], kicks, CHARGE)
    crowded, close = kicked_edges([(k + 2, 0.5) for k in range(6)])
    with pytest.raises(ValueError):
        noise.isf_from_kicks(crowded, close, CHARGE)
    moved = kicked.copy()
    moved[30:] += PERIOD / 3
    with pytest.raises(ValueError):
        noise.isf_from_kicks(moved, kicks, CHARGE)
    garbled = kicked.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        noise.isf_from_kicks(garbled, kicks, CHARGE)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(kicked, kicks, 0.0)


def ring_wave(glitch_at=None, period=PERIOD, vdd=0.665, points=40000):
    """A sine that rises through vdd/2 at whole periods, with an optional 40 mV pulse of 2 ps on one falling edge."""
    time = np.linspace(0, 6 * period, points)
    values = vdd / 2 + 0.26 * np.sin(2 * math.pi * time / period)
    if glitch_at is not None:
        values += 0.04 * (np.abs(time - glitch_at) < 1e-12)
    return time, values


def test_rising_edges_at_whole_periods():
    time, values = ring_wave()
    edges = noise.rising_edges(time, values, 0.665 / 2, 0.665 / 4)
    assert edges == pytest.approx(PERIOD * np.arange(1, 6), abs=1e-15)


def test_rising_edges_skip_a_kick_on_a_falling_edge():
    # the falling edge of the third cycle crosses vdd/2 at 2.5 periods, and the pulse lifts it back over for a moment
    time, values = ring_wave(glitch_at=2.5 * PERIOD + 3e-12)
    assert measure.crossings(time, values, 0.665 / 2).size == 6
    edges = noise.rising_edges(time, values, 0.665 / 2, 0.665 / 4)
    assert edges == pytest.approx(PERIOD * np.arange(1, 6), abs=1e-15)


def test_rising_edges_refuse_garbled_input():
    time, values = ring_wave()
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        noise.rising_edges(time, garbled, 0.3325, 0.166)
    with pytest.raises(ValueError):
        noise.rising_edges(time[:-1], values, 0.3325, 0.166)
    with pytest.raises(ValueError):
        noise.rising_edges(time[::-1], values, 0.3325, 0.166)
    with pytest.raises(ValueError):
        noise.rising_edges(time, values, 0.166, 0.3325)


def test_rms_of_flat_and_falling_spectra():
    f = np.geomspace(1e5, 1e9, 801)
    assert noise.rms(f, np.full(f.size, 1e-30), 1e6, 1e8) == pytest.approx(math.sqrt(1e-30 * 99e6), rel=1e-4)
    expected = math.sqrt(1e-18 * (1 / 1e6 - 1 / 1e8))
    assert noise.rms(f, 1e-18 / f ** 2, 1e6, 1e8) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ValueError):
        noise.rms(f[f > 2e6], np.full((f > 2e6).sum(), 1e-30), 1e6, 1e8)


def test_flicker_fit():
    f = np.geomspace(1e5, 1e10, 51)
    white, flicker = noise.fit_flicker(f, 4e-24 + 2e-17 / f)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_read_columns_refuses_garbled_and_missing(tmp_path):
    table = noise.read_columns(CASES / "model_noise_good.txt", ["frequency", "onoise_spectrum"])
    assert table["onoise_spectrum"][0] == pytest.approx(2.5e-12)
    with pytest.raises(ValueError):
        noise.read_columns(CASES / "model_noise_garbled.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(ValueError):
        noise.read_columns(CASES / "model_noise_good.txt", ["frequency", "inoise_spectrum"])
    with pytest.raises(ValueError):
        noise.read_columns(tmp_path / "absent.txt", ["frequency", "onoise_spectrum"])


def budget(**changes):
    f = np.geomspace(1e5, 1e10, 51)
    quiet = (f, np.zeros(f.size))
    arguments = dict(
        # a loop far below 1 MHz leaves the ring's noise unfiltered over the jitter band
        loop=Loop(icp=1e-9, fref=250e6), fout=4.5e9, kvco=1.8e9,
        isf=(np.arange(16) / 16, np.full(16, 2e3)), stage_spectra=[(f, np.full(f.size, 1e-22))] * 16, nodes=8,
        tuning=quiet, pump=quiet, pump_duty=0.02, reference_dbc=-400.0, fref=250e6, temperature=25.0,
        phase_generator=noise.EdgeNoise(0, 0, 4.5e9), divider=noise.EdgeNoise(0, 0, 250e6))
    arguments.update(changes)
    return noise.Budget(**arguments)


def test_ring_white_noise_against_closed_form():
    jitter = budget().jitter(1e6, 1e8)
    expected = math.sqrt(8 * 2e3 ** 2 * 1e-22 / (4 * math.pi ** 2) * (1 / 1e6 - 1 / 1e8))
    assert jitter["ring_thermal"] == pytest.approx(expected, rel=1e-3)
    assert jitter["ring_flicker"] == pytest.approx(0, abs=1e-18)
    doubled = budget(nodes=16).jitter(1e6, 1e8)
    assert doubled["ring_thermal"] == pytest.approx(expected * math.sqrt(2), rel=1e-3)


def test_flicker_follows_the_mean_sensitivity():
    f = np.geomspace(1e5, 1e10, 51)
    spectra = [(f, 1e-13 / f)] * 16
    odd = (np.arange(16) / 16, 2e3 * np.sin(2 * math.pi * np.arange(16) / 16))
    assert budget(isf=odd, stage_spectra=spectra).jitter(1e6, 1e8)["ring_flicker"] < 1e-20
    flat = budget(stage_spectra=spectra).jitter(1e6, 1e8)["ring_flicker"]
    expected = math.sqrt(8 * 2e3 ** 2 * 1e-13 / (4 * math.pi ** 2) * (1 / (2 * 1e6 ** 2) - 1 / (2 * 1e8 ** 2)))
    assert flat == pytest.approx(expected, rel=1e-3)


def test_reference_floor_inside_a_wide_loop():
    # a loop far above 100 MHz passes the reference unchanged
    wide = Loop(icp=80e-3, c1=43e-15, c2=1.43e-15, fref=1e30)
    jitter = budget(loop=wide, reference_dbc=-150.0, stage_spectra=[(np.geomspace(1e5, 1e10, 51), np.full(51, 1e-40))] * 16)
    value = jitter.jitter(1e6, 1e8)["reference"]
    expected = math.sqrt(2e-15 / (2 * math.pi * 250e6) ** 2 * 99e6)
    assert value == pytest.approx(expected, rel=0.02)
    assert 0.2e-12 < value < 0.35e-12


# edge noise of the phase generator and the divider

def chain():
    cells = noise.subcircuits((CASES / "edge_chain.spice").read_text())
    return noise.flatten(cells, "edge_chain", "xc", ["a", "enable", "y", "vdd", "0"])


def test_flatten_names_nodes_as_ngspice_does():
    elements = chain()
    names = {name: nodes for name, _, nodes, _ in elements}
    assert names["xc.x1.np"] == ("xc.b", "a", "vdd", "vdd")
    assert names["xc.x2.nn2"] == ("xc.x2.stack", "enable", "0", "0")
    assert names["xc.x2.rtrim"] == ("vdd", "xc.x2.mid")
    # the continuation line belongs to the device above it
    rest = [rest for name, _, _, rest in elements if name == "xc.x1.np"][0]
    assert rest.startswith("pmos_lvt") and "pdej=68n" in rest


def test_flatten_refuses_unknown_cells_and_counts():
    cells = noise.subcircuits((CASES / "edge_chain.spice").read_text())
    with pytest.raises(ValueError):
        noise.flatten(cells, "edge_missing", "xc", ["a"])
    with pytest.raises(ValueError):
        noise.flatten(cells, "edge_chain", "xc", ["a", "y", "vdd", "0"])
    with pytest.raises(ValueError):
        noise.subcircuits(".subckt open a b\nNp a b a a pmos_lvt l=20n nfin=1\n")


def test_stage_reaches_the_trim_resistor_and_the_stack():
    elements = chain()
    driven, stack = noise.stage(elements, "xc.c", {"vdd", "0", "enable"})
    assert {name for name, *_ in driven} == {"xc.x2.np", "xc.x2.rtrim", "xc.x2.nn1", "xc.x2.nn2", "xc.x2.cw_mid"}
    assert stack == {"xc.x2.mid", "xc.x2.stack"}
    driven, stack = noise.stage(elements, "xc.b", {"vdd", "0", "enable"})
    assert {name for name, *_ in driven} == {"xc.x1.np", "xc.x1.nn", "xc.x1.cw"}
    assert stack == set()
    with pytest.raises(ValueError):
        noise.stage(elements, "enable", {"vdd", "0"})


def test_trace_follows_the_last_gate_to_switch():
    elements = chain()
    fixed = {"vdd", "0", "enable"}
    ps = 1e-12
    crossings = {"a": np.array([-300 * ps, 0.0]), "xc.b": np.array([-290 * ps, 6 * ps]),
                 "xc.c": np.array([-280 * ps, 15 * ps]), "y": np.array([-270 * ps, 21 * ps])}
    path = noise.trace(elements, fixed, crossings, "y", 21 * ps, {"a"}, 50 * ps)
    assert [node for node, _ in path] == ["xc.b", "xc.c", "y"]
    assert [when for _, when in path] == pytest.approx([6 * ps, 15 * ps, 21 * ps])
    # a stage slower than the lookback breaks the path, which must fail and not give a shorter one
    with pytest.raises(ValueError):
        noise.trace(elements, fixed, crossings, "y", 21 * ps, {"a"}, 7 * ps)
    # the same when the slow stage lies on a branch and the other branch reaches an input
    branched = {"a": np.array([-5 * ps]), "xc.b": np.array([6 * ps]), "enable": np.array([11 * ps]),
                "xc.c": np.array([12 * ps]), "y": np.array([18 * ps])}
    with pytest.raises(ValueError, match="xc.b"):
        noise.trace(elements, {"vdd", "0"}, branched, "y", 18 * ps, {"a", "enable"}, 7 * ps)
    path = noise.trace(elements, {"vdd", "0"}, branched, "y", 18 * ps, {"a", "enable"}, 12 * ps)
    assert [node for node, _ in path] == ["xc.b", "xc.c", "y"]
    # the input never reached
    with pytest.raises(ValueError):
        noise.trace(elements, fixed, crossings, "y", 21 * ps, {"elsewhere"}, 50 * ps)
    missing = dict(crossings)
    del missing["xc.c"]
    with pytest.raises(ValueError):
        noise.trace(elements, fixed, missing, "y", 21 * ps, {"a"}, 50 * ps)


def test_crossings_and_slope_of_a_ramp():
    time = np.linspace(0, 100e-12, 101)
    values = np.clip((time - 40e-12) * 0.05e12, 0, 0.7)
    assert noise.all_crossings(time, values, 0.35) == pytest.approx([47e-12])
    falling = 0.7 - values
    assert noise.slope_at(time, values, 47e-12, 0.35, 0.1) == pytest.approx(0.05e12, rel=1e-9)
    assert noise.slope_at(time, falling, 47e-12, 0.35, 0.1) == pytest.approx(-0.05e12, rel=1e-9)
    with pytest.raises(ValueError):
        noise.slope_at(time, values, 200e-12, 0.35, 0.1)


def test_stage_jitter_from_a_known_density_and_slope():
    # 100 uA at 0.05 V/ps across 0.35 V: tau 7 ps, white 1e-23 A^2/Hz gives sqrt(1e-23 * 7e-12 / 2) / 100 uA
    variance, flicker = noise.stage_jitter(1e-23, 1e-16, 100e-6, 0.05e12, 0.35)
    assert math.sqrt(variance) == pytest.approx(59.16e-15, rel=1e-3)
    assert math.sqrt(flicker) == pytest.approx(0.7e-15, rel=1e-6)
    falling = noise.stage_jitter(1e-23, 1e-16, -100e-6, -0.05e12, 0.35)
    assert falling == pytest.approx((variance, flicker))
    doubled, _ = noise.stage_jitter(1e-23, 1e-16, 200e-6, 0.05e12, 0.35)
    assert math.sqrt(doubled) == pytest.approx(59.16e-15 / 2, rel=1e-3)
    steeper, _ = noise.stage_jitter(1e-23, 1e-16, 100e-6, 0.1e12, 0.35)
    assert math.sqrt(steeper) == pytest.approx(59.16e-15 / math.sqrt(2), rel=1e-3)


def test_stage_jitter_refuses_a_stage_that_drives_against_its_edge():
    with pytest.raises(ValueError):
        noise.stage_jitter(1e-23, 1e-16, -100e-6, 0.05e12, 0.35)
    with pytest.raises(ValueError):
        noise.stage_jitter(1e-23, 1e-16, 0.0, 0.05e12, 0.35)
    with pytest.raises(ValueError):
        noise.stage_jitter(float("nan"), 1e-16, 100e-6, 0.05e12, 0.35)
    with pytest.raises(ValueError):
        noise.EdgeNoise.of_stages([], 250e6)


def test_edge_noise_over_the_band():
    # 100 fs of white jitter an edge at 250 MHz spreads flat to 125 MHz
    grid = np.geomspace(1e5, 1e9, 801)
    white = noise.EdgeNoise(100e-15 ** 2, 0, 250e6)
    assert noise.rms(grid, white.time_psd(grid), 1e6, 1e8) == pytest.approx(100e-15 * math.sqrt(2 * 99e6 / 250e6), rel=1e-3)
    flicker = noise.EdgeNoise(0, 2e-15 ** 2, 250e6)
    assert noise.rms(grid, flicker.time_psd(grid), 1e6, 1e8) == pytest.approx(2e-15 * math.sqrt(math.log(100)), rel=1e-3)
    both = white + flicker
    assert (both.variance, both.flicker) == (white.variance, flicker.flicker)
    with pytest.raises(ValueError):
        white + noise.EdgeNoise(0, 0, 4.5e9)


def test_phase_generator_adds_unfiltered_and_divider_follows_the_reference():
    generator = noise.EdgeNoise(200e-15 ** 2, 0, 4.5e9)
    divider = noise.EdgeNoise(300e-15 ** 2, 0, 250e6)
    narrow = budget(phase_generator=generator, divider=divider).jitter(1e6, 1e8)
    assert narrow["phase_generator"] == pytest.approx(200e-15 * math.sqrt(2 * 99e6 / 4.5e9), rel=1e-3)
    # a loop far below 1 MHz removes the divider's noise from the band
    assert narrow["divider"] < 1e-3 * 300e-15
    wide = Loop(icp=80e-3, c1=43e-15, c2=1.43e-15, fref=1e30)
    passed = budget(loop=wide, divider=divider).jitter(1e6, 1e8)["divider"]
    assert passed == pytest.approx(300e-15 * math.sqrt(2 * 99e6 / 250e6), rel=0.02)


def test_held_stage_lines_hold_all_but_the_output_and_the_stack():
    elements = chain()
    driven, stack = noise.stage(elements, "xc.c", {"vdd", "0", "enable"})
    bias = {"xc.b": 0.12, "xc.c": 0.35, "enable": 0.7, "vdd": 0.7}
    lines = noise.held_stage_lines(3, driven, stack, "xc.c", bias)
    held = [line for line in lines if line.startswith("vh3_")]
    assert sorted(line.split()[1] for line in held) == ["s3_enable", "s3_vdd", "s3_xc_b"]
    assert "vout3 s3_xc_c_held 0 dc 0.350000 ac 1" in lines
    assert "vsense3 s3_xc_c_held s3_xc_c 0" in lines
    assert any(line.startswith("r3_") and " s3_vdd s3_xc_x2_mid " in line for line in lines)
    del bias["enable"]
    with pytest.raises(ValueError):
        noise.held_stage_lines(3, driven, stack, "xc.c", bias)


def test_operating_point_and_noise_tables_refuse_garbled_input(tmp_path):
    values = noise.read_values(CASES / "edge_op_good.txt", ["i(vsense0)", "i(vsense1)"])
    assert values["i(vsense0)"] == pytest.approx(-3.553821557034e-06)
    with pytest.raises(ValueError):
        noise.read_values(CASES / "edge_op_garbled.txt", ["i(vsense0)"])
    with pytest.raises(ValueError):
        noise.read_values(CASES / "edge_op_good.txt", ["i(vsense2)"])
    with pytest.raises(ValueError):
        noise.read_values(tmp_path / "absent.txt", ["i(vsense0)"])
    with pytest.raises(ValueError):
        noise.read_columns(CASES / "edge_noise_short.txt", ["frequency", "onoise_spectrum"])
