#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the ranges; signoff's row verdicts into doc/crossings.md
set -uo pipefail
cd "$(dirname "$0")/.."

config=sweeps/crossings.toml
out=build/crossings
table=doc/crossings.md
mkdir -p "$out"

# case name, corner, --at settings (or -)
cases=(
  "slow_hot_3v0 ss temp=125"
  "fast_hot_3v0 ff vdd=3.0"
  "slow_cold_3v6 ss vdd=3.6"
  "passives_wcs tt_passives_wcs -"
  "passives_bcs tt_passives_bcs -"
)
benches=(diode clamp_dc clamp_on supply_ramp hbm_nd switch_rv thd level_shifter vddl_detector latch mux)
# benches that set their own supply, so a crossing of VDD alone is their corner's own run
own_supply=" clamp_on supply_ramp hbm_nd "

status=0
{
  echo "# Corner crossings"
  echo
  echo "Each block's shortest bench run once at the crossings of the specification's ranges that the"
  echo "three corners miss, on the schematic, by \`make crossings\` (scripts/crossings.sh) at commit"
  echo "$(git rev-parse --short HEAD)$(git diff --quiet || echo ' with uncommitted changes') on $(date -u +%Y-%m-%d)."
  echo "The verdicts are signoff's own, for every row whose figure the bench prints."
  echo
  echo "| Case | Bench | Row | Verdict |"
  echo "|---|---|---|---|"
} > "$table.new"

for entry in "${cases[@]}"; do
  read -r name corner at <<< "$entry"
  for bench in "${benches[@]}"; do
    log="$out/${name}_${bench}.log"
    if [[ "$at" == vdd=* && "$own_supply" == *" $bench "* ]]; then
      echo "| $name | $bench | (none) | not applicable: the bench sets its own supply, so its corner's run stands |" >> "$table.new"
      continue
    fi
    args=(sim "$config" "$bench" --corner "$corner" --out "$out/${name}_${bench}" -j 1)
    [ "$at" != "-" ] && args+=(--at "$at")
    signoff "${args[@]}" > "$log" 2>&1 || status=1
    if ! grep -q "^row " "$log"; then
      echo "| $name | $bench | (none) | no row verdict, see the log: $(tail -1 "$log" | tr '|' '/') |" >> "$table.new"
      status=1
      continue
    fi
    grep "^row " "$log" | sed -E 's/^row ([^,]+), (.*)$/\1|\2/' | while IFS='|' read -r row verdict; do
      echo "| $name | $bench | $row | $(echo "$verdict" | tr '|' '/') |" >> "$table.new"
    done
  done
done

mv "$table.new" "$table"
echo "crossings: $table written"
exit $status
