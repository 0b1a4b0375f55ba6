#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def time_unit_ns(text):
    found = re.findall(r"^time 1(\w+)$", text, flags=re.MULTILINE)
    if len(found) != 1 or found[0] not in TIME_UNITS_NS:
        raise ReportError("expected one line 'time 1ps' (or fs, ns) naming the report's time unit")
    return TIME_UNITS_NS[found[0]]


def worst_slack_ns(text, corner, delay):
    """Worst slack in ns over the paths of one report_checks report, one path group each."""
    unit = time_unit_ns(text)
    paths = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError(f"no path in the {delay} report at {corner}")

    slacks = []
    for path in paths:
        corners = re.findall(r"^Corner: (\S+)\s*$", path, flags=re.MULTILINE)
        types = re.findall(r"^Path Type: (\S+)\s*$", path, flags=re.MULTILINE)
        if corners != [corner] or types != [delay]:
            raise ReportError(f"a path of the {delay} report at {corner} reads corner {corners} and type {types}")
        found = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", path, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"a path of the {delay} report at {corner} has {len(found)} slack lines")
        value, verdict = found[0]
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"slack '{value}' is not a number") from None
        if not math.isfinite(slack):
            raise ReportError(f"slack '{value}' is not finite")

        # a violation that rounds to zero would pass a bar of zero, so it is refused
        if (verdict == "VIOLATED") != value.startswith("-") or (verdict == "VIOLATED" and slack == 0):
            raise ReportError(f"slack {value} is marked {verdict}")
        slacks.append(slack * unit)
    return min(slacks)


def constraint_warnings(log_text):
    """Warnings of the timing session. A name in the SDC that matches nothing gives only a warning there.

    STA-1111 is allowed because the kit's fast library adds default XOR, XNOR and half-adder arcs that the
    slow one lacks, while the conditional arcs of both are timed at each corner.
    """
    return [line for line in log_text.splitlines()
            if line.startswith(("Warning:", "[ERROR")) or (line.startswith("[WARNING STA-") and "STA-1111" not in line)]


def worst(first, second):
    for value in (first, second):
        if value is None or not math.isfinite(value):
            raise ReportError(f"slack {value} cannot be compared")
    return min(first, second)


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its final DRC report."""
    if "Complete detail routing." not in log_text:
        raise ReportError("the detailed router did not finish")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the detailed router's log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != count:
        raise ReportError(f"the detailed router counts {count} violations but its DRC report lists {listed}")
    return count


def figures(logs, reports):
    values = {}
    for check, delay in CHECKS:
        for corner in CORNERS:
            text = read(Path(reports) / f"7_{check}_{corner}.rpt")
            values[f"{check}_slack_{corner}_ns"] = worst_slack_ns(text, corner, delay)
    for check, _ in CHECKS:
        values[f"{check}_slack_ns"] = worst(*(values[f"{check}_slack_{corner}_ns"] for corner in CORNERS))
    if warnings := constraint_warnings(read(Path(logs) / "7_timing.log")):
        raise ReportError(f"the timing session warned: {warnings[0]}")
    values["route_violations"] = route_violations(read(Path(logs) / "5_2_route.log"),
                                                  read(Path(reports) / "5_route_drc.rpt"))
    return values


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py LOG_DIR REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
