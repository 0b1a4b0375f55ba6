#!/usr/bin/env python3
"""Swap stages at the typical corner: the closed loop run on tops in which the behavioural blocks are replaced one
group at a time, and the whole transistor loop as the last stage. The last stage is also compared with the loop
model from the same start, with the pump and filter measured at the corner, cycle by cycle over the run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from typical import prepare  # noqa: E402

STAGES = ["rxpll_swap_detector", "rxpll_swap_pump", "rxpll_swap_divider", "rxpll"]


def main(stage, base):
    if stage not in STAGES:
        raise loop.BenchError(f"no stage {stage}; the stages are {', '.join(STAGES)}")
    folder = base / stage
    env = prepare(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    levels = []
    if stage != "rxpll":
        loop.TOP = stage
        levels = ["model/behav.spice", "model/swap.spice"]
        loop.LEVELS = loop.LEVELS + levels
        # the behavioural latches need a tight tolerance to place their edges
        loop.OPTIONS["tt"] += " reltol=1e-5"
    band, vctrl, points = loop.find_start(env, folder, 0.7)
    fb_first = loop.first_feedback_edge(env, folder, band, vctrl, 0.7)
    data, power = loop.whole_run(env, folder, band, vctrl, fb_first, 0.7, top=stage)
    loop.waves.write_wrdata(folder / "loop.txt", data, ["v(fb)", "v(vctrl)"])
    errors, counts = loop.edge_errors(env, data, fb_first - loop.REF_SHIFT, 0.7)
    ref = loop.reference_edges(env, fb_first - loop.REF_SHIFT, data["time"][-1])[:len(errors)]
    np.savetxt(folder / "phase_errors.txt", np.c_[ref, errors, counts], header="time error count", comments="")
    agreement = None
    if stage == "rxpll":
        fit = loop.fit_oscillator(points, vctrl)
        agreement = loop.model_agreement(env, folder, vctrl, fit, errors, 0.7, loop.WHOLE_STOP)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{stage}: band {band}, start {vctrl:.5f} V, end {data['v(vctrl)'][-1]:.5f} V, "
          f"locked_cycles {loop.measure.locked_cycles(errors, counts)}, "
          f"static_phase_ps {loop.measure.static_phase(errors) * 1e12:.3f}, power_mw {power * 1e3:.4f}, "
          f"cpu {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min")
    if agreement is not None:
        print(f"{stage}: agreement with the model over {loop.WHOLE_STOP * 1e9:.0f} ns {agreement:.2f}%")


if __name__ == "__main__":
    try:
        main(sys.argv[1], Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else ROOT / "build" / "swap")
    except (loop.BenchError, ValueError) as error:
        print(f"swap stage failed: {error}", file=sys.stderr)
        sys.exit(1)
