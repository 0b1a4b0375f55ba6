import os
import threading
import time

import pytest

from rxpll import cores


def hold_in_threads(folder, count, threads, hold_s=0.3):
    """Start threads that each hold a core for hold_s; returns their (start, end) times."""
    spans = []
    lock = threading.Lock()

    def body():
        with cores.core(folder, count):
            start = time.monotonic()
            time.sleep(hold_s)
            with lock:
                spans.append((start, time.monotonic()))

    workers = [threading.Thread(target=body) for _ in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return sorted(spans)


def overlapping(spans):
    return any(later[0] < earlier[1] for earlier, later in zip(spans, spans[1:]))


def test_one_core_runs_one_at_a_time(tmp_path):
    spans = hold_in_threads(tmp_path, 1, 3)
    assert len(spans) == 3
    assert not overlapping(spans)


def test_two_cores_run_two_at_once(tmp_path):
    spans = hold_in_threads(tmp_path, 2, 2)
    assert overlapping(spans)


def test_two_cores_hold_back_a_third(tmp_path):
    spans = hold_in_threads(tmp_path, 2, 3)
    first_end = min(end for _, end in spans[:2])
    assert spans[2][0] >= first_end - 0.01


def test_core_count_below_one_fails(tmp_path):
    with pytest.raises(ValueError):
        with cores.core(tmp_path, 0):
            pass


def test_lock_folder_is_named_for_the_affinity_mask(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3, 1})
    monkeypatch.setattr(cores.tempfile, "gettempdir", lambda: str(tmp_path))
    folder, count = cores.lock_folder()
    assert folder == tmp_path / "rxpll-cores-1-3"
    assert count == 2 and folder.is_dir()


def test_missing_ngspice_folder_fails(tmp_path):
    with open(tmp_path / "log", "w") as out, pytest.raises(OSError):
        cores.ngspice("deck.sp", tmp_path / "missing", out)
