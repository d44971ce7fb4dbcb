# ------------------------------------------------------------------------------
# test_long_conversion.tcl  edges, balance and table of long conversions
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post long_conversion.tcl]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder long_conversion]
set cases [file join $root tests cases long]

# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------

# Edge data as measure reads it
proc edge_data {v_int bits} {
    set edges {}
    for {set k 0} {$k < [llength $v_int]} {incr k} { lappend edges [expr {2.5e-6 + $k * 1e-6}] }
    dict create edges $edges v_int $v_int bits $bits
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

test edges-known {bits and v_int read at each rising edge of run} -body {
    set path [file join $scratch wave.txt]
    set run_start [long_wave $path {1 0 1 1 {}} {0 0.01 -0.02 0.03 0.04 0}]
    set data [long::edges $path 0.9 $run_start]
    list [dict get $data bits] [lmap v [dict get $data v_int] {format %.3f $v}] \
        [format %.4g [lindex [dict get $data edges] 0]]
} -result {{1 0 1 1} {0.100 0.100 0.110 0.090 0.120 0.160} 2.5e-06}

test edges-bit-off-rail {a bit between the rails fails} -body {
    set path [file join $scratch wave_mid.txt]
    set run_start [long_wave $path {1 0.5 1 {}} {0 0 0 0}]
    long::edges $path 0.9 $run_start
} -returnCodes error -match glob -result {bit at * is not at a rail}

test edges-missing {a missing table fails} -body {
    long::edges [file join $scratch none.txt] 0.9 2.5e-6
} -returnCodes error -match glob -result {missing data file *}

test edges-garbled {a garbled table fails} -body {
    long::edges [file join $cases wave_garbled.txt] 0.9 2.5e-6
} -returnCodes error -match glob -result {garbled field 'nan' *}

test edges-short-row {a short row fails} -body {
    long::edges [file join $cases wave_short_row.txt] 0.9 2.5e-6
} -returnCodes error -match glob -result {row of 5 fields, 6 expected*}

# ------------------------------------------------------------------------------
# Edge file
# ------------------------------------------------------------------------------

test edges-file-round-trip {written edges read back the same} -body {
    set path [file join $scratch edges.txt]
    set data [edge_data {0.1 0.2 0.3 0.4} {1 0 1}]
    long::write_edges $path $data
    set back [long::read_edges $path]
    list [dict get $back bits] [lmap v [dict get $back v_int] {format %.3f $v}]
} -result {{1 0 1} {0.100 0.200 0.300 0.400}}

test edges-file-garbled {a garbled edge file fails} -body {
    long::read_edges [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {garbled line *}

test edges-file-missing {a missing edge file fails} -body {
    long::read_edges [file join $scratch none_edges.txt]
} -returnCodes error -match glob -result {missing data file *}

# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

# 3.1 pF times 10 mV over 1 uA for 1 us is 0.031 count
test balance-known {ones less periods times mu less the residue} -body {
    set data [edge_data {0.0 0.0 0.0 0.0 0.0 0.01} {1 0 1 1 0}]
    set result [long::balance $data 1 5 0.5 1e-6]
    list [dict get $result ones] [dict get $result periods] \
        [format %.4f [dict get $result residue]] [format %.4f [dict get $result balance]]
} -result {2 4 0.0310 -0.0310}

test balance-sign {a fall of v_int counts with the other sign} -body {
    set data [edge_data {0.0 0.0 0.0 0.0 0.0 -0.01} {1 0 1 1 0}]
    format %.4f [dict get [long::balance $data 1 5 0.25 1e-6] balance]
} -result {1.0310}

test balance-outside {a window past the run fails} -body {
    long::balance [edge_data {0 0 0} {1 0}] 1 3 0.5 1e-6
} -returnCodes error -match glob -result {window 1 to 3 is outside the run}

test balance-ratio {a ratio outside 0 to 1 fails} -body {
    long::balance [edge_data {0 0 0 0} {1 0 1}] 1 2 1.5 1e-6
} -returnCodes error -match glob -result {balance needs *}

# ------------------------------------------------------------------------------
# Window end
# ------------------------------------------------------------------------------

# A window from edge 1 follows bit 0 (1), so it may end at edge 3 or 5.
test window-nearest {the end with v_int nearest its start is taken} -body {
    set data [edge_data {0.0 0.10 0.0 0.12 0.0 0.09 0.0} {1 0 1 0 1 0}]
    long::window_end $data 1 5
} -result 5

test window-nearest-reversed {the same with the distances swapped} -body {
    set data [edge_data {0.0 0.10 0.0 0.09 0.0 0.12 0.0} {1 0 1 0 1 0}]
    long::window_end $data 1 5
} -result 3

test window-same-bit {an end on the other bit is never taken} -body {
    set data [edge_data {0.0 0.10 0.10 0.0 0.0} {1 0 0 1}]
    long::window_end $data 1 3
} -result 4

test window-none {no end on the starting bit fails} -body {
    set data [edge_data {0.0 0.10 0.10 0.10} {1 0 0}]
    long::window_end $data 1 2
} -returnCodes error -match glob -result {no edge ends a window*}

# ------------------------------------------------------------------------------
# DC ratio
# ------------------------------------------------------------------------------

test ratio-known {mu and I_REF from the copy's currents} -body {
    set path [file join $scratch ratio.txt]
    write_text $path "i_temp 6e-07\ni_vbe -4e-07\n"
    lmap value [long::ratio $path] {format %.4g $value}
} -result {0.6 1e-06}

test ratio-wrong-sign {currents of the wrong sign fail} -body {
    set path [file join $scratch ratio_sign.txt]
    write_text $path "i_temp -6e-07\ni_vbe 4e-07\n"
    long::ratio $path
} -returnCodes error -match glob -result {copy currents of the wrong sign*}

test ratio-missing {a missing ratio file fails} -body {
    long::ratio [file join $scratch none_ratio.txt]
} -returnCodes error -match glob -result {missing data file *}

# ------------------------------------------------------------------------------
# One run folder
# ------------------------------------------------------------------------------

# Figure lines of what measure prints. capture also takes the edge file's
# lines, which go through puts.
proc figure_lines {text} {
    join [lsearch -all -inline -regexp [split $text "\n"] {^\w+ = }] "\n"
}

# A finished run of four periods: cycles is lowered to the run's length
proc measured {name dc} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set run_start [long_wave [file join $folder long_wave.txt] {1 0 1 1 {}} {0 0 0 0 0 0}]
    set values [dict merge [dict create result 3 ready 1.8 half 0.9 run_start $run_start cycles 4] $dc]
    set text ""
    dict for {key value} $values { append text "$key $value\n" }
    write_text [file join $folder long_dc.txt] $text
    return $folder
}

test measure-finished {count of a finished run equals its ones} -body {
    set long::cycles 4
    set folder [measured finished {}]
    set text [capture long::measure $folder]
    list [figure_lines $text] [file exists [file join $folder long_edges.txt]]
} -cleanup { set long::cycles 4096 } -result [list "samples = 4\nones = 3\ncount = 3" 1]

test measure-stopped {a run cut before the end gives no count} -body {
    set long::cycles 4
    figure_lines [capture long::measure [measured stopped {cycles 2}]]
} -cleanup { set long::cycles 4096 } -result "samples = 4\nones = 3"

test measure-result {a logic result other than the ones fails} -body {
    set long::cycles 4
    long::measure [measured result {result 2}]
} -cleanup { set long::cycles 4096 } -returnCodes error -result {logic result 2 differs from the 3 ones on bit}

test measure-ready {a finished run without ready fails} -body {
    set long::cycles 4
    long::measure [measured ready {ready 0.01}]
} -cleanup { set long::cycles 4096 } -returnCodes error -result {ready never rose}

test measure-missing {a missing dc file fails} -body {
    set folder [measured missing {}]
    file delete [file join $folder long_dc.txt]
    long::measure $folder
} -returnCodes error -match glob -result {missing data file*long_dc.txt}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc run_folders {out} {
    set ratio [file join $out tt_27 ratio spec long_ratio tt_temp_27.0]
    write_text [file join $ratio long_ratio.txt] "i_temp 5e-07\ni_vbe -5e-07\n"
    set done [file join $out tt_27 gear5_6 spec long_conversion tt_run]
    file mkdir $done
    long::write_edges [file join $done long_edges.txt] \
        [edge_data {0.0 0.0 0.0 0.0 0.0 0.0 0.0} {1 1 0 1 0 1}]
    set stopped [file join $out tt_27 trap20_6 spec long_conversion tt_run]
    write_text [file join $stopped long_bits.txt] "1 1 1 1001\n2 0 1 2001\n3 1 2 3001\n"
}

test table-rows {a finished and a stopped run} -body {
    set out [file join $scratch table]
    run_folders $out
    set text [long::table $out "make long-conversions"]
    lmap row [split $text "\n"] { if {[string match "| tt *" $row]} { set row } else continue }
} -result [list \
    "| tt | 27 | 0.50000 | 2048.0 | Gear 5 ns, 6 | 6 |  |  | +409.60 |" \
    "| tt | 27 | 0.50000 | 2048.0 | trap. 20 ns, 6 | 3 | | | stopped, 2 ones |"]

# bits 1 to 5 hold 3 ones against 2.5, and the run holds 4 ones in all
test table-count {a run of the full length shows its count and excess} -body {
    set long::cycles 6
    set out [file join $scratch table_count]
    run_folders $out
    set text [long::table $out "make long-conversions"]
    lsearch -inline [split $text "\n"] "| tt * Gear*"
} -cleanup { set long::cycles 4096 } -result "| tt | 27 | 0.50000 | 3.0 | Gear 5 ns, 6 | 6 | 4 | +1.0 | +0.60 |"

test table-garbled-log {a garbled bit log fails} -body {
    set out [file join $scratch table_garbled]
    run_folders $out
    write_text [file join $out tt_27 trap20_6 spec long_conversion tt_run long_bits.txt] "1 1 x 1001\n"
    long::table $out "make long-conversions"
} -returnCodes error -match glob -result {garbled line *}

test table-no-ratio {a folder without its DC ratio fails} -body {
    set out [file join $scratch table_no_ratio]
    run_folders $out
    file delete -force [file join $out tt_27 ratio]
    long::table $out "make long-conversions"
} -returnCodes error -match glob -result {no DC ratio run *}

# the scratch files go before tcltest lists what was left behind
foreach f [glob -nocomplain -directory $scratch *] { file delete -force $f }
cleanupTests
file delete -force $scratch
