import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


# slack reports with known answers
def test_setup_report_gives_its_worst_path():
    assert figures.worst_slack_ns(case("flow_setup_slow.rpt"), "slow", "max") == pytest.approx(0.09231)


def test_hold_report_gives_its_worst_path():
    assert figures.worst_slack_ns(case("flow_hold_fast.rpt"), "fast", "min") == pytest.approx(0.01614)


def test_violated_path_stays_negative():
    assert figures.worst_slack_ns(case("flow_setup_violated.rpt"), "fast", "max") == pytest.approx(-0.0354)


def test_time_unit_is_read():
    text = case("flow_hold_fast.rpt").replace("time 1ps", "time 1ns")
    assert figures.worst_slack_ns(text, "fast", "min") == pytest.approx(16.14)


@pytest.mark.parametrize("first, second, expected", [
    (0.09231, 0.50221, 0.09231),
    (0.50221, 0.09231, 0.09231),
    (0.01614, 0.06388, 0.01614),
    (0.06388, 0.01614, 0.01614),
    (-0.0354, 0.09231, -0.0354),
    (0.09231, -0.0354, -0.0354),
])
def test_worst_of_two_corners_in_either_order(first, second, expected):
    assert figures.worst(first, second) == expected


@pytest.mark.parametrize("first, second", [(None, 0.1), (0.1, None), (math.nan, 0.1), (0.1, math.inf)])
def test_worst_refuses_a_missing_value(first, second):
    with pytest.raises(figures.ReportError):
        figures.worst(first, second)


# reports that must not give a figure
@pytest.mark.parametrize("old, new", [
    ("92.31   slack (MET)", "-92.31   slack (MET)"),
    ("1431.78   slack (MET)", "1431.78   slack (VIOLATED)"),
    ("92.31   slack (MET)", "-0.00   slack (VIOLATED)"),
    ("92.31   slack (MET)", "0.00   slack (VIOLATED)"),
])
def test_wrong_sign_fails(old, new):
    text = case("flow_setup_slow.rpt").replace(old, new)
    assert text != case("flow_setup_slow.rpt")
    with pytest.raises(figures.ReportError):
        figures.worst_slack_ns(text, "slow", "max")


@pytest.mark.parametrize("text", [
    "",
    "time 1ps\n",
    "time 1ps\nNo paths found.\n",
    case("flow_setup_cut.rpt"),
    case("flow_setup_slow.rpt").replace("time 1ps\n", ""),
    case("flow_setup_slow.rpt").replace("time 1ps", "time 1kps"),
    case("flow_setup_slow.rpt").replace("92.31   slack", "nan   slack"),
    case("flow_setup_slow.rpt").replace("92.31   slack", "9x.31   slack"),
    case("flow_setup_slow.rpt").replace("92.31   slack (MET)", "92.31   slack (MET)\n 92.31   slack (MET)"),
    case("flow_setup_slow.rpt").replace("Corner: slow\n", "", 1),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(figures.ReportError):
        figures.worst_slack_ns(text, "slow", "max")


@pytest.mark.parametrize("corner, delay", [("fast", "max"), ("slow", "min")])
def test_report_of_another_corner_or_check_fails(corner, delay):
    with pytest.raises(figures.ReportError):
        figures.worst_slack_ns(case("flow_setup_slow.rpt"), corner, delay)


# violations left by the detailed router
def test_clean_route_gives_zero():
    assert figures.route_violations(case("flow_route_clean.log"), "") == 0


def test_violations_left_are_counted():
    assert figures.route_violations(case("flow_route_left.log"), case("flow_route_drc.rpt")) == 2


@pytest.mark.parametrize("log, drc", [
    ("flow_route_unfinished.log", None),
    ("flow_route_left.log", None),
    ("flow_route_clean.log", "flow_route_drc.rpt"),
])
def test_unfinished_or_inconsistent_route_fails(log, drc):
    with pytest.raises(figures.ReportError):
        figures.route_violations(case(log), case(drc) if drc else "")


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "Number of violations" not in line)
    with pytest.raises(figures.ReportError):
        figures.route_violations(text, "")


# warnings of the timing session
def test_kit_library_warnings_pass():
    assert figures.constraint_warnings(case("flow_timing_clean.log")) == []


@pytest.mark.parametrize("log", ["flow_timing_unmatched.log", "flow_timing_unconstrained.log"])
def test_sdc_that_matches_nothing_or_leaves_paths_out_is_caught(log):
    assert figures.constraint_warnings(case(log))


# the whole script on a flow's folders
def flow_folders(tmp_path):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    setup = case("flow_setup_slow.rpt")
    hold = case("flow_hold_fast.rpt")
    (reports / "7_setup_slow.rpt").write_text(setup)
    (reports / "7_setup_fast.rpt").write_text(setup.replace("Corner: slow", "Corner: fast").replace("92.31   slack", "502.21   slack"))
    hold_slow = hold.replace("Corner: fast", "Corner: slow")
    for fast, slow in (("29.22", "95.90"), ("20.51", "77.10"), ("16.14", "63.88")):
        hold_slow = hold_slow.replace(f"{fast}   slack", f"{slow}   slack")
    (reports / "7_hold_slow.rpt").write_text(hold_slow)
    (reports / "7_hold_fast.rpt").write_text(hold)
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_timing_clean.log", logs / "7_timing.log")
    return logs, reports


def test_script_prints_every_figure(tmp_path, capsys):
    logs, reports = flow_folders(tmp_path)
    assert figures.main([str(logs), str(reports)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 0.09231",
        "setup_slack_fast_ns = 0.50221",
        "hold_slack_slow_ns = 0.06388",
        "hold_slack_fast_ns = 0.01614",
        "setup_slack_ns = 0.09231",
        "hold_slack_ns = 0.01614",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("missing", ["reports/7_hold_slow.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log",
                                     "logs/7_timing.log"])
def test_script_with_a_missing_report_prints_nothing(tmp_path, capsys, missing):
    logs, reports = flow_folders(tmp_path)
    (tmp_path / missing).unlink()
    assert figures.main([str(logs), str(reports)]) == 1
    assert capsys.readouterr().out == ""


def test_script_refuses_a_warned_timing_session(tmp_path, capsys):
    logs, reports = flow_folders(tmp_path)
    shutil.copy(CASES / "flow_timing_unmatched.log", logs / "7_timing.log")
    assert figures.main([str(logs), str(reports)]) == 1
    assert capsys.readouterr().out == ""
