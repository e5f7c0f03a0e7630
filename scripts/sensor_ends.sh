#!/usr/bin/env bash
# the channel with the supported sensor at each end of its loop gain, each at
# the corners where that end is reached, two runs at a time unless JOBS says otherwise
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/sensor-ends
# C1 + C2 = 1.8 pF and 3 pF, each with 2.3 pF from PM to substrate (pad
# included) and 0.5 pF on each stator pad. Both ends leave more of the error
# a sample than the bench sensor, so their steps are longer
low="--at c_sensor=0.9e-12 --at c_sub=1.8e-12 --at c_pad=0.5e-12 --at second_samples=16 --at third_samples=16"
high="--at c_sensor=1.5e-12 --at c_sub=1.8e-12 --at c_pad=0.5e-12 --at second_samples=16 --at third_samples=16"
runs="low slow signoff/laucap.toml
low ss_3v0_hot runs/crossings.toml
high fast signoff/laucap.toml
high ff_3v0_hot runs/crossings.toml
high ff_3v6_cold runs/crossings.toml"

export out low high
rm -rf "$out"
mkdir -p "$out/logs"

echo "$runs" | xargs -P "${JOBS:-2}" -L 1 sh -c '
  end=$1 corner=$2 config=$3
  if [ "$end" = low ]; then sensor=$low; else sensor=$high; fi
  signoff sim "$config" channel --corner "$corner" $sensor -j 1 --out "$out/$end.$corner" > "$out/logs/$end.$corner.log" 2>&1 \
    || echo "$end end at $corner failed, see $out/logs/$end.$corner.log" >&2
' run

for log in "$out"/logs/*.log; do
  run=$(basename "$log" .log)
  echo "== $run"
  cat "$out/${run}"/spec/channel/*/post.log 2>/dev/null || echo "no figures"
done
