import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pump_windows_hold_one_offset_each():
    # a window that reached into the other half once mixed a 375 ps DN pulse into the 72 ps reset pulses
    model = bench()
    ref, fb, windows = model.pump_schedule()
    ref, fb = np.array(ref), np.array(fb)
    assert len(windows) == 2
    for (start, end), sign in zip(windows, (1, -1)):
        inside = (ref > start) & (ref < end)
        assert inside.sum() == model.PUMP_AVERAGE
        assert np.all(np.sign(fb[inside] - ref[inside]) == sign)
        assert end - start == pytest.approx(model.PUMP_AVERAGE * 4e-9)
    assert windows[1][1] < 4e-9 * (2 * model.PUMP_CYCLES + 1)


def test_pump_deck_holds_the_detector_at_rest():
    model = bench()
    env = {"corner": "ff_cold", "vdd": "0.735", "header": "h.spice", "netlist": "n.spice"}
    text = model.pump_deck(env, 0.34, 4e-9 * (2 * model.PUMP_CYCLES + 1))
    assert "v(xpfd.ux)=0.7350" in text and "v(xpfd.rst)=0.0000" in text
    assert " balance " in text and " trim " not in text
    assert "chgtol=1e-16" in text
    # the detector's fastest edge took 2.1 ps at ff_cold with 1.2 passives
    step = text.split(".tran ")[1].split()[3]
    assert step.endswith("p") and float(step[:-1]) <= 2.1


def test_bench_outside_signoff_fails(monkeypatch):
    model = bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model.BenchError):
        model.environment()


def test_workers_from_the_environment(monkeypatch):
    model = bench()
    monkeypatch.delenv("MODEL_WORKERS", raising=False)
    assert model.worker_count() == 2
    monkeypatch.setenv("MODEL_WORKERS", "1")
    assert model.worker_count() == 1
    for text in ("0", "two", "", "-1"):
        monkeypatch.setenv("MODEL_WORKERS", text)
        with pytest.raises(model.BenchError):
            model.worker_count()


def test_inline_runs_in_order_and_keeps_errors():
    model = bench()
    order = []
    inline = model.Inline()
    first = inline.submit(lambda value: order.append(value) or value * 2, 3)
    order.append("after")
    assert order == [3, "after"] and first.result() == 6
    failed = inline.submit(lambda: 1 / 0)
    with pytest.raises(ZeroDivisionError):
        failed.result()


def test_worst_edge_in_either_order():
    model = bench()
    quiet = model.noise.EdgeNoise(50e-15 ** 2, 0, 4.5e9)
    loud = model.noise.EdgeNoise(80e-15 ** 2, 0, 4.5e9)
    flickering = model.noise.EdgeNoise(0, 30e-15 ** 2, 4.5e9)
    assert model.worst_edge({"rising": quiet, "falling": loud}) is loud
    assert model.worst_edge({"rising": loud, "falling": quiet}) is loud
    assert model.worst_edge({"rising": loud, "falling": flickering}) is flickering
    assert model.worst_edge({"rising": flickering, "falling": loud}) is flickering
    with pytest.raises(model.BenchError):
        model.worst_edge({})


def test_divider_deck_keeps_the_reference_edge_off_the_clock_corners():
    # a reference edge that started on the clock's falling edge stopped the run with too small a time step
    model = bench()
    env = {"corner": "ss_hot", "vdd": "0.665", "header": "h.spice", "netlist": "n.spice"}
    stop, ref_edge, release, deck = model.divider_deck(env, 0.34)
    period = 1 / (18 * model.REF_HZ)
    start = model.CLOCK_START - model.CLOCK_EDGE / 2
    corners = np.array([start + k * period + offset for k in range(40)
                        for offset in (0, model.CLOCK_EDGE, period / 2, period / 2 + model.CLOCK_EDGE)])
    for edge in (ref_edge - 10e-12, ref_edge + 10e-12, release - 10e-12, release + 10e-12):
        assert np.min(np.abs(corners - edge)) > 5e-12
    assert release < ref_edge < stop
    text = deck("1p")
    assert "pulse(0 {vdd}" in text and "xdut clk prog0 prog1 prog2 swallow0 swallow1 rst fb vdd 0 divider" in text
    assert "vprog2 prog2_source 0 pwl(0 0" in text and "vprog0 prog0_source 0 0" in text
