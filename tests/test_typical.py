import importlib.util
import sys
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location("typical", Path(__file__).resolve().parents[1] / "bench" / "typical.py")
typical = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(typical)


def test_command_sees_the_typical_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    shown = tmp_path / "shown.txt"
    code = typical.main(tmp_path / "run", [sys.executable, "-c",
                        "import os, sys; open(sys.argv[1], 'w').write(' '.join(os.environ[k] for k in "
                        "('SIGNOFF_CORNER', 'SIGNOFF_VDD', 'SIGNOFF_DIR', 'SPICE_USERINIT_DIR')))", str(shown)])
    assert code == 0
    corner, vdd, folder, init = shown.read_text().split()
    assert (corner, vdd) == ("tt", "0.7")
    assert folder == init == str(tmp_path / "run")
    header = (tmp_path / "run" / "header.spice").read_text()
    assert "/pdk/asap7/models/ngspice/7nm_TT.pm" in header and ".temp 25" in header
    assert ".subckt ring_stage" in (tmp_path / "run" / "cells.spice").read_text()


def test_failing_command_is_passed_on(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert typical.main(tmp_path / "run", [sys.executable, "-c", "raise SystemExit(3)"]) == 3


def test_missing_netlists_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(typical, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        typical.prepare(tmp_path / "run")
