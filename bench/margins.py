#!/usr/bin/env python3
"""Margin table of two signoff runs of the same configuration: wire loads of 0.15 fF and of 0.30 fF.

Usage: margins.py CONFIG --base VALUES... --doubled VALUES... [--out FILE]

CONFIG is the signoff configuration (its included limits file is read too, from the project's root, where
the script runs); each VALUES file is a run's
spec/values.csv (row, where, value, unit, netlist). A load may take several files, for a bench run again at a
corner where it gave no value; a row at a corner given by two files of one load is an error. For every row and corner the table gives the limit, the
figure of each run and its margin to the limit as a percentage of the limit:

    margin = (value - min) / |min| * 100     for a row with a least value
    margin = (max - value) / |max| * 100     for a row with a greatest value

A limit of zero has no percentage, and the margin is given in the row's unit. A row loses more than a quarter
of its margin when margin_doubled < 0.75 * margin_base with margin_base > 0; such rows, and rows that fail
with the doubled load, are listed under the table.

Exit status 1, with the table still written, when a row or corner has a value in one run and not the other,
or a run holds a row that the configuration lacks; exit 2 when a file is missing or a line is garbled. A row
with no value in either run (a part not built yet) is listed as not measured.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

QUARTER = 0.25


class TableError(Exception):
    pass


def read_config(config):
    """The spec rows of the configuration and its included files, in their order (name -> row dict), and the
    names of its corners."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    rows, corners = {}, []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        # signoff's paths are relative to the project's root, from which the table is made
        more_rows, more_corners = read_config(included)
        rows |= more_rows
        corners += more_corners
    corners += [corner["name"] for corner in data.get("corner", [])]
    for row in data.get("spec", []):
        if "name" not in row:
            raise TableError(f"{config}: a [[spec]] without a name")
        rows[row["name"]] = row
    return rows, corners


def read_values(path):
    """(row, corner) -> (value, unit, condition) from a values.csv; 'where' is the corner and any conditions."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or [field.strip().lower() for field in lines[0]] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: the first line is not 'row,where,value,unit,netlist'")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or not fields[0] or not fields[1].strip():
            raise TableError(f"{path}:{number}: expected row, where, value, unit, netlist, found {fields}")
        name, where, value, unit, _ = fields
        corner, *condition = where.split()
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: the value of {name} at {corner} is '{value}', not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: the value of {name} at {corner} is not finite")
        if (name, corner) in values:
            raise TableError(f"{path}:{number}: {name} at {corner} appears twice")
        values[(name, corner)] = (number_value, unit, " ".join(condition))
    return values


def read_runs(paths):
    """The values of one load from one or more values.csv files, none of which may repeat another's row and corner."""
    values = {}
    for path in paths:
        found = read_values(path)
        if twice := sorted(set(found) & set(values)):
            raise TableError(f"{path}: {twice[0][0]} at {twice[0][1]} is also in an earlier file of the same load")
        values |= found
    return values


def margin(row, value):
    """(margin, in percent) of a value against the row's limit; None where the row has no limit."""
    if "min" in row:
        limit, distance = row["min"], value - row["min"]
    elif "max" in row:
        limit, distance = row["max"], row["max"] - value
    else:
        return None
    if limit == 0:
        return distance, False
    return distance / abs(limit) * 100, True


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "no limit"


def compare(rows, base, doubled, corners):
    """Table lines, notes and problems: every row at each corner at which the configuration judges it (its own
    corners, or all), in the configuration's order. signoff sim --corner runs a row at other corners too; such
    values are left out and named in a note."""
    problems = [f"{name} at {corner} is in a run but not in the configuration"
                for name, corner in sorted(set(base) | set(doubled)) if name not in rows]
    judged = {name: row.get("corners") or corners for name, row in rows.items()}
    extra = sorted({f"{name} at {corner}" for name, corner in [*base, *doubled]
                    if name in rows and corner not in judged[name]})
    lines = ["| Row | Corner | Limit | 0.15 fF | Margin | 0.30 fF | Margin | Margin lost |",
             "|---|---|---|---|---|---|---|---|"]
    losses, failures, unmeasured = [], [], []
    for name, row in rows.items():
        present = judged[name]
        if not any((name, corner) in run for corner in present for run in (base, doubled)):
            unmeasured.append(name)
            lines.append(f"| {name} | | {limit_text(row)} | not measured | | not measured | | |")
            continue
        for corner in present:
            cells = []
            margins = []
            unit = ""
            for run, label in ((base, "0.15 fF"), (doubled, "0.30 fF")):
                if (name, corner) not in run:
                    problems.append(f"{name} at {corner} has no value in the {label} run")
                    cells += ["no value", ""]
                    margins.append(None)
                    continue
                value, unit, _ = run[(name, corner)]
                found = margin(row, value)
                margins.append(found)
                cells.append(f"{value:.4g} {unit}")
                cells.append("" if found is None else f"{found[0]:.1f}%" if found[1] else f"{found[0]:.4g} {unit}")
                if found is not None and found[0] < 0 and label == "0.30 fF":
                    failures.append(f"{name} at {corner}")
            lost = ""
            if None not in margins and margins[0][0] > 0:
                fraction = (margins[0][0] - margins[1][0]) / margins[0][0]
                lost = f"{fraction * 100:.0f}%"
                if fraction > QUARTER:
                    losses.append(f"{name} at {corner} ({lost})")
            stretch = " (stretch)" if row.get("stretch") else ""
            lines.append(f"| {name}{stretch} | {corner} | {limit_text(row)} | {cells[0]} | {cells[1]} | {cells[2]} | "
                         f"{cells[3]} | {lost} |")
    notes = [f"Rows that lose more than a quarter of their margin: {', '.join(losses) or 'none'}.",
             f"Rows missed with the doubled load: {', '.join(failures) or 'none'}.",
             f"Rows with no value in either run: {', '.join(unmeasured) or 'none'}.",
             f"Values at corners where the configuration does not judge the row, left out: {', '.join(extra) or 'none'}."]
    return lines, notes, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("--base", nargs="+", required=True)
    parser.add_argument("--doubled", nargs="+", required=True)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        rows, corners = read_config(args.config)
        base, doubled = read_runs(args.base), read_runs(args.doubled)
    except TableError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    lines, notes, problems = compare(rows, base, doubled, corners)
    conditions = {label: sorted({condition for *_, condition in run.values()} - {""}) or ["none"]
                  for label, run in (("0.15 fF", base), ("0.30 fF", doubled))}
    text = "\n".join(["Generated by bench/margins.py from the two runs below; not edited by hand.", "",
                      f"Runs: 0.15 fF from {' and '.join(args.base)} (conditions: {', '.join(conditions['0.15 fF'])}); "
                      f"0.30 fF from {' and '.join(args.doubled)} (conditions: {', '.join(conditions['0.30 fF'])}).", "",
                      *lines, "", *notes, *[f"Problem: {problem}." for problem in problems]]) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    if problems:
        print(f"margins: {len(problems)} problems, listed above", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
