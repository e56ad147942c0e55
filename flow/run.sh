#!/usr/bin/env bash
# rx_logic through the stock ORFS flow, with a timing gate between the clock tree and the route
# Usage: flow/run.sh place|gate|route WORK_FOLDER
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
stage="$1"
work="$(mkdir -p "$2" && cd "$2" && pwd)"

# The flow's make runs one step at a time; a parent make's jobserver and flags must not reach it
unset MAKEFLAGS MFLAGS MAKELEVEL
export MOORI_ROOT="$root"

# One thread a core, because fewer threads saved under 5 % of the flow's CPU and took several
# times as long. The sign-off command sets OMP_NUM_THREADS=1 for its simulators, and nproc
# follows it, so the count is taken without it (the machine's CPU affinity still applies).
threads="${FLOW_THREADS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}"
# Idle OpenMP threads sleep at once instead of spinning. With eight threads global placement
# spent two thirds of its CPU spinning, and the result is the same either way.
export OMP_WAIT_POLICY=PASSIVE
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$threads")

export RESULTS_DIR="$work/results/asap7/rx_logic/base"
export REPORTS_DIR="$work/reports/asap7/rx_logic/base"
export MOORI_SDC="$root/flow/rx_logic.sdc"

flow_variable() {
  "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"
}

# One corner a session, because a divided clock's latency mixes corners in a shared one
time_corners() {
  local corner name
  for corner in $1; do
    name="${corner%%:*}"
    STA_STAGE="$STA_STAGE" STA_CORNER="$name" STA_LIBS="$(flow_variable "${corner#*:}")" \
      openroad -exit -no_init "$root/flow/sta.tcl" > "$REPORTS_DIR/sta_$2$name.rpt" 2>&1
  done
}

case "$stage" in
  place)
    "${orfs[@]}" cts
    ;;
  gate)
    export STA_STAGE=cts STA_RC="$(flow_variable SET_RC_TCL)"
    time_corners "slow:SLOW_LIB_FILES fast:FAST_LIB_FILES" cts_
    ;;
  route)
    "${orfs[@]}" finish
    export STA_STAGE=final
    time_corners "slow:SLOW_LIB_FILES fast:FAST_LIB_FILES typical:TC_NLDM_LIB_FILES" ""
    ;;
  *)
    echo "flow/run.sh: unknown stage $stage" >&2
    exit 2
    ;;
esac
