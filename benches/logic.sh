#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}

fail() {
  echo "error: $*" >&2
  exit 1
}

command -v iverilog > /dev/null || fail "iverilog is not installed"
command -v vvp > /dev/null || fail "vvp is not installed"
mkdir -p "$dir"

# BUILD AND RUN
# run NAME SOURCES..., leaves the simulation's output in $dir/NAME.log
run() {
  local name=$1
  shift
  rm -f "$dir/$name.vvp" "$dir/$name.log"
  iverilog -g2012 -Wall -o "$dir/$name.vvp" "$@" > "$dir/${name}_build.log" 2>&1 \
    || { cat "$dir/${name}_build.log" >&2; fail "$name did not compile, see $dir/${name}_build.log"; }
  timeout 600 vvp -n "$dir/$name.vvp" > "$dir/$name.log" 2>&1 \
    || { tail -25 "$dir/$name.log" >&2; fail "$name stopped, see $dir/$name.log"; }
}

run logic_tb "$root/benches/logic_tb.sv" "$root/rtl/vistrel_model.sv" "$root/rtl/sequencer.sv"
run reset_tb "$root/benches/reset_tb.sv" "$root/rtl/sequencer.sv"

# FIGURES
# Every line is a message of its testbench or the figure, and the figure comes once, after which
# only the closing line may follow.
figure() {
  local name=$1 bench=$2 log=$dir/$2.log
  awk -v name="$name" -v bench="$bench" '
    $0 == bench ": done" { done = 1; next }
    done { print "line after the end: " $0 > "/dev/stderr"; bad = 1; next }
    index($0, bench ": ") == 1 { next }
    $1 == name && $2 == "=" && NF == 3 && $3 ~ /^[0-9]+$/ { count++; value = $3; next }
    { print "unparsed line: " $0 > "/dev/stderr"; bad = 1 }
    END {
      if (bad || !done || count != 1) exit 1
      print value
    }' "$log"
}

failures=$(figure failures logic_tb) || fail "no single failures figure and end line in $dir/logic_tb.log"
unknown_outputs=$(figure unknown_outputs reset_tb) \
  || fail "no single unknown_outputs figure and end line in $dir/reset_tb.log"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
