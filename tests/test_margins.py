"""Margin table of the 0.15 fF and 0.30 fF runs: known tables, both orders, and inputs that must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import margins  # noqa: E402

CASES = Path("tests/cases/margins")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def table(base, doubled):
    rows, corners = margins.read_config(CASES / "config.toml")
    return margins.compare(rows, margins.read_values(CASES / base), margins.read_values(CASES / doubled), corners)


def line(lines, name, corner):
    found = [text for text in lines if text.startswith(f"| {name} | {corner} |")]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_included_rows_come_first():
    rows, corners = margins.read_config(CASES / "config.toml")
    assert list(rows) == ["gain", "spur", "wrong", "untrimmed", "slack", "spacing"]
    assert corners == ["tt", "ss_hot"]


def test_known_margins():
    lines, notes, problems = table("base.csv", "doubled.csv")
    assert problems == []
    # least value 4: 8 is 100% above it, 6 is 50%, so half the margin is lost
    assert line(lines, "gain", "tt")[2:] == ["at least 4", "8 1/V", "100.0%", "6 1/V", "50.0%", "50%"]
    # 5 is 25% above it and 3.5 fails by 12.5%
    assert line(lines, "gain", "ss_hot")[4:] == ["25.0%", "3.5 1/V", "-12.5%", "150%"]
    # greatest value -35 dBc: -88 is 53 dB, or 151.4% of the limit, below it
    assert line(lines, "spur", "tt")[4] == "151.4%" and line(lines, "spur", "tt")[6] == "128.6%"
    # a limit of zero gives the margin in the unit
    assert line(lines, "wrong", "tt")[3:7] == ["0 cases", "0 cases", "1 cases", "-1 cases"]
    assert line(lines, "untrimmed", "tt")[2:] == ["no limit", "1.5 %", "", "2.5 %", "", ""]
    assert line(lines, "spacing", "tt")[4:] == ["50.0%", "1.8 ps", "10.0%", "80%"]
    assert notes[0] == ("Rows that lose more than a quarter of their margin: gain at tt (50%), gain at ss_hot (150%), "
                        "spacing at tt (80%).")
    assert notes[1] == "Rows missed with the doubled load: gain at ss_hot, wrong at tt."
    assert notes[2] == "Rows with no value in either run: slack."
    # spur is judged at tt alone, so its ss_hot value from a run at every corner is left out
    assert notes[3] == "Values at corners where the configuration does not judge the row, left out: spur at ss_hot."
    assert not [text for text in lines if text.startswith("| spur | ss_hot")]


def test_swapped_runs_gain_margin():
    lines, notes, problems = table("doubled.csv", "base.csv")
    assert problems == []
    assert line(lines, "gain", "tt")[3:] == ["6 1/V", "50.0%", "8 1/V", "100.0%", "-100%"]
    assert line(lines, "spacing", "tt")[-1] == "-400%"
    # the loss is judged only where the first run has a margin, and gain at ss_hot had none in it
    assert line(lines, "gain", "ss_hot")[-1] == ""
    assert notes[0] == "Rows that lose more than a quarter of their margin: none."
    assert notes[1] == "Rows missed with the doubled load: none."


def test_row_missing_from_one_run_is_a_problem():
    lines, _, problems = table("base.csv", "doubled_missing_row.csv")
    assert problems == ["spur at tt has no value in the 0.30 fF run"]
    assert line(lines, "spur", "tt")[5] == "no value"
    _, _, problems = table("doubled_missing_row.csv", "base.csv")
    assert problems == ["spur at tt has no value in the 0.15 fF run"]


def test_unknown_row_is_a_problem():
    _, _, problems = table("base.csv", "doubled_unknown_row.csv")
    assert problems == ["lost at tt is in a run but not in the configuration"]


@pytest.mark.parametrize("name", ["doubled_garbled.csv", "doubled_short_line.csv", "absent.csv"])
def test_bad_input_fails(name):
    with pytest.raises(margins.TableError):
        margins.read_values(CASES / name)


def test_runs_of_one_load_join():
    joined = margins.read_runs([CASES / "doubled_missing_row.csv", CASES / "doubled_spur_rerun.csv"])
    assert joined == margins.read_values(CASES / "doubled.csv")


def test_runs_of_one_load_must_not_repeat_a_value():
    with pytest.raises(margins.TableError, match="spur at"):
        margins.read_runs([CASES / "doubled.csv", CASES / "doubled_spur_rerun.csv"])


def run(config, base, doubled, *more):
    return margins.main([str(CASES / config), "--base", *[str(CASES / name) for name in base],
                         "--doubled", *[str(CASES / name) for name in doubled], *more])


def test_main_exit_status(tmp_path):
    out = str(tmp_path / "table.md")
    assert run("config.toml", ["base.csv"], ["doubled.csv"], "--out", out) == 0
    assert "| gain | tt | at least 4 |" in Path(out).read_text()
    assert run("config.toml", ["base.csv"], ["doubled_missing_row.csv"], "--out", out) == 1
    assert "Problem: spur at tt has no value in the 0.30 fF run." in Path(out).read_text()
    assert run("config.toml", ["base.csv"], ["doubled_missing_row.csv", "doubled_spur_rerun.csv"]) == 0
    assert run("config.toml", ["base.csv"], ["doubled_garbled.csv"]) == 2
    assert run("absent.toml", ["base.csv"], ["doubled.csv"]) == 2


def test_datasheet_margin_table_is_made_from_the_recorded_runs(tmp_path):
    """doc/margins.md is exactly what margins.py makes from the runs kept in doc/runs that it names."""
    kept = Path("doc/margins.md").read_text()
    named = [line for line in kept.splitlines() if line.startswith("Runs: 0.15 fF from ")]
    assert len(named) == 1
    base, _, doubled = named[0].removeprefix("Runs: 0.15 fF from ").partition("; 0.30 fF from ")
    base, doubled = (text.split(" (conditions:")[0].split(" and ") for text in (base, doubled))
    assert all(path.startswith("doc/runs/") for path in base + doubled)
    out = tmp_path / "margins.md"
    margins.main(["signoff/rxpll.toml", "--base", *base, "--doubled", *doubled, "--out", str(out)])
    assert out.read_text() == kept
