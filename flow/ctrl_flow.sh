#!/usr/bin/env bash
# krebb_ctrl through the stock OpenROAD flow on sky130hd, then its timing, activity and power
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?usage: flow/ctrl_flow.sh RUN_FOLDER}
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
  "$FLOW_HOME"/*|"$root"/) echo "ctrl_flow: $run is no run folder"; exit 1 ;;
esac

# Yosys's abc can hang with a long TMPDIR
export KREBB_ROOT=$root TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")
results=results/sky130hd/krebb_ctrl/base
logs=logs/sky130hd/krebb_ctrl/base

step() {
  local log=$1
  shift
  "$@" > "$log" 2>&1 || { tail -n 30 "$log"; echo "ctrl_flow: $* failed, see $run/$log"; exit 1; }
}

flow_variable() {
  "${flow[@]}" -s "print-$1" | sed -n "s/^$1: *//p" | sed "s/ *$//"
}

cd "$run"
rm -rf logs objects reports results ctrl_activity.vcd activity*

# Synthesis to the routed, filled and extracted design
step flow.log "${flow[@]}" "$logs/6_report.log"

# Activity of a loop run on the routed netlist, which must behave as the RTL does
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
step activity_rtl_build.log iverilog -g2012 -o activity_rtl.vvp \
  "$root/tb/ctrl_activity.sv" "$root/rtl/krebb_ctrl.sv"
step activity_rtl.log vvp -n activity_rtl.vvp
step activity_build.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o activity.vvp \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/tb/ctrl_activity.sv"
step activity.log vvp -n activity.vvp +vcd
summary='^(cycles|lock_cycle|pump_pulses) = '
if [ "$(grep -cE "$summary" activity.log)" != 3 ] \
  || ! diff <(grep -E "$summary" activity_rtl.log) <(grep -E "$summary" activity.log); then
  echo "ctrl_flow: the routed netlist's loop run differs from the RTL's"
  exit 1
fi

# Each corner alone, then power at typical
sta() {
  local mode=$1 lib=$2 report=$3
  [ -f "$lib" ] || { echo "ctrl_flow: no Liberty $lib"; exit 1; }
  CTRL_MODE=$mode CTRL_LIB=$lib CTRL_ODB=$results/6_final.odb CTRL_SPEF=$results/6_final.spef \
    CTRL_SDC=$root/flow/constraint.sdc CTRL_VCD=ctrl_activity.vcd CTRL_SCOPE=ctrl_activity/dut \
    step "$report" openroad -no_init -exit -threads 2 "$root/flow/ctrl_sta.tcl"
}
sta timing "$(flow_variable SLOW_LIB_FILES)" timing_slow.rpt
sta timing "$(flow_variable FAST_LIB_FILES)" timing_fast.rpt
sta power "$(flow_variable LIB_FILES)" power.rpt

python3 "$root/tools/ctrl_flow_figures.py" --route "$logs/5_2_route.log" \
  --slow timing_slow.rpt --fast timing_fast.rpt --power power.rpt
