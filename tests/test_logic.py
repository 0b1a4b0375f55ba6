import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


# figures printed by the benches
def test_figure_reads_its_own_line():
    text = "checks = 212\nreset_unknowns = 3\nfailures = 0\n"
    assert logic_run.figure(text, "failures") == 0
    assert logic_run.figure(text, "reset_unknowns") == 3
    assert logic_run.figure(text, "checks") == 212


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures =\n",
    "prefix failures = 0\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.figure(text, "failures")


def test_summary_counts_listed_failures():
    text = "FAIL lock N=14: locked\nFAIL open loop +0.75%: never reads as locked\nchecks = 9\nfailures = 2\n"
    assert logic_run.summary(text) == (9, 2)
    assert logic_run.summary("checks = 5\nfailures = 0\n") == (5, 0)


@pytest.mark.parametrize("text", [
    "FAIL one\nchecks = 9\nfailures = 0\n",
    "checks = 9\nfailures = 1\n",
    "checks = 0\nfailures = 0\n",
    "FAIL one\nFAIL two\nchecks = 1\nfailures = 2\n",
    "FAIL one\nchecks = 9\n",
])
def test_summary_inconsistent_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.summary(text)


def test_command_that_fails_raises(tmp_path):
    with pytest.raises(logic_run.BenchError):
        logic_run.command(["false"], tmp_path, "false.log")


# reset test on known designs
def reset_unknowns(tmp_path, sources):
    image = tmp_path / "reset.vvp"
    logic_run.command(["iverilog", "-g2012", "-o", image, ROOT / "bench" / "logic" / "tb_reset.sv", *sources],
                      tmp_path, "build.log")
    return logic_run.figure(logic_run.command(["vvp", "-n", image], tmp_path, "reset.log"), "reset_unknowns")


def test_reset_counts_undriven_and_floating_bits(tmp_path):
    assert reset_unknowns(tmp_path, [CASES / "logic_stub_unknown.sv"]) == 8


def test_reset_counts_an_output_cleared_only_by_a_clock(tmp_path):
    assert reset_unknowns(tmp_path, [CASES / "logic_stub_late.sv"]) == 1


def test_reset_of_the_controller(tmp_path):
    assert reset_unknowns(tmp_path, logic_run.RTL) == 0
