#!/usr/bin/env bash
# usage: flow/run.sh FOLDER
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh FOLDER}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cores=${NUM_CORES:-2}

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}
setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# every run starts from synthesis
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

export RESULTS_DIR=$work/results/sky130hd/dalpwm_logic/base
export REPORTS_DIR=$work/reports/sky130hd/dalpwm_logic/base
export FLOW_DIR=$flow_dir
export SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
export FAST_LIB_FILES=$(setting FAST_LIB_FILES)
export TYP_LIB_FILES=$(setting LIB_FILES)
export FIGURES=$work/timing_figures.txt
export POWER_REPORT=$work/power.rpt
rm -f "$FIGURES" "$POWER_REPORT"

# sign-off timing and power
openroad -threads "$cores" -exit -no_init "$flow_dir/timing.tcl" > "$work/timing.log" 2>&1 \
  || { tail -20 "$work/timing.log" >&2; exit 1; }
openroad -threads "$cores" -exit -no_init "$flow_dir/power.tcl" > "$work/power.log" 2>&1 \
  || { tail -20 "$work/power.log" >&2; exit 1; }
