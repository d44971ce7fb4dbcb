#!/usr/bin/env bash
# =============================================================================
# run_flow.sh : sky130hd place and route of lewt_control
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
reports=$work/reports/sky130hd/lewt_control/base
results=$work/results/sky130hd/lewt_control/base

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
# Each figure must come from a report that exists and holds a number, so a
# missing or cut report stops the script instead of printing zero.
die() { echo "run_flow: $*" >&2; exit 1; }

number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || die "$1: '$2' is not a number"
}

figures() {
    local reports=$1/reports/sky130hd/lewt_control/base
    local logs=$1/logs/sky130hd/lewt_control/base
    local timing=$reports/final_timing.rpt route=$logs/5_2_route.log
    local sdc=$reports/final_constraints.sdc
    for file in "$timing" "$route" "$sdc" "$reports/5_route_drc.rpt"; do
        [[ -f $file ]] || die "missing report $file"
    done
    grep -qx 'end of report' "$timing" || die "incomplete report $timing"
    grep -q 'set_timing_derate.*-early 0\.95' "$sdc" || die "no early derate in $sdc"
    grep -q 'set_timing_derate.*-late 1\.05' "$sdc"  || die "no late derate in $sdc"

    local setup hold drc antenna
    [[ $(grep -c '^setup_slack ' "$timing") == 2 ]] || die "setup slack not at two corners"
    [[ $(grep -c '^hold_slack ' "$timing") == 2 ]]  || die "hold slack not at two corners"
    setup=$(awk '$1 == "setup_slack" { print $3 }' "$timing" | sort -g | head -n 1)
    hold=$(awk '$1 == "hold_slack" { print $3 }' "$timing" | sort -g | head -n 1)
    antenna=$(awk '$1 == "antenna_violations" { print $2 }' "$timing")
    drc=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route" | tail -n 1)

    number setup_slack_ns "$setup"
    number hold_slack_ns "$hold"
    number drc_violations "$drc"
    number antenna_violations "$antenna"

    echo "setup_slack_ns = $setup"
    echo "hold_slack_ns = $hold"
    echo "drc_violations = $drc"
    echo "antenna_violations = $antenna"
}

# Figures only, from a finished run
if [[ ${1:-} == --report-only ]]; then
    figures "${2:?flow work folder}"
    exit 0
fi

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

cores=$(nproc)
export NUM_CORES=$(( cores < 2 ? cores : 2 ))
export TMPDIR=/tmp
export LEWT_ROOT=$root

orfs() { make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"; }

rm -rf "$work"
mkdir -p "$work"
orfs > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; die "flow failed, see $work/flow.log"; }
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || die "flow left no final database"

slow_lib=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
[[ -f $slow_lib && -f $fast_lib ]] || die "corner libraries not found: '$slow_lib' '$fast_lib'"

# -----------------------------------------------------------------------------
# Final timing and antenna check
# -----------------------------------------------------------------------------
# Both corners are loaded with the committed SDC, which carries the 5 % derate
# on cells and nets.
cat > "$work/final_timing.tcl" <<EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# An unconstrained design reports an infinite slack, which is written as a word.
proc slack {min_max corner} {
    set value [sta::worst_slack \$min_max -corner \$corner]
    if {abs(\$value) > 1e6} { return unconstrained }
    return [format %.4f \$value]
}

set report [open $reports/final_timing.rpt w]
foreach corner {slow fast} {
    puts \$report "setup_slack \$corner [slack -max \$corner]"
    puts \$report "hold_slack \$corner [slack -min \$corner]"
}
puts \$report "antenna_violations [check_antennas -report_file $reports/final_antenna.rpt]"
puts \$report "end of report"
close \$report

report_checks -path_delay max -corner slow -format full_clock_expanded > $reports/final_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded > $reports/final_hold_fast.rpt
write_sdc $reports/final_constraints.sdc
check_setup -verbose
EOF
openroad -exit -no_init -threads "$NUM_CORES" "$work/final_timing.tcl" > "$work/final_timing.log" 2>&1 \
    || { tail -n 20 "$work/final_timing.log"; die "final timing failed"; }

figures "$work"
