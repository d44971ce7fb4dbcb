#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  runs the crossing corners and writes doc/crossings.md
# ------------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/../.."

config=signoff/crossings/lewt_crossings.toml
out=build/crossings
jobs=${JOBS:-4}
benches="frontend_dc wakeup startup bias_ac integrator_ac powerdown"

# A channel run takes about 3 minutes, so the channel runs at the named
# crossings only and starts on the comparator threshold (one run a corner).
channel_corners="ss_m40_198 ff_p85_162 sf_m40 sf_27 sf_p85 fs_m40 fs_27 fs_p85 ss_rc_low ff_rc_high"

rm -rf "$out"
mkdir -p "$out"

# ---- job list, longest benches first ----
corners=$(tclsh signoff/crossings/table.tcl corners "$config") || exit 1
{
    for corner in $channel_corners; do
        grep -q "^$corner " <<<"$corners" || { echo "corner $corner is not in $config" >&2; exit 1; }
        echo "$(grep "^$corner " <<<"$corners") channel"
    done
    for bench in $benches; do
        while read -r corner temp; do
            echo "$corner $temp $bench"
        done <<<"$corners"
    done
} >"$out/jobs.txt" || exit 1

# ---- runs, one folder and one ngspice thread a job ----
start=$(date +%s)
xargs -P "$jobs" -L 1 bash -c '
    folder='"$out"'/$0/$2
    at=()
    [ "$2" = channel ] && at=(--at "temp=$1" --at start_mv=0)
    mkdir -p "$folder"
    begin=$(date +%s)
    signoff sim '"$config"' "$2" --corner "$0" --samples 0 -j 1 "${at[@]}" --out "$folder" \
        >"$folder.log" 2>&1
    echo $? >"$folder.rc"
    echo $(( $(date +%s) - begin )) >"$folder.seconds"
' <"$out/jobs.txt"
echo "$(( $(date +%s) - start )) $jobs" >"$out/elapsed.txt"

tclsh signoff/crossings/table.tcl table "$config" "$out" >"$out/crossings.md" || exit 1
cp "$out/crossings.md" doc/crossings.md
