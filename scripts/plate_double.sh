#!/usr/bin/env bash
# gm_offset at typical with the plate switches as drawn and twice as wide
set -euo pipefail
cd "$(dirname "$0")/.."

copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
git ls-files -z | xargs -0 cp --parents -t "$copy"
mkdir -p "$copy/build" && cp -r build/logic "$copy/build/"

# double the width of both plate switches, nmos and pmos
sed -i -E '/^xp[fp]_[np] plate /s/ w=([0-9.]+)u / w={2*\1u} /' "$copy/analog/gm_core.sp"
[ "$(grep -c '^xp[fp]_[np] plate .* w={2\*' "$copy/analog/gm_core.sp")" = 4 ] || { echo "the four plate switches were not found in analog/gm_core.sp" >&2; exit 1; }

# both on the schematic, since the drawn core keeps its own switch widths
as_drawn=$(signoff sim signoff/laucap.toml gm_offset --corner typ --samples 0 --schematic | sed -n 's/.*offset_mv=\([-0-9.e]*\).*/\1/p')
doubled=$(cd "$copy" && signoff sim signoff/laucap.toml gm_offset --corner typ --samples 0 --schematic | sed -n 's/.*offset_mv=\([-0-9.e]*\).*/\1/p')
[ -n "$as_drawn" ] && [ -n "$doubled" ] || { echo "a gm_offset run gave no offset_mv" >&2; exit 1; }

echo "offset_mv_as_drawn = $as_drawn"
echo "offset_mv_plate_doubled = $doubled"
python3 -c "print(f'offset_shift_mv = {abs($doubled - $as_drawn):.4g}')"
