#!/bin/sh
# sar_ctrl through the stock ORFS flow, then sign-off timing and power of the routed block
#
# signoff runs this bench at each corner, because the logic_power row names none. The routed
# block does not depend on the corner, so it is built once, in build/flow under a lock, and built
# again only when its inputs change; every run then extracts, times and checks the routed block in
# its own folder and takes its power with the Liberty and RC of its own corner. With --build-only
# the script builds the routed block and stops, which make signoff starts beside signoff run.
set -eu

build_only=no
case ${1:-} in
  --build-only) build_only=yes ;;
  "") ;;
  *) echo "run_flow: unknown argument $1" >&2; exit 1 ;;
esac

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"

root=$(cd "$(dirname "$0")/.." && pwd)
here=$root/flow
work=$root/build/flow
results=$work/results/sky130hd/sar_ctrl/base
signoff=${SIGNOFF_DIR:-$work/signoff}/flow_signoff
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rules=$PDK_ROOT/sky130A/libs.tech/openlane
corner=${SIGNOFF_CORNER:-tt}

export CONTROLLER_SDC=$here/constraint.sdc
export ROUTED_ODB=$results/6_final.odb
export ROUTED_NETLIST=$results/6_final.v

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# a number printed as "name = value" in a log
figure() {
  value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
  echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$' || fail "no $1 in $2"
  echo "$value"
}

# power at the run's corner: Liberty and parasitics
case $corner in
  tt) power_lib=tt_025C_1v80 power_rc=nom ;;
  ss_cold) power_lib=ss_n40C_1v60 power_rc=max ;;
  ff_hot) power_lib=ff_100C_1v95 power_rc=min ;;
  *) fail "no Liberty is chosen for corner $corner" ;;
esac

# the routed block, from the stock flow
# Its inputs: the RTL, this folder's settings and the flow and kit it runs on.
stamp=$( (cat "$root/rtl/sar_ctrl.sv" "$here/config.mk" "$here/constraint.sdc" "$here/fastroute.tcl" \
  "$here/post_cts.tcl"; echo "$FLOW_HOME $PDK_ROOT") | sha256sum | cut -d' ' -f1)
for tool in flock sha256sum; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
mkdir -p "$root/build"
exec 9> "$root/build/flow.lock"
flock 9
if [ -f "$work/inputs.sha256" ] && [ "$(cat "$work/inputs.sha256")" = "$stamp" ] \
  && [ -f "$ROUTED_ODB" ] && [ -f "$ROUTED_NETLIST" ]; then
  built="by another run of this bench from the same inputs ($(cat "$work/flow_seconds") s on 2 cores)"
else
  rm -rf "$work"
  mkdir -p "$work"
  touch "$work/started"
  start=$(date +%s)
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2) \
    > "$work/flow.log" 2>&1 || fail "the flow failed, see $work/flow.log"
  echo $(($(date +%s) - start)) > "$work/flow_seconds"
  for file in "$ROUTED_ODB" "$ROUTED_NETLIST"; do
    test -f "$file" || fail "the flow left no $file"
  done
  if find "$FLOW_HOME" -newer "$work/started" -print | grep -q .; then
    fail "the flow wrote into $FLOW_HOME"
  fi
  echo "$stamp" > "$work/inputs.sha256"
  built="in this run ($(cat "$work/flow_seconds") s on 2 cores)"
fi
if [ "$build_only" = yes ]; then
  echo "run_flow: the routed block was built $built"
  exit 0
fi
# the routed block stays as it is while any run reads it
flock -s 9
rm -rf "$signoff"
mkdir -p "$signoff"

# parasitics: max RC for slow, min for fast, nominal for power
for rc in max min nom; do
  RCX_RULES=$rules/rules.openrcx.sky130A.$rc.calibre SPEF_FILE=$signoff/$rc.spef \
    openroad -threads 1 -no_splash -exit "$here/extract.tcl" > "$signoff/extract_$rc.log" 2>&1 \
    || fail "extraction failed, see $signoff/extract_$rc.log"
  test -s "$signoff/$rc.spef" || fail "no $signoff/$rc.spef"
done

# timing, one corner a session
time_corner() {
  LIBERTY=$cells/lib/sky130_fd_sc_hd__$2.lib SPEF_FILE=$signoff/$3.spef TIMING_REPORT=$signoff/timing_$1.rpt \
    sta -no_splash -exit "$here/timing.tcl" > "$signoff/timing_$1.log" 2>&1 \
    || fail "timing at $1 failed, see $signoff/timing_$1.log"
}
time_corner slow ss_n40C_1v60 max
time_corner fast ff_n40C_1v95 min

# activity from the routed netlist, then power at the run's corner
mkdir -p "$signoff/activity"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$signoff/activity/tb.vvp" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$ROUTED_NETLIST" "$here/activity_tb.sv" \
  > "$signoff/activity/compile.log" 2>&1 || fail "the gate-level testbench did not compile, see $signoff/activity/compile.log"
(cd "$signoff/activity" && vvp -n tb.vvp) > "$signoff/activity/run.log" 2>&1 \
  || fail "the gate-level simulation failed, see $signoff/activity/run.log"
frames=$(figure frames "$signoff/activity/run.log")
code_failures=$(figure code_failures "$signoff/activity/run.log")
test "$code_failures" = 0 || fail "the routed netlist converted $code_failures codes wrongly, see $signoff/activity/run.log"
LIBERTY=$cells/lib/sky130_fd_sc_hd__$power_lib.lib SPEF_FILE=$signoff/$power_rc.spef \
  ACTIVITY_VCD=$signoff/activity/activity.vcd POWER_REPORT=$signoff/power.rpt \
  sta -no_splash -exit "$here/power.tcl" > "$signoff/power.log" 2>&1 || fail "power failed, see $signoff/power.log"
power_watts=$(awk '$1 == "Total" && NF == 6 { print $5 }' "$signoff/power.rpt")
echo "$power_watts" | grep -Eq '^[0-9.]+(e[-+][0-9]+)?$' || fail "no total in $signoff/power.rpt"

# cells, area and route violations
# check_drc writes one "violation type" line for each marker.
DRC_REPORT=$signoff/drc.rpt openroad -threads 1 -no_splash -exit "$here/layout.tcl" > "$signoff/layout.log" 2>&1 \
  || fail "the layout checks failed, see $signoff/layout.log"
test -f "$signoff/drc.rpt" || fail "check_drc left no $signoff/drc.rpt"
cell_count=$(figure cells "$signoff/layout.log")
cell_area=$(figure cell_area_um2 "$signoff/layout.log")
core_area=$(figure core_area_um2 "$signoff/layout.log")
antenna_nets=$(figure antenna_nets "$signoff/layout.log")
drc_markers=$(grep -c 'violation type' "$signoff/drc.rpt" || true)

setup_slow=$(figure setup_slack "$signoff/timing_slow.log")
hold_slow=$(figure hold_slack "$signoff/timing_slow.log")
setup_fast=$(figure setup_slack "$signoff/timing_fast.log")
hold_fast=$(figure hold_slack "$signoff/timing_fast.log")
arrival_min_slow=$(figure control_arrival_min "$signoff/timing_slow.log")
arrival_max_slow=$(figure control_arrival_max "$signoff/timing_slow.log")
spread_slow=$(figure control_spread "$signoff/timing_slow.log")
arrival_min_fast=$(figure control_arrival_min "$signoff/timing_fast.log")
arrival_max_fast=$(figure control_arrival_max "$signoff/timing_fast.log")
spread_fast=$(figure control_spread "$signoff/timing_fast.log")
power=$(awk -v watts="$power_watts" 'BEGIN { printf "%.3f", watts * 1e6 }')

echo "note: the routed block was built $built; $cell_count cells, $cell_area um2 in a $core_area um2 core"
echo "note: route_violations counts $drc_markers DRC markers of the router's check_drc and $antenna_nets nets of check_antennas, both on the final layout"
echo "note: power with $power_lib and $power_rc RC, activity from $frames conversions of the routed netlist in Icarus against an ideal DAC, every code checked, gates without delay"
echo "route_violations = $((drc_markers + antenna_nets))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "logic_power_uw = $power"
echo "control_arrival_min_slow_ns = $arrival_min_slow"
echo "control_arrival_max_slow_ns = $arrival_max_slow"
echo "control_spread_slow_ns = $spread_slow"
echo "control_arrival_min_fast_ns = $arrival_min_fast"
echo "control_arrival_max_fast_ns = $arrival_max_fast"
echo "control_spread_fast_ns = $spread_fast"
