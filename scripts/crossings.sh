#!/usr/bin/env bash
# Each block's shortest bench at the crossings, then the converter at the input common-mode limits.
# The benches run side by side, one ngspice process each; every run appends its own record.
set -u -o pipefail
record=${1:-doc/runs/crossings.txt}
export JOBS=1

crossings() {
  local bench=$1
  shift
  local status=0
  scripts/record_runs.sh "$record" "$bench" "$@" --at temp=105 ss_cold > /dev/null || status=1
  scripts/record_runs.sh "$record" "$bench" "$@" --at vdd=1.08 ff_hot > /dev/null || status=1
  scripts/record_runs.sh "$record" "$bench" "$@" --at temp=-10 ff_hot > /dev/null || status=1
  scripts/record_runs.sh --config mk/crossings.toml "$record" "$bench" "$@" tt_wcs tt_bcs ss_bcs ff_wcs > /dev/null || status=1
  return $status
}

pids=()
crossings halving & pids+=($!)
crossings loop & pids+=($!)
crossings settle & pids+=($!)
crossings gap & pids+=($!)
crossings startup & pids+=($!)
# signoff draws no fewer than two mismatch samples
crossings offset --samples 2 & pids+=($!)
scripts/record_runs.sh "$record" convert --at vcm=0.45,0.65 ss_cold ff_hot > /dev/null & pids+=($!)

status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
exit $status
