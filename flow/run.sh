#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="$PWD/build/flow"

# a fresh run every time, so no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 "${@:-finish}" >"$work/flow.out" 2>&1 || {
  tail -n 30 "$work/flow.out" >&2
  echo "flow: OpenROAD flow failed, log in $work/flow.out" >&2
  exit 1
}
echo "flow_run_s = $(( $(date +%s) - start ))"

cdl="$work/results/sky130hd/outskew_encoder/base/6_final.cdl"
[ -s "$cdl" ] || { echo "flow: no SPICE netlist of the routed encoder at $cdl" >&2; exit 1; }

python3 flow/flow_figures.py "$work" outskew_encoder
