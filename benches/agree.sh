#!/usr/bin/env bash
set -euo pipefail
source benches/model_fit.sh

# the convert bench's six levels on transistors, beside the block decks
bench_deck "Vistrel agree: six DC levels on transistors" benches/convert.sp convert
fit_decks
run_parts convert "${FIT_PARTS[@]}"
python3 scripts/model.py agree --folder "$dir" --netlist "$SIGNOFF_NETLIST" \
  --temperature "${SIGNOFF_TEMP:?}" --corner "${SIGNOFF_CORNER:?}" --codes "$dir/convert.log"
