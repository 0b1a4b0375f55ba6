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


def test_bench_outside_signoff_fails(monkeypatch):
    model = bench()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model.BenchError):
        model.environment()
