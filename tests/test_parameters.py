"""A parameter that signoff sets (the doubled wire load) must take the place of the project's value in every deck.

ngspice keeps the last value given to a parameter, so the project's parameters are included before signoff's
header. The first test shows that on ngspice itself; the others read the heads of the benches' decks.
"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import divider  # noqa: E402
import model  # noqa: E402
import tuning  # noqa: E402

# loaded by path, because model/loop.py holds the loop equations under the same module name
_SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop)

PARAMETERS = f'.include "{ROOT / "spice/params.spice"}"'
HEADER = '.include "header.spice"'
ENV = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "dir": ".", "vdd": "0.7"}


def wire_load(tmp_path, order):
    (tmp_path / "header.spice").write_text(".param cwire=3e-16\n")
    lines = ["* wire load"] + [{"parameters": PARAMETERS, "header": HEADER}[name] for name in order]
    lines += ["c1 a 0 {cwire}", "v1 a 0 1", ".control", "op", "print @c1[capacitance]", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = [line for line in run.stdout.splitlines() if "@c1[capacitance]" in line]
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    return float(found[0].split("=")[1])


def test_last_value_wins_in_ngspice(tmp_path):
    assert wire_load(tmp_path, ["parameters", "header"]) == pytest.approx(3e-16)
    assert wire_load(tmp_path, ["header", "parameters"]) == pytest.approx(1.5e-16)


def parameters_first(lines):
    assert lines.count(PARAMETERS) == 1
    assert lines.index(PARAMETERS) < lines.index(HEADER)


@pytest.mark.parametrize("deck", [
    lambda: divider.deck(ENV, divider.FREQUENCIES[0]),
    lambda: tuning.deck(ENV, [(0, 0.325)], [0.2e-9], [1e-9], 0.7, {0: (1e-9, 0.8)})[0],
    lambda: loop.deck(ENV, 32, 0.325, False, 10e-9),
    lambda: loop.pump_deck(ENV, 0.325)[0],
    lambda: "\n".join(model.head(ENV, "oscillator")),
    lambda: "\n".join(model.head(ENV, "pump", ["spice/params.spice"])),
])
def test_decks_take_the_parameters_before_the_header(deck):
    parameters_first(deck().splitlines())
