#!/usr/bin/env python3
"""Controller logic bench: the Verilator bench around the loop model, and the Icarus reset test.

Run by signoff as the command bench 'logic', or by hand with an output folder as its argument.
Both are built from the sources in this tree, so a patched copy is seen.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "rxpll_fb_counter.sv", ROOT / "rtl" / "rxpll_ctrl.sv"]
BENCH = ROOT / "bench" / "logic"


class BenchError(Exception):
    pass


def figure(text, name):
    """The single integer printed as 'name = N' on a line of its own."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def command(arguments, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run([str(argument) for argument in arguments], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, text=True)
    text = (folder / log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{Path(str(arguments[0])).name} exited with {result.returncode}, see {folder / log}\n{tail}")
    return text


def logic_bench(folder):
    build = folder / "verilator"
    command(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "tb_logic",
             "-Mdir", build, *RTL, BENCH / "pll_model.sv", BENCH / "tb_logic.sv"], folder, "verilator_build.log")
    text = command([build / "Vtb_logic"], folder, "logic.log")
    checks, failures = summary(text)
    return text, checks, failures


def summary(text):
    """Checks made and checks failed, from the end of the logic bench's output."""
    checks = figure(text, "checks")
    failures = figure(text, "failures")
    if checks == 0:
        raise BenchError("the logic bench made no check")
    listed = len(re.findall(r"^FAIL ", text, flags=re.MULTILINE))
    if listed != failures or failures > checks:
        raise BenchError(f"the logic bench lists {listed} failed checks of {checks} but counts {failures}")
    return checks, failures


def reset_test(folder):
    image = folder / "reset.vvp"
    command(["iverilog", "-g2012", "-o", image, BENCH / "tb_reset.sv", *RTL], folder, "iverilog_build.log")
    text = command(["vvp", "-n", image], folder, "reset.log")
    return figure(text, "reset_unknowns")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, checks, failures = logic_bench(folder)
        unknowns = reset_test(folder)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"{checks} checks made, CPU time {cpu_seconds():.1f} s for builds and runs")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
