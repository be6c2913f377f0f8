#!/usr/bin/env bash
# logic_flow: abbcal_ctrl through the stock sky130hd flow, then routing, timing and a gate-level run
set -euo pipefail

# Testbench files besides the netlist, its top module and its plusargs
TESTBENCH="model/logic_tb.sv model/abbcal_model.sv"
TESTBENCH_TOP=logic_tb
TESTBENCH_ARGS="+params=tests/cases/logic_sim/plant.params"

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:?give a run folder}}
mkdir -p "$run"
run=$(cd "$run" && pwd)
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

export ABBCAL_ROOT=$root ABBCAL_SDC=$root/flow/abbcal_ctrl.sdc
export WORK_HOME=$run/orfs
export RESULTS_DIR=$WORK_HOME/results/sky130hd/abbcal_ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$WORK_HOME")

fail() {
  echo "logic_flow: $1, see $2" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# Flow
start=$(date +%s)
rm -rf "$WORK_HOME"
"${orfs[@]}" >"$run/flow.log" 2>&1 || fail "the flow stopped" "$run/flow.log"
echo "logic_flow: the flow took $(( $(date +%s) - start )) s" >&2

# Timing at both corners, with the flow's libraries
setting() { "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"; }
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)
export SLOW_LIB_FILES FAST_LIB_FILES
openroad -no_init -no_splash -exit "$root/flow/final_timing.tcl" >"$run/timing.rpt" 2>&1 \
  || fail "timing did not run" "$run/timing.rpt"

# Logic testbench on the routed netlist. Only the flops' models take UNIT_DELAY, here 0.1 ns; the
# testbench reads the outputs 100 ns after each clock edge.
cd "$root"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s "$TESTBENCH_TOP" -o "$run/gates.vvp" \
  $TESTBENCH "$RESULTS_DIR/6_final.v" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
  >"$run/gates.log" 2>&1 || fail "the gate-level testbench did not compile" "$run/gates.log"
vvp -n "$run/gates.vvp" $TESTBENCH_ARGS >>"$run/gates.log" 2>&1 \
  || fail "the gate-level testbench did not run" "$run/gates.log"

python3 "$root/flow/flow_figures.py" "$WORK_HOME/logs/sky130hd/abbcal_ctrl/base/5_2_route.log" \
  "$run/timing.rpt" "$run/gates.log"
