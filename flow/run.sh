#!/bin/sh
set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$flow_home/platforms/ihp-sg13g2
rc_rules=$pdk_root/ihp-sg13g2/libs.tech/librelane/openrcx

fail() {
  echo "sequencer_flow failed: $*" >&2
  exit 1
}

# one 'name = number' line of a log, or a failure
figure() {
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single $1 in $2"
  echo "$value"
}

minimum() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

[ -f "$root/rtl/sequencer.sv" ] || fail "run from the project root"
[ -f "$flow_home/Makefile" ] || fail "no flow in $flow_home"

mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"

# synthesis to detailed route
if ! make -C "$work" -j1 -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 route > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/sequencer/base
metrics=$work/logs/ihp-sg13g2/sequencer/base/5_2_route.json
[ -f "$results/5_route.odb" ] || fail "no routed design"

route_violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$metrics")
[ "$(printf '%s\n' "$route_violations" | grep -c .)" -eq 1 ] || fail "no violation count in $metrics"

# timing, one Liberty corner a session
# the slow corner is extracted with the kit's maximum RC rules and the fast corner with its minimum ones.
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rules=$rc_rules/ihp-sg13g2.max.magic.rules ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rules=$rc_rules/ihp-sg13g2.min.magic.rules ;;
  esac
  if ! SEQUENCER_CORNER=$corner SEQUENCER_REPORTS="$work/timing" SEQUENCER_LIB="$lib" \
      SEQUENCER_ODB="$results/5_route.odb" SEQUENCER_RULES="$rules" \
      SEQUENCER_SDC="$root/flow/constraint.sdc" \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
      > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    fail "timing at the $corner corner stopped"
  fi
  [ ! -s "$work/timing/$corner.check_setup.rpt" ] || fail "check_setup found problems at the $corner corner"
done

setup_slow=$(figure setup_slack_ns "$work/timing/slow.log")
setup_fast=$(figure setup_slack_ns "$work/timing/fast.log")
hold_slow=$(figure hold_slack_ns "$work/timing/slow.log")
hold_fast=$(figure hold_slack_ns "$work/timing/fast.log")
endpoints=$(figure timing_endpoints "$work/timing/slow.log")
endpoints_fast=$(figure timing_endpoints "$work/timing/fast.log")
[ "$endpoints" -gt 0 ] || fail "no timed endpoint"
[ "$endpoints_fast" -eq "$endpoints" ] || fail "the corners time different endpoints"
setup_violations_slow=$(figure setup_violations "$work/timing/slow.log")
setup_violations_fast=$(figure setup_violations "$work/timing/fast.log")
hold_violations_slow=$(figure hold_violations "$work/timing/slow.log")
hold_violations_fast=$(figure hold_violations "$work/timing/fast.log")
cells=$(figure cells "$work/timing/slow.log")

echo "setup_slack_ns = $(minimum "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(minimum "$hold_slow" "$hold_fast")"
echo "route_violations = $route_violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "timing_endpoints = $endpoints"
echo "setup_violations = $((setup_violations_slow + setup_violations_fast))"
echo "hold_violations = $((hold_violations_slow + hold_violations_fast))"
echo "cells = $cells"
