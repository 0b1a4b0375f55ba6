import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "ring_start.sp"


def control_block():
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.MULTILINE | re.DOTALL)
    assert match, "bench/ring_start.sp has no .control block"
    return match.group(0)


def pulses(rises):
    """PWL text for 0.5 V pulses whose rising edges cross 0.25 V at the given times."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - 25e-12:.6g} 0", f"{rise + 25e-12:.6g} 0.5", f"{rise + 125e-12:.6g} 0.5",
                   f"{rise + 175e-12:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def run(tmp_path, en_rises, equal_rises, stop="4n"):
    # the rail inside each ring is held at 0.5 V, so the deck's threshold is 0.25 V
    deck = "\n".join([
        "ring start edge count on known waveforms",
        ".subckt rail a", "vrail vring 0 0.5", "rload a 0 1k", ".ends",
        ".subckt harness a", "xring a rail", ".ends",
        "xen en_node harness", "xeq eq_node harness",
        f"vpe pe0 0 {pulses(en_rises)}", f"vpq pq0 0 {pulses(equal_rises)}",
        f".tran 5p {stop} 0 5p",
        control_block(), ".end", ""])
    (tmp_path / "count.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "count.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(start_\w+_cycles) = (\S+)", result.stdout, flags=re.MULTILINE))
    return result.returncode, figures


def test_counts_rising_edges_inside_the_window(tmp_path):
    code, figures = run(tmp_path, [1.0e-9, 2.2e-9, 2.7e-9, 3.2e-9], [1.5e-9, 2.1e-9, 2.5e-9, 2.9e-9, 3.3e-9, 3.7e-9])
    assert code == 0
    assert float(figures["start_en_cycles"]) == 3
    assert float(figures["start_equal_cycles"]) == 5


def test_cases_are_not_swapped(tmp_path):
    code, figures = run(tmp_path, [2.1e-9, 2.5e-9, 2.9e-9, 3.3e-9, 3.7e-9], [2.2e-9])
    assert code == 0
    assert float(figures["start_en_cycles"]) == 5
    assert float(figures["start_equal_cycles"]) == 1


def test_no_edge_gives_zero(tmp_path):
    code, figures = run(tmp_path, [], [0.5e-9])
    assert code == 0
    assert float(figures["start_en_cycles"]) == 0
    assert float(figures["start_equal_cycles"]) == 0


def test_run_that_stops_early_fails(tmp_path):
    code, figures = run(tmp_path, [2.2e-9], [2.2e-9], stop="3.5n")
    assert code != 0
    assert not figures
