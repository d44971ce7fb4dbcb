#!/usr/bin/env bash
# =============================================================================
# run_flow_figures.sh : figure parsing of flow/run_flow.sh
# =============================================================================

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
fixture=$root/tests/fixtures/flow_run
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

reports=reports/sky130hd/lewt_control/base
logs=logs/sky130hd/lewt_control/base

# Copies the fixture, applies one edit, and compares the script's answer.
check() {
    local name=$1 edit=$2 expected=$3
    local work=$scratch/$name output status
    cp -r "$fixture" "$work"
    (cd "$work" && eval "$edit")
    output=$("$root/flow/run_flow.sh" --report-only "$work" 2>/dev/null)
    status=$?
    if [[ $expected == fail ]]; then
        if [[ $status == 0 || -n $output ]]; then
            echo "FAIL $name: expected an error, got status $status and '$output'"
            failures=$((failures + 1))
        fi
    elif [[ $status != 0 || $output != "$expected" ]]; then
        echo "FAIL $name: status $status, output '$output'"
        failures=$((failures + 1))
    fi
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
clean=$'setup_slack_ns = 300.0410\nhold_slack_ns = 0.2397\ndrc_violations = 0\nantenna_violations = 0'
negative=$'setup_slack_ns = -1.2500\nhold_slack_ns = 0.2397\ndrc_violations = 4\nantenna_violations = 2'

check clean           ":" "$clean"
check negative        "sed -i 's/fast 300.0410/fast -1.2500/; s/antenna_violations 0/antenna_violations 2/' $reports/final_timing.rpt
                       echo '[INFO DRT-0199]   Number of violations = 4.' >> $logs/5_2_route.log" "$negative"
check no_timing       "rm $reports/final_timing.rpt" fail
check no_route_log    "rm $logs/5_2_route.log" fail
check no_drc_report   "rm $reports/5_route_drc.rpt" fail
check no_drc_line     "sed -i '/DRT-0199/d' $logs/5_2_route.log" fail
check cut_report      "sed -i '/end of report/d' $reports/final_timing.rpt" fail
check one_corner      "sed -i '/fast/d' $reports/final_timing.rpt" fail
check infinite_slack  "sed -i 's/slow 0.2397/slow INF/; s/fast 0.2452/fast INF/' $reports/final_timing.rpt" fail
check no_antenna      "sed -i '/antenna/d' $reports/final_timing.rpt" fail
check no_derate       "sed -i '/-late/d' $reports/final_constraints.sdc" fail

echo "failures = $failures"
[[ $failures == 0 ]]
