#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  long channel conversions, table into doc/long_conversions.md
# ------------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/../.."

config=signoff/long/lewt_long.toml
out=build/long
jobs=${JOBS:-4}
cycles=${CYCLES:-4096}
corners=${CORNERS:-"tt ss_cold ff_hot"}
temps=${TEMPS:-"-40 27 85"}
steps=${STEPS-"gear5 trap20"}

# DC ratios first, then the conversions, fine step first because it is the
# slower. One run folder and one ngspice thread a job. A folder that already
# holds a finished run of the same length is kept.
{
    for corner in $corners; do
        for temp in $temps; do
            echo "$corner $temp ratio"
        done
    done
    for step in $steps; do
        for corner in $corners; do
            for temp in $temps; do
                echo "$corner $temp $step"
            done
        done
    done
} | xargs -P "$jobs" -L 1 bash -c '
    corner=$0 temp=$1 step=$2
    case $step in
        ratio)  bench=long_ratio;      name=ratio;            at=() ;;
        gear5)  bench=long_conversion; name=gear5_'"$cycles"';  at=(--at long_gear=1 --at long_step=5e-9) ;;
        trap20) bench=long_conversion; name=trap20_'"$cycles"'; at=(--at long_step=2e-8) ;;
        *)      echo "unknown step $step"; exit 1 ;;
    esac
    [ $bench = long_conversion ] && at+=(--at long_cycles='"$cycles"')
    folder='"$out"'/${corner}_$temp/$name
    if [ -s "$folder.rc" ] && [ "$(cat "$folder.rc")" = 0 ]; then exit 0; fi
    rm -rf "$folder"
    mkdir -p "$folder"
    signoff sim '"$config"' $bench --corner "$corner" --at "temp=$temp" "${at[@]}" \
        --samples 0 -j 1 --out "$folder" >"$folder.log" 2>&1
    echo $? >"$folder.rc"
'

tclsh benches/post/long_conversion.tcl table "$out" \
    "JOBS=$jobs CYCLES=$cycles make long-conversions" >doc/long_conversions.md
