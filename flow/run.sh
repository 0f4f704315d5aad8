#!/bin/bash
# kvga_seq through the stock flow on sg13g2_stdcell

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "flow: no work folder given and SIGNOFF_DIR is not set" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the flow's Makefile" >&2
  exit 1
fi

# Start from an empty folder, so that no step is taken as up to date
mkdir -p "$work"
work=$(cd "$work" && pwd)/flow
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Synthesis to the final report. The flow's own `make lvs` fails as installed, so it is not run.
echo "flow: ORFS from synthesis to the final report in $work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

# Time the routed design at both corners
echo "flow: timing of 6_final.odb at the slow and fast corners"
if ! TIMING_REPORT="$work/timing.rpt" "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_timing.tcl" \
    RUN_LOG_NAME_STEM=7_timing > "$work/timing.log" 2>&1; then
  tail -40 "$work/timing.log"
  echo "flow: the timing script failed, see $work/timing.log" >&2
  exit 1
fi

python3 "$root/scripts/flow_figures.py" "$work"
