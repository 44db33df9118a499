#!/usr/bin/env bash
# The sequencer through OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) into build/flow, then
# the reports that benches/flow.py reads: timing at slow and fast, power at typical (flow/report.tcl).
# Usage, from the project's root: flow/run.sh   (NUM_CORES=1 or 2; default 2)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${NUM_CORES:=2}"
work=$root/build/flow
# Each run starts afresh: ORFS's own rules don't follow changes to flow/config.mk
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
# From build/flow, so that nothing the flow writes in its working folder lands in $FLOW_HOME
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$NUM_CORES" \
  finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow/run.sh: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/sequencer/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$work/report"

# The scan's switching on the routed netlist, for the power at tt
iverilog -g2012 -DVCD=\"$work/report/scan.vcd\" -o "$work/report/scan_tb.vvp" "$root/flow/scan_tb.v" \
  "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" > "$work/report/scan_tb.log" 2>&1 \
  || { echo "flow/run.sh: the scan bench does not compile, see $work/report/scan_tb.log" >&2; exit 1; }
vvp -n "$work/report/scan_tb.vvp" >> "$work/report/scan_tb.log" 2>&1 \
  || { echo "flow/run.sh: the scan bench failed, see $work/report/scan_tb.log" >&2; exit 1; }

for corner in slow fast tt; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    tt)   lib=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  ILLSTORE_CORNER=$corner ILLSTORE_LIB=$lib ILLSTORE_RESULTS=$results \
    ILLSTORE_SDC=$root/flow/constraint.sdc ILLSTORE_OUT=$work/report/$corner.rpt \
    ILLSTORE_VCD=$work/report/scan.vcd ILLSTORE_VCD_SCOPE=scan_tb/dut \
    openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$root/flow/report.tcl" \
    > "$work/report/$corner.log" 2>&1 \
    || { echo "flow/run.sh: the report at $corner failed, see $work/report/$corner.log" >&2; exit 1; }
done
date > "$work/flow.done"   # make flow's stamp, written last
echo "flow/run.sh: done in $(( $(date +%s) - start )) s; reports in $work/report"
