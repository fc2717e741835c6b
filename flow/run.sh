#!/bin/sh
# Stock OpenROAD flow of slicer_cal on sky130hd, and the routed design's figures
set -eu

ROOT=$(pwd)
FLOW=$ROOT/flow
WORK=$ROOT/build/flow/work
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

test -f "$FLOW/config.mk" || { echo "run.sh: start it from the project's root" >&2; exit 1; }

orfs() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$FLOW/config.mk" WORK_HOME="$WORK" NUM_CORES=2 "$@"
}

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# whole flow, from scratch
rm -rf "$WORK"
mkdir -p "$WORK/home"

# KLayout keeps its settings in HOME, so it gets one of its own
HOME=$WORK/home orfs finish > "$WORK/flow.log" 2>&1 || {
  tail -n 40 "$WORK/flow.log" >&2
  fail "flow failed, see $WORK/flow.log"
}

RESULTS=$WORK/results/sky130hd/slicer_cal/base
LOGS=$WORK/logs/sky130hd/slicer_cal/base

# kit clock gate, not a latch and an AND gate
for netlist in "$RESULTS/1_2_yosys.v" "$RESULTS/6_final.v"; do
  gates=$(grep -c 'sky130_fd_sc_hd__dlclkp_1 ' "$netlist" || true)
  latches=$(grep -c 'sky130_fd_sc_hd__dl[xr]' "$netlist" || true)
  [ "$gates" -eq 1 ] && [ "$latches" -eq 0 ] ||
    fail "$netlist holds $gates dlclkp_1 and $latches latches, not one and none"
done

# Slack from our own STA of 6_final.odb with the flow's SPEF, each corner alone: setup
# with the slow Liberty only, hold with the fast Liberty only.
time_corner() {
  liberty=$(orfs "print-$1" | sed -n "s/^$1: //p")
  [ -f "$liberty" ] || fail "no Liberty in $1"
  LIBERTY=$liberty CHECK=$2 ODB=$RESULTS/6_final.odb SPEF=$RESULTS/6_final.spef \
    SDC=$FLOW/constraints.sdc openroad -exit -no_init -threads 1 "$FLOW/slack.tcl" \
    > "$WORK/slack_$2.log" 2>&1 || fail "STA failed, see $WORK/slack_$2.log"
  sed -n 's/^worst_slack_ns = //p' "$WORK/slack_$2.log"
}
setup=$(time_corner SLOW_LIB_FILES max)
hold=$(time_corner FAST_LIB_FILES min)

# violations left by the detailed router, from its metrics
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$LOGS/5_2_route.json") || fail "no violation count in $LOGS/5_2_route.json"

for figure in "$setup" "$hold" "$violations"; do
  echo "$figure" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?' || fail "unreadable figure '$figure'"
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
