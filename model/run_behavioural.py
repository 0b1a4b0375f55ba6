#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxpll.measure import crossings, locked_cycles, phase_errors, static_phase  # noqa: E402
from rxpll.waves import read_wrdata  # noqa: E402

DECK = ROOT / "model" / "loop_behavioural.cir"
MODELS = ["ring", "filter"]
VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)"]
STOP = 500e-9
PERIOD = 4e-9
THRESHOLD = 0.35


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in MODELS:
        path = ROOT / "build" / "osdi" / f"{name}.osdi"
        if not path.is_file():
            raise SystemExit(f"{path} is missing, run make osdi")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise SystemExit(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    return cpu


def main(argv):
    parser = argparse.ArgumentParser(description="run the behavioural loop and score its lock")
    parser.add_argument("folder", type=Path, help="run folder, created if needed")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    spiceinit(folder)
    cpu = simulate(folder)

    try:
        data = read_wrdata(folder / "loop.txt", VECTORS)
    except ValueError as error:
        raise SystemExit(f"no usable waveforms: {error}")
    time = data["time"]

    # an aborted run can still exit with 0
    if time[-1] < STOP * (1 - 1e-9):
        raise SystemExit(f"run stopped at {time[-1]:.4g} s, short of {STOP:.4g} s")

    ref = crossings(time, data["v(ref)"], THRESHOLD)
    fb = crossings(time, data["v(fb)"], THRESHOLD)
    errors, counts = phase_errors(ref, fb, PERIOD, record=(time[0], time[-1]))
    try:
        locked = locked_cycles(errors, counts)
        static = static_phase(errors)
    except ValueError as error:
        raise SystemExit(f"no lock: {error}")

    with open(folder / "phase_errors.txt", "w") as table:
        table.write("cycle count error\n")
        for cycle, (count, error) in enumerate(zip(counts, errors)):
            table.write(f"{cycle} {count} {error:.6e}\n")

    print(f"cycles = {len(errors)}")
    print(f"first_error_ps = {errors[0] * 1e12:.3f}")
    print(f"locked_cycles = {locked}")
    print(f"static_phase_ps = {static * 1e12:.4f}")
    print(f"vctrl_final = {data['v(vctrl)'][-1]:.6f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
