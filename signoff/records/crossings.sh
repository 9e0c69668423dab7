#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossings.sh  Shortest block benches at the range crossings
# ---------------------------------------------------------------------------
# Usage: crossings.sh OUTPUT_FOLDER RECORD_FILE JOBS
# A missed row or a failed run is kept in the record. A run that printed no
# figure at all fails the record writer.
set -uo pipefail

out=$1
record=$2
jobs=$3
benches="iq delay offset_map dac_wake servo powerup"
mkdir -p "$out"

# name, configuration and flags of each crossing
conditions=(
  "ss_cold_high_supply|signoff/comparator.toml|--corner ss_cold --at vdd=1.98"
  "ff_cold|signoff/comparator.toml|--corner ff_hot --at temp=-40 --at vdd=1.62,1.98"
  "ff_hot_low_supply|signoff/comparator.toml|--corner ff_hot --at vdd=1.62"
  "sf_fs|signoff/records/crossings.toml|--corner sf,fs --at vdd=1.62,1.98 --at temp=-40,85"
  "passives|signoff/records/crossings.toml|--corner ss_cold_low_rc,ff_hot_high_rc"
)

sections=()
run() {
  local name=$1 title=$2
  shift 2
  signoff sim "$@" -j "$jobs" --out "$out/$name" > "$out/$name.txt" 2>&1
  sections+=(--log "$title" "signoff sim $*" "$out/$name.txt")
}

for condition in "${conditions[@]}"; do
  IFS='|' read -r name config flags <<< "$condition"
  # shellcheck disable=SC2086
  run "$name" "Block benches, $name" "$config" $benches --samples 0 $flags
  # shellcheck disable=SC2086
  run "${name}_pd_pulse" "DAC line after a 0.2 us PD pulse, $name" "$config" dac_wake --samples 0 --at pulse=2e-7 $flags
  # shellcheck disable=SC2086
  run "${name}_common_mode" "Input stage across common mode, $name" "$config" common_mode --schematic $flags
done

run trim_step_skewed "Trim step at the trim condition, sf and fs, 20 samples" \
  signoff/records/core_crossings.toml dac_step --corner sf,fs

python3 -m fumtrim.record --limits signoff/comparator.limits.toml --limits signoff/comparator.toml \
  --limits signoff/core.limits.toml --heading "Crossings record" "${sections[@]}" "$record"
