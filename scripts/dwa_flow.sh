#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/dwa_flow}")
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/dwa/config.mk" WORK_HOME="$work" NUM_CORES=2)
if ! "${flow[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "dwa_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
platform=$FLOW_HOME/platforms/ihp-sg13g2
DWA_RESULTS=$work/results/ihp-sg13g2/dwa/base \
DWA_REPORTS=$work/reports/ihp-sg13g2/dwa/base \
DWA_SDC=$root/flow/dwa/dwa.sdc \
DWA_LIB_SLOW=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
DWA_LIB_FAST=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
DWA_LIB_TYP=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  openroad -no_init -no_splash -exit -threads 2 "$root/flow/dwa/report.tcl" >"$work/report.log" 2>&1 || {
  tail -n 20 "$work/report.log" >&2
  echo "dwa_flow: the report failed, see $work/report.log" >&2
  exit 1
}

status=0
for figure in setup_slack_ns hold_slack_ns route_violations comparator_to_dac_ns power_typical_uw; do
  line=$(grep -E "^$figure = -?[0-9.]+(e-?[0-9]+)?$" "$work/report.log" | tail -n 1) || true
  if [ -z "$line" ]; then
    echo "dwa_flow: no $figure in $work/report.log" >&2
    status=1
  else
    echo "$line"
  fi
done
exit $status
