#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Stock OpenROAD flow and corner timing of sar_ctrl
# ------------------------------------------------------------------------------
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout; do
  command -v $tool > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/sar_ctrl/base
reports=$work/reports/ihp-sg13g2/sar_ctrl/base

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Make runs from the work folder, because some steps write into their current
# folder and FLOW_HOME must stay untouched.
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! VIRTRIM_LIB=$liberty VIRTRIM_RESULTS=$results VIRTRIM_SDC=$root/flow/constraint.sdc \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_sta.tcl" \
       > "$reports/corner_$corner.rpt" 2>&1; then
    tail -n 20 "$reports/corner_$corner.rpt" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
done
