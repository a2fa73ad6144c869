#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?}

deck() {
  {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    shift
    for file in "$@"; do
      sed -e "s#\$ROOT/#$root/#g" -e "s#\.\./#$root/#g" "$file"
    done
    echo ".end"
  } > "$dir/$(basename "${@: -1}" .cir).sp"
}

deck "Vistrel power, converter" benches/converter.inc benches/power_converter.cir
# d_cosim draws no current, so the synthesised sequencer runs alone on kit transistor cells.
deck "Vistrel power, sequencer" benches/power_sequencer.cir

# The two parts share nothing, so they run side by side.
parts=(power_converter power_sequencer)
pids=()
for part in "${parts[@]}"; do
  (cd "$dir" && ngspice -b "$part.sp" > "$part.log" 2>&1) &
  pids+=($!)
done
status=0
for index in "${!parts[@]}"; do
  part=${parts[$index]}
  wait "${pids[$index]}" || { echo "error: ngspice failed on $part, see $dir/$part.log"; status=1; }
  if grep -q -E '^(Error|error)' "$dir/$part.log"; then
    grep -E '^(Error|error)' "$dir/$part.log" | head -3
    status=1
  fi
done
[ "$status" = 0 ] || exit 1

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$2"
}
supply=$(figure supply_uw "$dir/power_converter.log")
reference=$(figure reference_uw "$dir/power_converter.log")
sequencer=$(figure sequencer_uw "$dir/power_sequencer.log")
valid=$(figure valid_high "$dir/power_sequencer.log")
echo "converter_uw = $supply"
echo "reference_uw = $reference"
echo "sequencer_uw = $sequencer"
awk -v valid="$valid" 'BEGIN { if (valid < 0.6) { print "error: the sequencer raised no valid, so it did not convert"; exit 1 } }'
awk -v a="$supply" -v b="$reference" -v c="$sequencer" 'BEGIN { printf "total_uw = %.4f\n", a + b + c }'
