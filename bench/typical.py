#!/usr/bin/env python3
"""The environment that signoff sim gives a command bench at tt, for runs that outlast the bench's time-out.

Usage: typical.py FOLDER COMMAND... runs COMMAND from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set for FOLDER.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

HEADER = """.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
"""


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER.format(pdk=os.environ["PDK_ROOT"]))
    netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not netlists:
        raise RuntimeError("no netlists in build/xschem; run make netlists")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in netlists))
    osdi = [ROOT / "build" / "osdi" / f"{name}.osdi" for name in ("ring", "filter")]
    lines = ["set num_threads=1", "set ng_nomodcheck", f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n")
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "dir": str(folder),
            "corner": "tt", "vdd": "0.7", "rscale": "1.0", "cscale": "1.0"}


def main(folder, command):
    env = prepare(folder)
    variables = {f"SIGNOFF_{key.upper()}": value for key, value in env.items()}
    variables["SPICE_USERINIT_DIR"] = str(folder)
    return subprocess.run(command, cwd=ROOT, env={**os.environ, **variables}).returncode


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: typical.py FOLDER COMMAND...")
    sys.exit(main(Path(sys.argv[1]).resolve(), sys.argv[2:]))
