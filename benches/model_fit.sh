# Block benches that fit the model's parameters at one corner, sourced by model.sh and agree.sh.
# Each run writes its own decks into $SIGNOFF_DIR and shares nothing with any other bench.

root=$(pwd)
dir=${SIGNOFF_DIR:?}

# An extracted core names the nets of its blocks xota_auxp where the schematic has xota.auxp.
if grep -q 'xota_auxp' "${SIGNOFF_NETLIST:?}"; then
  inner='s/xcore\.xota\./xcore.xota_/g'
else
  inner='s/^$//'
fi

# DECKS
# A bench deck loses its title line and its own copies of the listed cells, which the netlist
# brings. Its .inc files are written in place, so that $ROOT and relative paths inside them are
# made absolute too.
inline() {
  local file=$1 folder line
  folder=$(cd "$(dirname "$file")" && pwd)
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include[[:space:]]+([^[:space:]]+\.inc)[[:space:]]*$ ]]; then
      inline "$folder/${BASH_REMATCH[1]}"
    else
      printf '%s\n' "$line"
    fi
  done < "$file"
}

bench_deck() {
  local title=$1 source=$2 output=$3
  {
    echo "$title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    inline "$source" | sed -e '1d' -e '/^\.include \.\.\/spice\/\(bias\|comparator\)\.spice/d' -e "$inner" \
      -e "s#\$ROOT/#$root/#g" -e "s#\.\./#$root/#g"
  } > "$dir/$output.sp"
}

# The loop bench's phi2 circuit with its DC closures, under a noise analysis of its own.
noise_deck() {
  bench_deck "Vistrel model fit: OTA output noise in phi2" benches/loop.sp fit_noise
  sed -i '/^\.control/,$d' "$dir/fit_noise.sp"
  { cat benches/model_noise.ctl; echo ".end"; } >> "$dir/fit_noise.sp"
}

comparator_deck() {
  {
    echo "Vistrel model fit: comparator offset and noise"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e "s#\.\./#$root/#g" benches/model_comparator.cir
    echo ".end"
  } > "$dir/fit_comparator.sp"
}

# RUNS, one after another on one thread, as every other run in a sign-off
failure='^\s*(Error|ERROR|Fatal|FATAL|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|Unable to open input file|Cannot open shared library|failed to load'

run_parts() {
  local part status=0
  for part in "$@"; do
    (cd "$dir" && ngspice -b "$part.sp" > "$part.log" 2>&1) \
      || { echo "error: ngspice failed on $part, see $dir/$part.log"; status=1; }
    if grep -q -E "$failure" "$dir/$part.log"; then
      grep -E "$failure" "$dir/$part.log" | head -3
      status=1
    fi
  done
  return $status
}

fit_decks() {
  bench_deck "Vistrel model fit: halving" benches/halving.sp fit_halving
  bench_deck "Vistrel model fit: hold" benches/hold.sp fit_hold
  bench_deck "Vistrel model fit: transfer" benches/transfer.sp fit_transfer
  bench_deck "Vistrel model fit: loop" benches/loop.sp fit_loop
  # With one C_DAC unit left off (the planted fault), this deck's operating point failed at
  # ss_cold through every stepping method. A 1 Tohm shunt at each node lets it converge and moves
  # the loop gain at 100 Hz by under 0.02 dB.
  sed -i 's/^\.control$/.control\noption rshunt=1e12/' "$dir/fit_loop.sp"
  noise_deck
  comparator_deck
  FIT_PARTS=(fit_halving fit_hold fit_transfer fit_loop fit_noise fit_comparator)
}
