#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
variant=base
results=$work/results/sky130hd/pa_cal/$variant
logs=$work/logs/sky130hd/pa_cal/$variant

fail() {
  echo "flow: $*" >&2
  exit 1
}

# fresh run, because the stock Makefile does not track the config or the SDC
rm -rf "$work"
mkdir -p "$work"

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT="$variant" "$@"
}

orfs >"$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log" >&2; fail "stock flow failed, see $work/flow.log"; }

# sign-off timing on the routed design
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done

# the run target pipes through tee, so a script error shows only as missing figures
orfs run RUN_SCRIPT="$root/flow/final_timing.tcl" RUN_LOG_NAME_STEM=final_timing \
  >"$work/final_timing.log" 2>&1 || fail "final timing failed, see $work/final_timing.log"

number='-?[0-9]+(\.[0-9]+)?'
setup=$(grep -E "^setup_slack_ns = $number\$" "$work/final_timing.log" | awk '{print $3}')
hold=$(grep -E "^hold_slack_ns = $number\$" "$work/final_timing.log" | awk '{print $3}')
[[ -n $setup ]] || fail "no setup slack in $work/final_timing.log"
[[ -n $hold ]] || fail "no hold slack in $work/final_timing.log"

# violations left by the detailed router
route_metrics=$logs/5_2_route.json
route_report=$work/reports/sky130hd/pa_cal/$variant/5_route_drc.rpt
[[ -s $route_metrics ]] || fail "missing $route_metrics"
[[ -f $route_report ]] || fail "missing $route_report"
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
listed = sum("violation type" in line for line in open(sys.argv[2]))
print(max(int(metrics["detailedroute__route__drc_errors"]), listed))
' "$route_metrics" "$route_report") || fail "no violation count in $route_metrics"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
