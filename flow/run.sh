#!/usr/bin/env bash
# select_control through the kit's stock OpenROAD flow, then its violations and slack
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=ihp-sg13g2
design=select_control

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "no ORFS flow in $flow_home" >&2; exit 1; }

# a fresh run each time, so that no report of an earlier run is counted
rm -rf "$work"
mkdir -p "$work"

export PROJECT_ROOT=$root
export NUM_CORES=${NUM_CORES:-1}
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
     > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
python3 "$root/scripts/logic_flow_figures.py" \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --slack "$reports/6_corner_slack.rpt"
