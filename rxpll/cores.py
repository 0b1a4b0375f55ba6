"""One simulator run to a core: every command bench started on the same cores shares them through lock files.

signoff runs two benches at once on two cores, and each bench runs two or four ngspice at a time. Four
copies of one ring deck on two cores took 26 s of CPU each against 19 to 22 s with one a core (cores 0
and 1 of this machine), but a whole two-core run with these locks read no fewer CPU minutes, because a
core's speed here moves by about 30% with the machine's load (doc/failures.md). A run here first takes
one of the lock files named for the cores of its affinity mask, so that at most that many runs of the
project's command benches go at once, whichever bench starts them.
"""
import fcntl
import os
import subprocess
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.2  # a free core is taken within this time


def lock_folder():
    """The lock files' folder, one for each set of cores, so that runs on other cores do not share it."""
    mask = sorted(os.sched_getaffinity(0))
    name = "rxpll-cores-" + "-".join(str(cpu) for cpu in mask)
    folder = Path(tempfile.gettempdir()) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder, len(mask)


@contextmanager
def core(folder=None, count=None):
    """Hold one of count lock files in folder (by default those of the affinity mask) while the body runs."""
    if folder is None:
        folder, cores = lock_folder()
        count = cores if count is None else count
    if not count or count < 1:
        raise ValueError(f"core count is {count!r}, not at least 1")
    while True:
        for index in range(count):
            handle = open(Path(folder) / f"core{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S)


def ngspice(deck, folder, out):
    """Run ngspice in batch mode on deck in folder, on a core of its own, writing to out; returns the exit code."""
    with core():
        return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
