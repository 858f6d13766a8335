#!/usr/bin/env bash
set -euo pipefail

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME
design=sinc3_decimator
work=build/flow
logs=${SIGNOFF_DIR:-$work}
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
flow_logs=$work/logs/sky130hd/$design/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
  echo "flow: $*" >&2
  exit 1
}

metric() {
  python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" \
    || fail "no $2 in $1"
}

test -f rtl/$design.sv || fail "rtl/$design.sv is missing"

# fresh build
rm -rf "$work"
mkdir -p "$work" "$logs"

# stock flow, synthesis to final report
# the final report is the target rather than finish, to avoid a klayout GDS that no figure reads
/usr/bin/time -f "flow_cpu_s = %U + %S, wall_s = %e" -o "$logs/flow_time.log" \
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG=flow/config.mk WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 \
    "$flow_logs/6_report.log" > "$logs/flow.log" 2>&1 \
  || { tail -30 "$logs/flow.log" >&2; fail "the stock flow failed, see $logs/flow.log"; }

for file in "$results/6_final.odb" "$flow_logs/5_2_route.json" "$flow_logs/6_report.json" \
  "$reports/5_route_drc.rpt"; do
  test -f "$file" || fail "$file is missing"
done

# routing violations
violations=$(metric "$flow_logs/5_2_route.json" detailedroute__route__drc_errors)
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$violations" ] || fail "the router counts $violations violations and its report lists $listed"

# size
{
  echo "cells = $(metric "$flow_logs/6_report.json" finish__design__instance__count__stdcell)"
  echo "area_um2 = $(metric "$flow_logs/6_report.json" finish__design__instance__area__stdcell)"
  echo "utilisation = $(metric "$flow_logs/6_report.json" finish__design__instance__utilization)"
  cat "$logs/flow_time.log"
} > "$logs/summary.log"

# corner timing, one Liberty at a time
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
  esac
  CORNER_LIB=$lib CORNER_RULES=$rules.$rc.calibre CORNER_SPEF=$work/$corner.spef \
  FINAL_ODB=$results/6_final.odb FLOW_SDC=flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit flow/timing.tcl \
    > "$logs/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $logs/timing_$corner.log"
  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack = //p" "$logs/timing_$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at the $corner corner"
    # with no timed path the slack reads about 1e30
    awk -v slack="$value" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' \
      || fail "$check slack $value at the $corner corner is out of range"
    slack[${check}_$corner]=$value
  done
  grep -q "Path Type: max" "$logs/timing_$corner.log" && grep -q "Path Type: min" "$logs/timing_$corner.log" \
    || fail "no timed path at the $corner corner"
done

echo "route_violations = $violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
