#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: rtl/run_logic.sh OUTPUT_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
out=$(realpath -m "$out")
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*) echo "run_logic.sh: $out is inside the source tree, use build/" >&2; exit 2 ;;
esac

rtl=$root/rtl/kea_hold_ctrl.sv
bench=$root/rtl/tb/kea_hold_ctrl_tb.sv
reset_test=$root/rtl/tb/kea_hold_ctrl_reset_tb.sv
model=$root/model/kea_hold_model.sv
for file in "$rtl" "$bench" "$reset_test" "$model"; do
  [ -f "$file" ] || { echo "run_logic.sh: $file is missing" >&2; exit 1; }
done

work=$out/logic
rm -rf "$work"
mkdir -p "$work"

# Runs one simulation into its log and prints the count that it reports under NAME. A simulation
# that stops with its count above zero has run; one that stops without it, or with zero, has not.
run_simulation() {
  local name=$1 log=$2
  shift 2
  local status=0
  "$@" > "$log" 2>&1 || status=$?
  local lines
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "run_logic.sh: $log holds $lines lines of '$name = N' (exit status $status)" >&2
    tail -n 20 "$log" >&2
    return 1
  fi
  local count
  count=$(sed -nE "s/^$name = ([0-9]+)$/\1/p" "$log")
  if [ "$status" != 0 ] && [ "$count" = 0 ]; then
    echo "run_logic.sh: $* stopped with status $status, see $log" >&2
    tail -n 20 "$log" >&2
    return 1
  fi
  echo "$count"
}

# ICARUS
iverilog -g2012 -o "$work/bench.vvp" "$rtl" "$model" "$bench" > "$work/icarus_build.log" 2>&1 ||
  { cat "$work/icarus_build.log" >&2; exit 1; }
icarus=$(run_simulation failures "$work/icarus.log" vvp -n "$work/bench.vvp")

# VERILATOR
# Every delay of the bench is above zero at run time.
verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --build-jobs 2 \
  --top-module kea_hold_ctrl_tb --Mdir "$work/verilator" -o bench \
  "$rtl" "$model" "$bench" > "$work/verilator_build.log" 2>&1 ||
  { tail -n 40 "$work/verilator_build.log" >&2; exit 1; }
verilator=$(run_simulation failures "$work/verilator.log" "$work/verilator/bench")

# RESET TEST
iverilog -g2012 -o "$work/reset.vvp" "$rtl" "$reset_test" > "$work/reset_build.log" 2>&1 ||
  { cat "$work/reset_build.log" >&2; exit 1; }
unknown=$(run_simulation unknown_outputs "$work/reset.log" vvp -n "$work/reset.vvp")

echo "Icarus: $icarus failed checks, Verilator: $verilator failed checks (logs in $work)"
echo "failures = $((icarus + verilator))"
echo "unknown_outputs = $unknown"
