#!/bin/sh
set -eu

root=$(pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2
rc_rules=$pdk_root/ihp-sg13g2/libs.tech/librelane/openrcx
block=$root/build/flow
results=$block/results/ihp-sg13g2/sequencer/base
metrics=$block/logs/ihp-sg13g2/sequencer/base/5_2_route.json
work=${SIGNOFF_DIR:-$block/timing}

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

# the block that make sequencer built, never a second run of the flow
[ -f "$root/rtl/sequencer.sv" ] || fail "run from the project root"
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.gds" "$metrics" "$root/build/sequencer/sequencer.sp"; do
  [ -s "$file" ] || fail "$file is missing, run make sequencer"
done
for file in "$results/6_final.v" "$results/6_final.odb"; do
  [ ! "$root/build/sequencer/sequencer.v" -nt "$file" ] || fail "$file is older than the synthesised netlist, run make sequencer"
done
head -n 1 "$root/build/sequencer/sequencer.sp" | grep -q "from build/flow/results/ihp-sg13g2/sequencer/base/6_final.v," \
  || fail "build/sequencer/sequencer.sp was not written from the flow's final netlist"
[ ! "$results/6_final.v" -nt "$root/build/sequencer/sequencer.sp" ] || fail "build/sequencer/sequencer.sp is older than the flow's netlist"
mkdir -p "$work"

route_violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$metrics")
[ "$(printf '%s\n' "$route_violations" | grep -c .)" -eq 1 ] || fail "no violation count in $metrics"

# timing, one Liberty corner a session
# the slow corner is extracted with the kit's maximum RC rules and the fast corner with its minimum ones.
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rules=$rc_rules/ihp-sg13g2.max.magic.rules ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rules=$rc_rules/ihp-sg13g2.min.magic.rules ;;
  esac
  if ! SEQUENCER_CORNER=$corner SEQUENCER_REPORTS="$work" SEQUENCER_LIB="$lib" \
      SEQUENCER_ODB="$results/6_final.odb" SEQUENCER_RULES="$rules" \
      SEQUENCER_SDC="$root/flow/constraint.sdc" \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
      > "$work/$corner.log" 2>&1; then
    tail -n 20 "$work/$corner.log" >&2
    fail "timing at the $corner corner stopped"
  fi
  [ ! -s "$work/$corner.check_setup.rpt" ] || fail "check_setup found problems at the $corner corner"
done

setup_slow=$(figure setup_slack_ns "$work/slow.log")
setup_fast=$(figure setup_slack_ns "$work/fast.log")
hold_slow=$(figure hold_slack_ns "$work/slow.log")
hold_fast=$(figure hold_slack_ns "$work/fast.log")
endpoints=$(figure timing_endpoints "$work/slow.log")
endpoints_fast=$(figure timing_endpoints "$work/fast.log")
[ "$endpoints" -gt 0 ] || fail "no timed endpoint"
[ "$endpoints_fast" -eq "$endpoints" ] || fail "the corners time different endpoints"
setup_violations_slow=$(figure setup_violations "$work/slow.log")
setup_violations_fast=$(figure setup_violations "$work/fast.log")
hold_violations_slow=$(figure hold_violations "$work/slow.log")
hold_violations_fast=$(figure hold_violations "$work/fast.log")
cells=$(figure cells "$work/slow.log")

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
