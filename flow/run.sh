#!/usr/bin/env bash
# pll_ctrl through the stock OpenROAD-flow-scripts flow, routed and checked, into build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

if [ -z "${FLOW_HOME:-}" ]; then
  echo "FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts" >&2
  exit 1
fi
export TMPDIR=/tmp
work="$PWD/build/flow"

rm -rf "$work"
mkdir -p "$work"
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" finish drc > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed with status $status; see $work/flow.log" >&2
  exit "$status"
fi

# the flow bench checks that the run is of the sources in the tree
sha256sum $(cat rtl/pll_ctrl.f) flow/config.mk flow/constraint.sdc flow/corners.tcl > "$work/sources.sha256"
