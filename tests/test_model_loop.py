import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import loopmodel  # noqa: E402
from loop import Loop, step_response  # noqa: E402

NOMINAL = dict(gain=0.40, v_start=0.3445, icp_up=80e-6, icp_dn=80e-6, r=3.6e3, c1=43e-12, c2=1.43e-12, n=18)

needs_osdi = pytest.mark.skipif(not (ROOT / "build" / "osdi" / "ring.osdi").is_file(),
                                reason="build/osdi is not built; make test builds it first")


def test_divider_bits():
    assert loopmodel.divider_bits(14) == ([1, 1, 0], [0, 1])
    assert loopmodel.divider_bits(18) == ([0, 0, 1], [0, 1])
    for bad in (13, 19, 16.5):
        with pytest.raises(ValueError):
            loopmodel.divider_bits(bad)


def test_reset_width_mapping():
    assert loopmodel.treset_for(76.2e-12) == pytest.approx(110e-12, rel=0.01)
    assert loopmodel.treset_for(43.1e-12) == pytest.approx(60e-12, rel=0.01)
    with pytest.raises(ValueError):
        loopmodel.treset_for(2e-12)


@needs_osdi
def test_model_follows_the_linear_loop(tmp_path):
    # the first cycles of a 50 ps step from the exact frequency, against the sampled linear loop; the pump is
    # enabled after the first reference edge, so the linear loop's cycle k is the model's k + 1
    errors = loopmodel.run_model(tmp_path, f_start=4.5e9, stop=44e-9, reset_width=69e-12, **NOMINAL)
    linear = step_response(Loop(kvco=0.40 * 4.5e9), 50e-12, errors.size)
    assert errors[0] == pytest.approx(50e-12, abs=0.3e-12)
    assert errors[1:10] == pytest.approx(linear[:9], abs=0.8e-12)
    assert np.all(np.diff(errors[1:10]) < 0)


@needs_osdi
def test_model_frequency_offset_without_pump(tmp_path):
    # with the pump all but off, an oscillator 0.1% fast brings fb earlier by 4 ps a cycle; the first entry is
    # the first reference edge, which leads the first divider edge by the shift
    errors = loopmodel.run_model(tmp_path, f_start=4.5e9 * 1.001, stop=24e-9, reset_width=69e-12,
                                 **{**NOMINAL, "icp_up": 1e-12, "icp_dn": 1e-12})
    assert errors[0] == pytest.approx(50e-12, abs=0.3e-12)
    assert errors[1] == pytest.approx(50e-12 - 4e-12 / 1.001, abs=0.3e-12)
    assert np.diff(errors) == pytest.approx(np.full(errors.size - 1, -4e-12 / 1.001), abs=0.1e-12)


@needs_osdi
def test_model_starts_from_the_filter_voltages(tmp_path):
    # with the pump all but off, both capacitors 5 mV below v_start slow the ring by 0.2%, which brings fb
    # 8.02 ps later a cycle
    quiet = {**NOMINAL, "icp_up": 1e-12, "icp_dn": 1e-12}
    low = quiet["v_start"] - 5e-3
    errors = loopmodel.run_model(tmp_path / "both", f_start=4.5e9, stop=24e-9, vctrl_first=low, zero_first=low,
                                 **quiet)
    assert errors[0] == pytest.approx(50e-12, abs=0.3e-12)
    assert np.diff(errors) == pytest.approx(np.full(errors.size - 1, 4e-9 * (1 / 0.998 - 1)), abs=0.1e-12)

    # C2 alone shares its 5 mV with C1 with a 5 ns time constant, which leaves vctrl 0.161 mV low, 0.26 ps a
    # cycle; C1 alone leaves it 4.84 mV low
    alone = {"C2": (low, quiet["v_start"]), "C1": (quiet["v_start"], low)}
    drift = {}
    for name, (vctrl, zero) in alone.items():
        errors = loopmodel.run_model(tmp_path / name, f_start=4.5e9, stop=60e-9, vctrl_first=vctrl,
                                     zero_first=zero, **quiet)
        drift[name] = errors[-1] - errors[-2]
    shared = 5e-3 * 1.43 / 44.43
    assert drift["C2"] == pytest.approx(4e-9 * 0.40 * shared, abs=0.05e-12)
    assert drift["C1"] == pytest.approx(4e-9 * 0.40 * (5e-3 - shared), rel=0.02)


def test_model_refuses_a_missing_model(tmp_path, monkeypatch):
    monkeypatch.setattr(loopmodel, "OSDI", ["no_such_model"])
    with pytest.raises(loopmodel.ModelError):
        loopmodel.run_model(tmp_path, f_start=4.5e9, stop=10e-9, **NOMINAL)


def test_lock_events_reader(tmp_path):
    names = loopmodel.LOCK_VECTORS
    rows = [[k * 1e-12] + [0.0] * len(names) for k in range(5)]
    rows.insert(3, list(rows[2]))
    path = tmp_path / "lock.txt"
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    data = loopmodel.read_events(path, names)
    assert data["time"].size == 5
    path.write_text(" ".join(["time", *names[:-1]]) + "\n" + "\n".join(" ".join(map(str, row[:-1])) for row in rows))
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_events(path, names)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_events(tmp_path / "absent.txt", names)
