#!/usr/bin/env bash
# shortest bench of each block at the crossings of the supply, temperature and passive ranges
# usage: benches/crossings.sh [--schematic]; one log per run in build/crossings
set -euo pipefail
cd "$(dirname "$0")/.."
mode=${1:-}
out=build/crossings${mode:+-schematic}
mkdir -p "$out"
config=signoff/filter.toml

# name, corner, extra options
crossings=(
  "ss_cold_low ss"
  "ff_hot_low ff --at vdd=1.62"
  "ss_hot ss --at temp=85"
  "ff_cold_high ff --at temp=-40"
  "ss_lowrc ss_lowrc"
  "ff_highrc ff_highrc"
)

run() {
  local name=$1 bench=$2; shift 2
  local log=$out/$bench.$name.log
  # a row outside its own corners reads as missed, so the figures are printed either way
  local status=0
  signoff sim $config "$bench" --out "$out/run.$bench.$name" $mode "$@" >"$log" 2>&1 || status=$?
  echo "$name $bench (exit $status): $(grep -m1 "^$bench " "$log" || echo "no figures, see $log")"
}

jobs=${JOBS:-4}
for entry in "${crossings[@]}"; do
  read -r name corner extra <<<"$entry"
  for bench in loop response powerup powerup_high powerup_late; do
    run "$name" "$bench" --corner "$corner" $extra &
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
  done
done

# the trim runs at 27 C by its row, so only process, supply and passives differ
for entry in "ss_low ss" "ff_low ff --at vdd=1.62" "ff_high ff" "ss_lowrc_low ss_lowrc" "ss_lowrc_high ss_lowrc --at vdd=1.98" "ff_highrc_high ff_highrc" "ff_highrc_low ff_highrc --at vdd=1.62"; do
  read -r name corner extra <<<"$entry"
  run "$name" trim --corner "$corner" $extra &
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
done
wait
