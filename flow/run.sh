#!/usr/bin/env bash
# ==============================================================================
# run.sh    ricq_logic from RTL to routed block, timed per corner
# ==============================================================================

set -euo pipefail

tree=$(cd "$(dirname "$0")/.." && pwd)
work=${RICQ_FLOW_WORK:-$tree/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME names the OpenROAD flow}

# abc hangs under a long TMPDIR when TERM is unset or dumb, as in CI
export TMPDIR=/tmp

# The flow's make must not inherit an outer make's variables or job server
unset MAKEFLAGS MAKEOVERRIDES MAKELEVEL MFLAGS

platform_dir=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/ricq_logic/base
timing=$work/timing

# ------------------------------------------------------------------------------
# Flow, on one core
# ------------------------------------------------------------------------------

# A fresh run every time, so that no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work" "$timing"

make -C "$flow_home" \
  DESIGN_CONFIG="$tree/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "the flow stopped, see $work/flow.log" >&2
    exit 1
  }

# ------------------------------------------------------------------------------
# Routed block at each library corner, one corner a session
# ------------------------------------------------------------------------------

for corner in slow fast; do
  RICQ_CORNER=$corner RICQ_RESULTS="$results" RICQ_PLATFORM="$platform_dir" \
  RICQ_REPORT="$timing/$corner.rpt" \
    openroad -exit -no_init -threads 1 "$tree/flow/timing.tcl" > "$timing/$corner.log" 2>&1 || {
      tail -n 20 "$timing/$corner.log" >&2
      echo "timing at the $corner corner failed" >&2
      exit 1
    }
done
