#!/bin/sh
# Controller benches in Icarus: the model's levels, the self-checking bench and the reset test
set -eu
cd "$(dirname "$0")/../.."

build=build/logic
mkdir -p "$build"

# model levels, and the Cp/Cu they were made with
parameters=model/parameters.toml
python3 -m model.export_levels --parameters "$parameters" "$build/levels.txt"
cp_cu=$(python3 -c 'import sys; from model.parameters import load; print(repr(float(load(sys.argv[1]).cp_cu)))' "$parameters")

iverilog -g2012 -o "$build/sar_ctrl_model_tb.vvp" rtl/sar_ctrl.sv tests/logic/sar_ctrl_model_tb.sv
iverilog -g2012 -o "$build/sar_ctrl_reset_tb.vvp" rtl/sar_ctrl.sv tests/logic/sar_ctrl_reset_tb.sv

# Each bench prints its FAIL lines, its counts and one figure. A bench that stops early or
# prints no figure fails the script, so a missing figure never reads as a pass.
run_bench() {
  name=$1
  figure=$2
  shift 2
  status=0
  vvp -n "$build/$name.vvp" "$@" > "$build/$name.log" 2>&1 || status=$?
  grep -v '\$finish called' "$build/$name.log" || true
  if [ "$status" -ne 0 ]; then
    echo "$name stopped with exit status $status"
    exit 1
  fi
  if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$build/$name.log")" -ne 1 ]; then
    echo "$name printed no $figure"
    exit 1
  fi
}

run_bench sar_ctrl_model_tb failures "+levels=$build/levels.txt" "+cp_cu=$cp_cu"
run_bench sar_ctrl_reset_tb unknown_outputs
