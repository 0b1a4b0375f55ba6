#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
design=asap7/rxpll_ctrl/base

# the flow's make skips steps whose results exist, so a run starts empty to judge this tree
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

export TMPDIR=/tmp
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4)

step() {
  local log=$work/$1.log
  shift
  if ! "${orfs[@]}" "$@" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "run.sh: make $* failed, see $log" >&2
    exit 1
  fi
}

step flow finish
step timing run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing

python3 "$root/flow/figures.py" "$work/logs/$design" "$work/reports/$design"
