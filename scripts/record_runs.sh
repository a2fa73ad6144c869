#!/usr/bin/env bash
set -u -o pipefail
config=signoff/vistrel.toml
if [ "${1:-}" = "--config" ]; then
  config=$2
  shift 2
fi
record=$1 bench=$2
shift 2
samples=()
at=()
while [ "${1:-}" = "--samples" ] || [ "${1:-}" = "--at" ]; do
  if [ "$1" = "--samples" ]; then samples=(--samples "$2"); else at=(--at "$2"); fi
  shift 2
done
corners=$(IFS=,; echo "$*")
name=$(basename "$config" .toml)
mkdir -p "$(dirname "$record")"
started=$(date +%s)
stamp=$(mktemp)
output=$(signoff sim "$config" "$bench" --corner "$corners" "${samples[@]}" "${at[@]}" ${JOBS:+-j "$JOBS"} 2>&1)
status=$?

# Each mismatch sample's own figures, failures too, because signoff prints only the statistics.
details=""
if [ "${#samples[@]}" -gt 0 ]; then
  # only this run's logs, since a run that stops before it starts leaves the last run's folder
  for log in build/signoff/"$name".sim."$bench"/spec/"$bench"/*_sample_*/run.log; do
    [ "$log" -nt "$stamp" ] || continue
    sample=$(basename "$(dirname "$log")")
    figures=$(grep -E '^[a-z_0-9]+ += ' "$log" | awk '{ printf "%s=%s ", $1, $3 }')
    if [ "$bench" = convert ]; then
      figures="$figures$(python3 scripts/code_error.py "$log" 2>&1 | awk '{ printf "%s ", $0 }')"
    fi
    error=$(grep -m 1 -E 'Timestep too small|[Ee]rror' "$log")
    details+="$sample: ${figures:-no figures}${error:+ | $error}"$'\n'
  done
fi

{
  echo "== signoff sim $config $bench --corner $corners ${samples[*]} ${at[*]}"
  echo "source $(git describe --always --dirty 2>/dev/null || echo "not committed"), $(date -u +%Y-%m-%dT%H:%MZ), $(( $(date +%s) - started )) s, exit $status"
  echo "$output"
  [ -n "$details" ] && printf '%s' "$details"
  echo
} >> "$record"
echo "$output"
[ -n "$details" ] && printf '%s' "$details"
rm -f "$stamp"
echo "recorded in $record (exit $status)"
exit $status
