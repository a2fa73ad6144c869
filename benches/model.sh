#!/usr/bin/env bash
set -euo pipefail
source benches/model_fit.sh

fit_decks
run_parts "${FIT_PARTS[@]}"
python3 scripts/model.py sndr --folder "$dir" --netlist "$SIGNOFF_NETLIST" \
  --temperature "${SIGNOFF_TEMP:?}" --corner "${SIGNOFF_CORNER:?}"
