#!/bin/sh
# Stock OpenROAD flow of slicer_cal on sky130hd, and the routed design's figures
set -eu

ROOT=$(pwd)
FLOW=$ROOT/flow
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}/work
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIBERTY=$CELLS/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
TT_VOLTS=1.8
TB_SCOPE=slicer_cal_gate_tb/dut

test -f "$FLOW/config.mk" || { echo "run.sh: start it from the project's root" >&2; exit 1; }

orfs() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$FLOW/config.mk" WORK_HOME="$WORK" NUM_CORES=2 "$@"
}

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

number() {
  echo "$1" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?' || fail "unreadable $2 '$1'"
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
for file in 1_2_yosys.v 6_final.v 6_final.odb 6_final.spef; do
  test -s "$RESULTS/$file" || fail "the flow left no $RESULTS/$file"
done

# two kit clock gates, and no latch or AND gate in their place
for netlist in "$RESULTS/1_2_yosys.v" "$RESULTS/6_final.v"; do
  gates=$(grep -c 'sky130_fd_sc_hd__dlclkp_1 ' "$netlist" || true)
  latches=$(grep -c 'sky130_fd_sc_hd__dl[xr]' "$netlist" || true)
  [ "$gates" -eq 2 ] && [ "$latches" -eq 0 ] ||
    fail "$netlist holds $gates dlclkp_1 and $latches latches, not two and none"
done

# Slack from our own STA of 6_final.odb with the flow's SPEF, each corner alone: setup
# with the slow Liberty only, hold with the fast Liberty only.
time_corner() {
  liberty=$(orfs "print-$1" | sed -n "s/^$1: //p")
  [ -f "$liberty" ] || fail "no Liberty in $1"
  LIBERTY=$liberty CHECK=$2 ODB=$RESULTS/6_final.odb SPEF=$RESULTS/6_final.spef \
    SDC=$FLOW/constraints.sdc openroad -exit -no_init -threads 1 "$FLOW/slack.tcl" \
    > "$WORK/slack_$2.log" 2>&1 || fail "STA failed, see $WORK/slack_$2.log"
}
time_corner SLOW_LIB_FILES max
time_corner FAST_LIB_FILES min
setup=$(sed -n 's/^worst_slack_ns = //p' "$WORK/slack_max.log")
hold=$(sed -n 's/^worst_slack_ns = //p' "$WORK/slack_min.log")
thr_to_trim=$(sed -n 's/^thr_to_trim_ns = //p' "$WORK/slack_max.log")

# violations left by the detailed router, from its metrics
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$LOGS/5_2_route.json") || fail "no violation count in $LOGS/5_2_route.json"

# Cells on the root clock net. Only these see clk_cal after done and in power-down.
ODB=$RESULTS/6_final.odb openroad -exit -no_init -threads 1 "$FLOW/clock_root.tcl" \
  > "$WORK/clock_root.log" 2>&1 || fail "root net report failed, see $WORK/clock_root.log"
grep '^clock_root: ' "$WORK/clock_root.log" || fail "no cells on the root clock net"

# The wait's count as routed: each bit of wake_count is a flip-flop that pd sets (dfstp)
# or resets (dfrtp), and together they hold WAKE_CLOCKS.
wake_clocks=$(python3 - "$RESULTS/6_final.v" <<'EOF'
import re, sys
bits = {}
for cell, bit in re.findall(r'sky130_fd_sc_hd__(\w+?)_\d+\s+\\wake_count\[(\d+)\]\S*\s*\(', open(sys.argv[1]).read()):
    if cell not in ("dfstp", "dfrtp") or int(bit) in bits:
        sys.exit(f"wake_count[{bit}] is a repeated or unexpected {cell}")
    bits[int(bit)] = cell == "dfstp"
if not bits or sorted(bits) != list(range(len(bits))):
    sys.exit(f"wake_count bits found: {sorted(bits)}")
print(sum(1 << bit for bit, is_set in bits.items() if is_set))
EOF
) || fail "cannot read WAKE_CLOCKS from $RESULTS/6_final.v"
number "$wake_clocks" "WAKE_CLOCKS"
echo "routed WAKE_CLOCKS: $wake_clocks"

# Gate-level runs of the routed netlist with the kit's functional cell models
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s slicer_cal_gate_tb -o "$WORK/gate.vvp" \
  "$CELLS/verilog/primitives.v" "$CELLS/verilog/sky130_fd_sc_hd.v" "$RESULTS/6_final.v" \
  "$FLOW/slicer_cal_gate_tb.sv" > "$WORK/gate_compile.log" 2>&1 ||
  { cat "$WORK/gate_compile.log" >&2; fail "gate-level compile failed"; }

gate_run() {
  log=$1
  shift
  vvp -n "$WORK/gate.vvp" "+wake_clocks=$wake_clocks" "$@" > "$log" 2>&1 ||
    { tail -n 20 "$log" >&2; fail "gate-level run failed, see $log"; }
  if grep -q '^FATAL\|^ERROR\|^VCD Error' "$log"; then
    tail -n 20 "$log" >&2
    fail "gate-level run stopped, see $log"
  fi
}

# pd swept around the edge that raises done
gate_run "$WORK/gate_sweep.log" +mode=sweep
grep -E '^(run without pd|gate failure|sweep):' "$WORK/gate_sweep.log" || true
[ "$(grep -c '^gate_failures = ' "$WORK/gate_sweep.log")" -eq 1 ] ||
  fail "no single gate_failures line in $WORK/gate_sweep.log"
gate_failures=$(sed -n 's/^gate_failures = //p' "$WORK/gate_sweep.log")

# Logic power in each mode at tt, clk_cal at 100 MHz, from a VCD of that mode alone
power_mode() {
  mode=$1
  gate_run "$WORK/gate_$mode.log" "+mode=$mode" "+vcd=$WORK/$mode.vcd"
  LIBERTY=$TT_LIBERTY VOLTS=$TT_VOLTS ODB=$RESULTS/6_final.odb SPEF=$RESULTS/6_final.spef \
    SDC=$FLOW/constraints.sdc SCOPE=$TB_SCOPE VCD=$WORK/$mode.vcd JSON=$WORK/power_$mode.json \
    openroad -exit -no_init -threads 1 "$FLOW/power.tcl" > "$WORK/power_$mode.log" 2>&1 ||
    fail "report_power failed, see $WORK/power_$mode.log"

  # every pin must take its activity from the VCD
  grep -Eq '^vcd +[1-9][0-9]*$' "$WORK/power_$mode.log" &&
    grep -Eq '^unannotated +0$' "$WORK/power_$mode.log" ||
    fail "pins without VCD activity in $mode, see $WORK/power_$mode.log"

  echo "power in mode $mode, tt Liberty, per instance:"
  sed -n '/^   Internal/,/^input_nets_w/p' "$WORK/power_$mode.log" | sed '$d'
  python3 - "$WORK/power_$mode.json" "$WORK/power_$mode.log" "$mode" > "$WORK/power_$mode.txt" <<'EOF' ||
import json, re, sys
cells = json.load(open(sys.argv[1]))["Total"]["total"]
found = re.findall(r"^input_nets_w = (\S+)$", open(sys.argv[2]).read(), re.M)
if len(found) != 1:
    sys.exit("no single input_nets_w line")
inputs = float(found[0])
print(f"power {sys.argv[3]}: cells {cells * 1e6:.3f} uW, input nets {inputs * 1e6:.3f} uW")
print(f"total {(cells + inputs) * 1e6:.3f}")
EOF
    fail "unreadable power in mode $mode"
  sed -n '1p' "$WORK/power_$mode.txt"
}
power_mode done
power_mode pd
power_done=$(sed -n 's/^total //p' "$WORK/power_done.txt")
power_pd=$(sed -n 's/^total //p' "$WORK/power_pd.txt")

number "$setup" "setup slack"
number "$hold" "hold slack"
number "$thr_to_trim" "thr-to-trim delay"
number "$violations" "violation count"
number "$gate_failures" "gate failure count"
number "$power_done" "power after done"
number "$power_pd" "power in power-down"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "thr_to_trim_ns = $thr_to_trim"
echo "gate_failures = $gate_failures"
echo "logic_power_done_uw = $power_done"
echo "logic_power_pd_uw = $power_pd"
