#!/usr/bin/env bash
set -u -o pipefail
record=$1 bench=$2
shift 2
samples=()
if [ "${1:-}" = "--samples" ]; then
  samples=(--samples "$2")
  shift 2
fi
corners=$(IFS=,; echo "$*")
mkdir -p "$(dirname "$record")"
started=$(date +%s)
output=$(signoff sim signoff/vistrel.toml "$bench" --corner "$corners" "${samples[@]}" 2>&1)
status=$?
{
  echo "== signoff sim signoff/vistrel.toml $bench --corner $corners ${samples[*]}"
  echo "source $(git describe --always --dirty 2>/dev/null || echo "not committed"), $(date -u +%Y-%m-%dT%H:%MZ), $(( $(date +%s) - started )) s, exit $status"
  echo "$output"
  echo
} >> "$record"
echo "$output"
echo "recorded in $record (exit $status)"
exit $status
