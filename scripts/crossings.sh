#!/usr/bin/env bash
# Each block's shortest bench at the crossings, then the converter at the input common-mode limits.
set -u -o pipefail
record=doc/runs/crossings.txt
status=0
run() { scripts/record_runs.sh "$@" > /dev/null || status=1; }

for bench in loop settle gap startup; do
  run "$record" "$bench" --at temp=105 ss_cold
  run "$record" "$bench" --at vdd=1.08 ff_hot
  run "$record" "$bench" --at temp=-10 ff_hot
  run --config mk/crossings.toml "$record" "$bench" tt_wcs tt_bcs ss_bcs ff_wcs
done
run "$record" offset --samples 1 --at temp=105 ss_cold
run "$record" offset --samples 1 --at vdd=1.08 ff_hot
run "$record" offset --samples 1 --at temp=-10 ff_hot
run --config mk/crossings.toml "$record" offset --samples 1 tt_wcs tt_bcs ss_bcs ff_wcs

run "$record" convert --at vcm=0.45,0.65 ss_cold ff_hot
exit $status
