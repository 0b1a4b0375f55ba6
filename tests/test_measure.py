from pathlib import Path

import numpy as np
import pytest

from rxpll.measure import (average_power, chopped_trim, crossings, fastest_edge, locked_cycles, partial_trim,
                           phase_errors, sar_reads, static_phase)
from rxpll.waves import join_segments, read_state, read_wrdata, write_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9


# wrdata reader

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_good.txt", ["v(a)", "i(v1)"])
    assert set(data) == {"time", "v(a)", "i(v1)"}
    assert data["time"][1] == pytest.approx(1e-13)
    assert data["v(a)"][2] == pytest.approx(1.25663673e-03)
    assert data["i(v1)"][4] == pytest.approx(-5.02445426e-06)
    assert len(data["time"]) == 5


def test_read_wrdata_ignores_case():
    data = read_wrdata(CASES / "wrdata_good.txt", ["V(B)"])
    assert data["V(B)"][1] == pytest.approx(6.28255664e-08)


@pytest.mark.parametrize("name", [
    "no_such_file.txt",
    "wrdata_garbled.txt",
    "wrdata_short_line.txt",
    "wrdata_time_back.txt",
    "wrdata_repeated_time.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_nan.txt",
    "wrdata_inf.txt",
])
def test_read_wrdata_rejects(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["v(a)"])


def test_read_wrdata_drops_a_repeated_row():
    data = read_wrdata(CASES / "wrdata_repeated_row.txt", ["v(a)"])
    assert list(data["time"]) == pytest.approx([0, 1e-13, 2e-13, 4e-13])
    assert data["v(a)"][2] == pytest.approx(1.25663673e-03)


def test_read_wrdata_missing_column():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_good.txt", ["v(c)"])


# edges

def test_crossings_rising_and_falling():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 250e6 * t)
    rising = crossings(t, v, 0.35, rising=True)
    falling = crossings(t, v, 0.35, rising=False)
    assert rising == pytest.approx([4e-9, 8e-9], abs=1e-15)
    assert falling == pytest.approx([2e-9, 6e-9], abs=1e-15)


def test_crossings_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossings(t, v, 0.6) == pytest.approx([1.5])
    assert crossings(t, v, 0.6, rising=False) == pytest.approx([2.4])


# phase error

def test_phase_errors_sign_and_size():
    ref = np.arange(20) * PERIOD
    fb = ref + 30e-12
    errors, counts = phase_errors(ref, fb, PERIOD, record=(-PERIOD, 20 * PERIOD))
    assert np.all(counts == 1)
    assert errors == pytest.approx(np.full(20, 30e-12), abs=1e-18)

    errors, counts = phase_errors(ref, ref - 30e-12, PERIOD, record=(-PERIOD, 20 * PERIOD))
    assert errors == pytest.approx(np.full(20, -30e-12), abs=1e-18)


def test_phase_errors_counts_and_window():
    ref = np.arange(10) * PERIOD
    fb = list(ref[:3] + 10e-12) + [ref[3] + 10e-12, ref[3] + 1e-9] + list(ref[5:] + 10e-12)
    errors, counts = phase_errors(ref, fb, PERIOD, record=(-PERIOD, 10 * PERIOD))
    assert list(counts) == [1, 1, 1, 2, 0, 1, 1, 1, 1, 1]
    assert np.isnan(errors[3]) and np.isnan(errors[4])
    assert errors[5] == pytest.approx(10e-12, abs=1e-18)


def test_phase_errors_half_open_window():
    # whole numbers keep the window ends exact
    errors, counts = phase_errors([4.0], [2.0, 6.0], 4.0, record=(0.0, 10.0))
    assert counts[0] == 1
    assert errors[0] == -2.0


def test_phase_errors_drops_partial_windows():
    ref = np.arange(10) * PERIOD
    errors, counts = phase_errors(ref, ref + 5e-12, PERIOD, record=(0, 9 * PERIOD))
    assert len(errors) == 8

    errors, counts = phase_errors(ref, ref[:5] + 5e-12, PERIOD, record=(0, 10 * PERIOD))
    assert list(counts[-4:]) == [0, 0, 0, 0]


# lock and static phase

def settling(cycles, final, step, tau):
    k = np.arange(cycles)
    return final + step * np.exp(-k / tau)


def test_locked_cycles_counts_tail():
    errors = settling(100, 2e-12, 50e-12, 10.0)
    counts = np.ones(100, dtype=int)
    # 50 ps * exp(-k/10) falls below 5 ps from k = 24
    assert locked_cycles(errors, counts) == 76
    assert locked_cycles(errors, counts, tolerance=10e-12) == 83


def test_locked_cycles_breaks_on_count():
    errors = np.full(50, 1e-12)
    counts = np.ones(50, dtype=int)
    counts[30] = 2
    assert locked_cycles(errors, counts) == 19


def test_locked_cycles_zero_when_last_fails():
    errors = np.full(50, 1e-12)
    errors[-1] = 20e-12
    with pytest.raises(ValueError):
        locked_cycles(np.append(errors[:-1], np.nan), np.ones(50, dtype=int))
    assert locked_cycles(errors, np.ones(50, dtype=int)) == 0


def test_locked_cycles_needs_tail():
    with pytest.raises(ValueError):
        locked_cycles(np.zeros(9), np.ones(9, dtype=int))


def test_static_phase_magnitude():
    errors = np.concatenate((np.full(20, 40e-12), np.full(10, -3e-12)))
    assert static_phase(errors) == pytest.approx(3e-12)
    assert static_phase(-errors) == pytest.approx(3e-12)
    assert static_phase(errors, tail=20) == pytest.approx((10 * 40e-12 - 10 * 3e-12) / 20)


# power

def test_average_power_window():
    t = np.linspace(0, 10e-9, 101)
    p = 1e-3 * t / 10e-9
    assert average_power(t, p, 0, 10e-9) == pytest.approx(0.5e-3)
    assert average_power(t, p, 2.05e-9, 4.05e-9) == pytest.approx(0.305e-3)


def test_average_power_square_wave():
    t = np.array([0, 1, 1, 3, 3, 4], dtype=float) * 1e-9
    t[2] += 1e-15
    t[4] += 1e-15
    p = np.array([2, 2, 0, 0, 2, 2], dtype=float) * 1e-3
    assert average_power(t, p, 0, 4e-9) == pytest.approx(1e-3, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (3e-9, 3e-9), (4e-9, 2e-9)])
def test_average_power_rejects_window(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        average_power(t, np.ones_like(t), start, stop)


# state of a segment's last point, and segments joined

def test_read_state_values():
    state = read_state(CASES / "state_good.txt", ["ref", "xpll.xfilter.zero", "clk0"])
    assert state == {"ref": pytest.approx(0.12345), "xpll.xfilter.zero": pytest.approx(0.344531), "clk0": pytest.approx(-2.5e-3)}
    assert list(state) == ["ref", "xpll.xfilter.zero", "clk0"]


@pytest.mark.parametrize("name, nodes", [
    ("no_such_file.txt", ["ref"]),
    ("state_good.txt", ["ref", "xpll.vctrl_avg"]),
    ("state_garbled.txt", ["ref"]),
    ("state_twice.txt", ["ref"]),
    ("state_other_line.txt", ["ref"]),
    ("state_nan.txt", ["ref"]),
])
def test_read_state_rejects(name, nodes):
    with pytest.raises(ValueError):
        read_state(CASES / name, nodes)


def _part(times, values):
    return {"time": np.array(times), "v(a)": np.array(values)}


def test_join_segments_shifts_and_drops_the_repeated_point():
    joined = join_segments([(0.0, _part([0, 1e-9, 2e-9], [0, 1, 2])), (2e-9, _part([0, 0.5e-9, 1e-9], [2.5, 3, 4]))])
    assert joined["time"] == pytest.approx([0, 1e-9, 2e-9, 2.5e-9, 3e-9])
    assert joined["v(a)"] == pytest.approx([0, 1, 2, 3, 4])


def test_join_segments_rejects_overlap_and_other_columns():
    with pytest.raises(ValueError):
        join_segments([(0.0, _part([0, 2e-9], [0, 1])), (1e-9, _part([0, 0.5e-9], [1, 2]))])
    with pytest.raises(ValueError):
        join_segments([(0.0, _part([0, 1e-9], [0, 1])), (1e-9, {"time": np.array([0, 1e-9]), "v(b)": np.array([1, 2])})])
    with pytest.raises(ValueError):
        join_segments([])


def test_write_wrdata_reads_back(tmp_path):
    data = {"time": np.array([0.0, 1e-12, 3e-12]), "v(a)": np.array([0.1, -0.25, 0.7]), "i(vdd)": np.array([1e-3, 2e-3, -3e-3])}
    write_wrdata(tmp_path / "joined.txt", data, ["v(a)", "i(vdd)"])
    back = read_wrdata(tmp_path / "joined.txt", ["i(vdd)", "v(a)"])
    for name in data:
        assert back[name] == pytest.approx(data[name], rel=1e-11)


# fastest edge, partial trim table

def test_fastest_edge_finds_the_shorter_direction():
    time = np.linspace(0, 400e-12, 40001)
    phase = time % 200e-12
    # 10 ps rise and 4 ps fall between 0 and 1 V
    values = np.interp(phase, [0, 10e-12, 100e-12, 104e-12, 200e-12], [0, 1, 1, 0, 0])
    assert fastest_edge(time, values, 0.1, 0.9) == pytest.approx(3.2e-12, rel=1e-3)
    # the same clock inverted puts the short edge on the rising side
    assert fastest_edge(time, 1 - values, 0.1, 0.9) == pytest.approx(3.2e-12, rel=1e-3)
    with pytest.raises(ValueError):
        fastest_edge(time, np.full_like(time, 0.5), 0.1, 0.9)


def test_partial_trim_equals_the_full_table_where_it_has_the_codes_read():
    levels = np.linspace(0.44, 0.56, 32) * 0.7
    full = chopped_trim(levels, 0.352, 0.347)
    codes = sar_reads(range(full[1] - 2, full[0] + 3)) | {0, 31}
    low, high, kept, missing = partial_trim({code: levels[code] for code in codes}, 0.352, 0.347)
    assert (low, high, kept) == full and missing == []
    # trips swapped give the searches swapped
    assert partial_trim({code: levels[code] for code in codes}, 0.347, 0.352)[:2] == (full[1], full[0])


def test_partial_trim_lists_the_codes_it_lacks():
    levels = np.linspace(0.44, 0.56, 32) * 0.7
    table = {code: levels[code] for code in (0, 16, 31)}
    low, high, kept, missing = partial_trim(table, 0.352, 0.352)
    assert missing and 16 not in missing and all(0 < code < 31 for code in missing)
    with pytest.raises(ValueError):
        partial_trim({}, 0.35, 0.35)
    with pytest.raises(ValueError):
        partial_trim({32: 0.3}, 0.35, 0.35)


def test_sar_reads_a_path_of_five_codes():
    assert sar_reads([5]) == {16, 8, 4, 6, 5}
    assert sar_reads([31]) == {16, 24, 28, 30, 31}
    assert sar_reads([13, 14]) == {16, 8, 12, 14, 13, 15}
    with pytest.raises(ValueError):
        sar_reads([40])
