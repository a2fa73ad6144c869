#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty=$flow_home/platforms/ihp-sg13g2/lib

fail() {
  echo "error: $*" >&2
  exit 1
}

command -v openroad > /dev/null || fail "openroad is not installed"
command -v yosys > /dev/null || fail "yosys is not installed"
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow under $flow_home"

# STOCK FLOW
mkdir -p "$dir"
work=$dir/orfs
rm -rf "$work"
mkdir -p "$work"
timeout 1800 make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$flow_home" finish > "$dir/flow.log" 2>&1 \
  || { tail -20 "$dir/flow.log" >&2; fail "the flow stopped, see $dir/flow.log"; }

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done
export FLOW_RESULTS=$results FLOW_REPORTS=$dir

# ROUTING AND ANTENNA VIOLATIONS
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
timeout 600 openroad -no_init -no_splash -threads 1 -exit "$root/flow/antenna.tcl" > "$dir/antenna.log" 2>&1 \
  || fail "the antenna check stopped, see $dir/antenna.log"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$dir/antenna.log")
[ -n "$antenna" ] || fail "no antenna count in $dir/antenna.log"

# TIMING, ONE CORNER A SESSION
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ { value = $3 }
    END { if (value == "") exit 1; print value }' "$2"
}
setup=()
hold=()
for corner in slow fast; do
  case $corner in
    slow) export FLOW_LIBERTY=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export FLOW_LIBERTY=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$FLOW_LIBERTY" ] || fail "no Liberty $FLOW_LIBERTY"
  log=$dir/timing_$corner.log
  FLOW_CORNER=$corner timeout 600 openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$log" 2>&1 || { tail -5 "$log" >&2; fail "timing at $corner stopped, see $log"; }
  value=$(figure "setup_slack_ns_$corner" "$log") || fail "no setup slack in $log"
  setup+=("$value")
  echo "setup_slack_ns_$corner = $value"
  value=$(figure "hold_slack_ns_$corner" "$log") || fail "no hold slack in $log"
  hold+=("$value")
  echo "hold_slack_ns_$corner = $value"
done

# FIGURES
echo "route_drc = $drc"
echo "antenna_nets = $antenna"
echo "route_violations = $((drc + antenna))"
printf '%s\n' "${setup[@]}" | sort -g | head -1 | sed 's/^/setup_slack_ns = /'
printf '%s\n' "${hold[@]}" | sort -g | head -1 | sed 's/^/hold_slack_ns = /'
