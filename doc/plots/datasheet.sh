#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# datasheet.sh  datasheet runs, tables and plots
# ------------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/../.."
config=signoff/lewt.toml
out=build/datasheet
tables=$out/tables
plots=doc/plots
corners="tt ss_cold ff_hot"

usage() {
    echo "usage: doc/plots/datasheet.sh [--plot-only] [step ...]"
    echo "steps: frontend mismatch groups noise transfer wakeup trim layout model (default all)"
    exit 1
}

fail() {
    echo "datasheet: $*" >&2
    exit 1
}

# runs a signoff sim command and keeps it for the captions
run() {
    local name=$1
    shift
    if [[ $plot_only == 1 ]]; then
        return
    fi
    rm -f "$out/$name.command"
    echo "== $*"
    "$@" || fail "'$*' failed"
    echo "$*" >"$out/$name.command"
}

command_of() {
    [[ -s $out/$1.command ]] || fail "no run $out/$1, run the step without --plot-only first"
    cat "$out/$1.command"
}

table() {
    tclsh $plots/datasheet.tcl "$@" || fail "tables of step $1 failed"
}

plot() {
    local script=$1 png=$2 source=$3 command=$4
    shift 4
    gnuplot -e "tables='$tables'; output='$png'; source='$source'; command='$command'" "$@" \
        $plots/$script || fail "gnuplot $script failed"
    [[ -s $png ]] || fail "gnuplot wrote no $png"
    echo "wrote $png"
}

value() {
    awk -v name="$1" '$1 == name { print $2; found = 1 } END { exit !found }' "$2" \
        || fail "no $1 in $2"
}

# ==============================================================================
# Steps
# ==============================================================================

step_frontend() {
    run frontend_dc signoff sim $config frontend_dc --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
        --out $out/frontend_dc
    table frontend $out/frontend_dc $tables
    local command
    command=$(command_of frontend_dc)
    plot mu.gp $plots/mu.png "extracted bias core and mirror bank, schematic lewt_power" "$command"
    plot trimmed_error.gp $plots/trimmed_error.png \
        "extracted bias core and mirror bank, schematic lewt_power" "$command"
}

# the sample count of the configuration's mismatch rows
samples() {
    local counts
    counts=$(sed -n 's/^samples *= *\([0-9]*\).*/\1/p' signoff/lewt.limits.toml | sort -u)
    [[ $counts =~ ^[0-9]+$ ]] || fail "mismatch rows give sample counts '$counts', one expected"
    echo "$counts"
}

# Every run.sp under a folder, by ngspice directly, three at once with one
# thread each
run_decks() {
    find "$1" -name run.sp -printf '%h\n' | sort -V \
        | xargs -P 3 -I {} sh -c 'cd "{}" && ngspice -b run.sp >run.log 2>&1' \
        || fail "an ngspice run under $1 failed"
}

step_mismatch() {
    local count
    count=$(samples)
    run frontend_dc_mismatch signoff sim $config frontend_dc --corner tt --samples "$count" -j 3 \
        --out $out/frontend_dc_mismatch
    if [[ $plot_only == 0 ]]; then
        table mismatch-prepare $out/frontend_dc_mismatch $out/mismatch_sweeps "$count"
        run_decks $out/mismatch_sweeps
    fi
    table mismatch $out/frontend_dc_mismatch $out/mismatch_sweeps $tables "$count"
    local command sigma_m40 sigma_p85
    command=$(command_of frontend_dc_mismatch)
    sigma_m40=$(value sigma_m40_c $tables/mismatch_sigma.txt)
    sigma_p85=$(value sigma_p85_c $tables/mismatch_sigma.txt)
    plot mismatch.gp $plots/mismatch.png \
        "extracted bias core and mirror bank, schematic lewt_power, fixed seeds 1 to $count" \
        "$command" -e "samples=$count; sigma_m40=$sigma_m40; sigma_p85=$sigma_p85"
}

# Decks of the mismatch samples with one group's mismatch at a time, run by
# ngspice directly, three at once with one thread each
step_groups() {
    local count
    count=$(samples)
    command_of frontend_dc_mismatch >/dev/null
    if [[ $plot_only == 0 ]]; then
        table groups-prepare $out/frontend_dc_mismatch $out/groups "$count"
        run_decks $out/groups
    fi
    table groups $out/frontend_dc_mismatch $out/groups $tables "$count"
}

# .noise of the tt front end with the bit low and high, run by ngspice directly
step_noise() {
    command_of frontend_dc >/dev/null
    if [[ $plot_only == 0 ]]; then
        table noise-prepare $out/frontend_dc $out/noise
        for name in temp vbe; do
            (cd $out/noise/$name && ngspice -b run.sp >run.log 2>&1) \
                || fail "ngspice failed in $out/noise/$name"
        done
    fi
    table noise $out/frontend_dc $out/noise $tables
    local sigma
    sigma=$(value sigma_c $tables/noise.txt)
    plot noise.gp $plots/noise.png \
        "estimate from .noise of the extracted front end at tt, 27 C, 1.8 V" \
        "ngspice -b run.sp in $out/noise/temp and vbe, decks from $out/frontend_dc" \
        -e "sigma=$sigma"
}

step_transfer() {
    run transfer signoff sim $config transfer --corner tt,ss_cold,ff_hot -j 2 --out $out/transfer
    table transfer $out/transfer $tables
    local command
    command=$(command_of transfer)
    plot transfer.gp $plots/transfer.png "extracted bias core and mirror bank, other cells schematic" \
        "$command"
}

step_wakeup() {
    run wakeup_tt signoff sim $config wakeup --corner tt --out $out/wakeup_tt
    table wakeup $out/wakeup_tt $tables
    local command final settle
    command=$(command_of wakeup_tt)
    final=$(value final_mu $tables/wakeup_tt.txt)
    settle=$(value settle_us $tables/wakeup_tt.txt)
    plot wakeup.gp $plots/wakeup.png "extracted bias core and mirror bank, other cells schematic" \
        "$command" -e "final=$final; settle=$settle"
}

# Trim modes through the logic, at the three corners with their samples. The
# sim exits non-zero when a row misses its limit, which the table still
# records, so only the table step's own reading of every run folder decides.
step_trim() {
    local count status=0
    count=$(samples)
    if [[ $plot_only == 0 ]]; then
        rm -f "$out/frontend_dc_trim.command"
        echo "== signoff sim $config frontend_dc (trim modes)"
        signoff sim $config frontend_dc --corner tt,ss_cold,ff_hot --samples "$count" -j 3 \
            --out $out/frontend_dc_trim || status=$?
        echo "signoff sim $config frontend_dc --corner tt,ss_cold,ff_hot --samples $count -j 3 --out $out/frontend_dc_trim" \
            >"$out/frontend_dc_trim.command"
        [[ $status == 0 ]] || echo "datasheet: signoff sim exited with $status, a row missed or a run failed"
    fi
    command_of frontend_dc_trim >/dev/null
    table trim $out/frontend_dc_trim $tables "$count"
}

step_layout() {
    ${MAKE:-make} pictures || fail "make pictures failed"
}

step_model() {
    grep -q '^name *= *"model"' $config \
        || fail "$config has no bench named model yet, so there is no model plot"
    local pairs=() corner file
    for corner in $corners; do
        run model_$corner signoff sim $config model --corner $corner --out $out/model_$corner
        command_of model_$corner >/dev/null
        file=$out/model_$corner/spec/model/$corner/model_4096.txt
        [[ -s $file ]] || fail "the model bench wrote no $file"
        pairs+=("$corner" "$file")
    done
    table model $tables "${pairs[@]}"
    plot model.gp $plots/model_error.png "real-number model" \
        "signoff sim $config model --corner C --out $out/model_C, C = tt, ss_cold, ff_hot"
}

# ==============================================================================
# Steps asked for
# ==============================================================================

plot_only=0
steps=()
for argument in "$@"; do
    case $argument in
        --plot-only) plot_only=1 ;;
        frontend|mismatch|groups|noise|transfer|wakeup|trim|layout|model) steps+=("$argument") ;;
        *) usage ;;
    esac
done
if [[ ${#steps[@]} == 0 ]]; then
    steps=(frontend mismatch groups noise transfer wakeup trim layout model)
fi

for tool in signoff ngspice gnuplot tclsh; do
    command -v $tool >/dev/null || fail "$tool is not installed"
done
mkdir -p $out $tables

for step in "${steps[@]}"; do
    echo "== datasheet step $step"
    step_$step
done
