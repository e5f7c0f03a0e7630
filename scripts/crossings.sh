#!/usr/bin/env bash
# benches at every crossing of runs/crossings.toml, two runs at a time unless JOBS says otherwise
set -euo pipefail
cd "$(dirname "$0")/.."

config=runs/crossings.toml
corners="ss_3v0_hot ff_3v0_hot ss_3v6_cold ff_3v6_cold sf fs tt_wcs tt_bcs"
# run name, bench, and what --at sets
case "${1:-short}" in
  short)
    out=build/crossings
    jobs="level_shifter level_shifter -
bias bias -
powerdown powerdown -
powerdown_vddl_absent powerdown vddl=0
loops loops -
gm_offset gm_offset -" ;;
  conversion)
    out=build/crossings-conversion
    jobs="channel channel -
testmode testmode -
output_hold output_hold -" ;;
  *)
    echo "usage: $0 [short|conversion]" >&2
    exit 2 ;;
esac

export config out
rm -rf "$out"
mkdir -p "$out/logs"

# one run folder and one log a run
echo "$jobs" | while read -r name bench at; do
  for corner in $corners; do
    echo "$name $bench $at $corner"
  done
done | xargs -P "${JOBS:-2}" -L 1 sh -c '
  name=$1 bench=$2 at=$3 corner=$4
  extra=""
  [ "$at" = - ] || extra="--at $at"
  signoff sim "$config" "$bench" --corner "$corner" $extra -j 1 --out "$out/$name.$corner" > "$out/logs/$name.$corner.log" 2>&1 \
    || echo "$name at $corner failed, see $out/logs/$name.$corner.log" >&2
' run

python3 scripts/crossings_table.py "${1:-short}" "$out/logs"
