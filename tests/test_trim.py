import math
import re
import subprocess
from pathlib import Path

import pytest

from rxpll import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TABLE = CASES / "trim_levels.txt"
BENCH = ROOT / "bench" / "logic" / "tb_trim.sv"
RTL = [ROOT / "rtl" / "rxpll_fb_counter.sv", ROOT / "rtl" / "rxpll_ctrl.sv"]
PHASES = 8
CODE_BITS = 5
CODES = 1 << CODE_BITS


def read_table(path):
    """Rows of (trip_low, trip_high, levels by code) from a trim table, eight rows to a trim."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 + CODES:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {2 + CODES}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a field is not finite")
        rows.append((values[0], values[1], values[2:]))
    if not rows or len(rows) % PHASES:
        raise ValueError(f"{path}: {len(rows)} rows, not a whole number of trims of {PHASES} phases")
    return rows


def replay(rows):
    """(low, high, kept) codes of each row from the replay that the phases bench uses."""
    codes = []
    for trip_low, trip_high, levels in rows:
        low, high, kept, missing = measure.partial_trim(dict(enumerate(levels)), trip_low, trip_high, CODE_BITS)
        assert not missing
        codes.append((low, high, kept))
    return codes


def write_decisions(rows, path):
    """duty_hi at every code, one line for each row and chop state, code 31 first, as tb_trim reads it."""
    lines = []
    for trip_low, trip_high, levels in rows:
        for trip in (trip_low, trip_high):
            lines.append("".join("1" if levels[code] > trip else "0" for code in reversed(range(CODES))))
    Path(path).write_text("\n".join(lines) + "\n")


def run(arguments, folder, log):
    result = subprocess.run([str(argument) for argument in arguments], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"{Path(str(arguments[0])).name} exited with {result.returncode}, see {folder / log}"
    return result.stdout


def rtl_codes(folder, rows):
    """Codes that the controller settles to in Icarus, {(trim, phase): code}."""
    write_decisions(rows, folder / "decisions.txt")
    run(["iverilog", "-g2012", "-o", folder / "trim.vvp", BENCH, *RTL], folder, "iverilog.log")
    sets = len(rows) // PHASES
    text = run(["vvp", "-n", folder / "trim.vvp", "+decisions=decisions.txt", f"+sets={sets}"], folder, "trim.log")
    assert f"trim_sets = {sets}" in text.splitlines()
    found = {}
    for trim, phase, code in re.findall(r"^trim (\d+) (\d+) (\S+)$", text, flags=re.MULTILINE):
        assert re.fullmatch(r"\d+", code), f"trim {trim} phase {phase}: code {code}"
        found[int(trim), int(phase)] = int(code)
    assert sorted(found) == [(trim, phase) for trim in range(sets) for phase in range(PHASES)]
    return found


def test_trim_settles_to_the_replay(tmp_path):
    rows = read_table(TABLE)
    found = rtl_codes(tmp_path, rows)
    wrong = [f"trim {index // PHASES} phase {index % PHASES}: RTL {found[divmod(index, PHASES)]}, "
             f"replay {kept} from {low} and {high}"
             for index, (low, high, kept) in enumerate(replay(rows)) if found[divmod(index, PHASES)] != kept]
    assert not wrong, "\n".join(wrong)


# an off-by-one in the mean shows only on an even sum, and the hold only above 61
def test_trim_table_covers_the_rounding():
    codes = replay(read_table(TABLE))
    assert any((low + high) % 2 == 0 and low + high < 60 for low, high, _ in codes)
    assert any((low + high) % 2 == 1 for low, high, _ in codes)
    assert any(low + high >= 2 * CODES - 2 for low, high, _ in codes)
    assert any(low != high for low, high, _ in codes)
    assert {0, CODES - 1} <= {code for low, high, _ in codes for code in (low, high)}


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    " ".join(["0.5"] * 34) + "\n",
    (" ".join(["0.5"] * 34) + "\n") * 7 + " ".join(["0.5"] * 33) + "\n",
    (" ".join(["0.5"] * 34) + "\n") * 7 + " ".join(["0.5"] * 33 + ["0.5x"]) + "\n",
    (" ".join(["0.5"] * 34) + "\n") * 7 + " ".join(["0.5"] * 33 + ["nan"]) + "\n",
])
def test_garbled_trim_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)
