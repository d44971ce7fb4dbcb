#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  runs the crossing corners and writes doc/crossings.md
# ------------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/../.."

config=signoff/crossings/lewt_crossings.toml
out=build/crossings
jobs=${JOBS:-4}
corners="ss_m40_198:-40 ff_p85_162:85 sf_m40:-40 sf_27:27 sf_p85:85 fs_m40:-40 fs_27:27 fs_p85:85
         ss_rc_low:-40 ff_rc_high:85"
benches="frontend_dc bias_ac integrator_ac startup wakeup powerdown channel"

rm -rf "$out"
mkdir -p "$out"

# One run folder and one ngspice thread a job. The channel runs at the corner's
# own temperature only, because its rows otherwise sweep -40 to 85 C.
for entry in $corners; do
    for bench in $benches; do
        echo "${entry%:*} ${entry#*:} $bench"
    done
done | xargs -P "$jobs" -L 1 bash -c '
    folder='"$out"'/$0/$2
    at=()
    [ "$2" = channel ] && at=(--at "temp=$1")
    mkdir -p "$folder"
    signoff sim '"$config"' "$2" --corner "$0" --samples 0 -j 1 "${at[@]}" --out "$folder" \
        >"$folder.log" 2>&1
    echo $? >"$folder.rc"
'

names=$(for entry in $corners; do echo -n "${entry%:*} "; done)
tclsh signoff/crossings/table.tcl "$config" "$out" "$names" "$benches" >doc/crossings.md
