import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
SCRIPT = CASES / "make_tuning_cases.py"
WRITTEN = ["tuning_eight_phases.txt", "tuning_eight_phases_nodes.txt", "tuning_garbled.txt", "tuning_no_swing.txt",
           "tuning_plate_recovery.txt", "tuning_stopped_short.txt", "tuning_two_windows.txt"]


def test_tuning_cases_match_their_script(tmp_path):
    subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], check=True, capture_output=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == WRITTEN
    for name in WRITTEN:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
