#!/usr/bin/env bash
# rx_logic through the stock ORFS flow, then timed one corner at a time.
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"

# The flow's make runs one step at a time; a parent make's jobserver and flags must not reach it
unset MAKEFLAGS MFLAGS MAKELEVEL
export MOORI_ROOT="$root"

# One thread a core, because fewer threads saved under 5 % of the flow's CPU and took several
# times as long
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="${FLOW_THREADS:-$(nproc)}")
"${orfs[@]}" finish

# One corner a session, because a divided clock's latency mixes corners in a shared one
export RESULTS_DIR="$work/results/asap7/rx_logic/base"
export REPORTS_DIR="$work/reports/asap7/rx_logic/base"
export MOORI_SDC="$root/flow/rx_logic.sdc"
for corner in slow:SLOW_LIB_FILES fast:FAST_LIB_FILES typical:TC_NLDM_LIB_FILES; do
  name="${corner%%:*}"
  libs="$("${orfs[@]}" "print-${corner#*:}" | sed -n "s/^${corner#*:}: //p")"
  STA_CORNER="$name" STA_LIBS="$libs" openroad -exit -no_init "$root/flow/sta.tcl" \
    > "$REPORTS_DIR/sta_$name.rpt" 2>&1
done
