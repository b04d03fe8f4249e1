#!/usr/bin/env bash
# Icarus benches of the select logic: logic_sim.sh logic_bench | logic_reset
set -euo pipefail

bench=${1:-}
case "$bench" in
  logic_bench) figure=failures ;;
  logic_reset) figure=unknown_outputs ;;
  *) echo "usage: $0 logic_bench|logic_reset" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

sources=("$root/rtl/select_control.sv" "$root/model/select_path.sv"
         "$root/benches/logic/path_checker.sv" "$root/benches/logic/$bench.sv")
iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" "${sources[@]}"

status=0
vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?
cat "$out/$bench.log"
if [ "$status" -ne 0 ]; then
  echo "$bench: vvp exited with $status" >&2
  exit 1
fi

# a run that stopped early prints no figure
grep -Eq "^$figure = [0-9]+$" "$out/$bench.log" || { echo "$bench: no $figure printed" >&2; exit 1; }
