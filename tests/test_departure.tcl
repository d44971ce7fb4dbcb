# ------------------------------------------------------------------------------
# test_departure.tcl  residue-corrected departure of one conversion
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post departure.tcl]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder departure]

# ------------------------------------------------------------------------------
# Synthetic conversions
# ------------------------------------------------------------------------------

# 128 bits 1010..., so 64 ones, with v_int stepping by step at edge at
proc run_case {name {step 0} {at 64} {dc {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set bits {}
    for {set k 0} {$k < 128} {incr k} { lappend bits [expr {$k % 2 == 0}] }
    lappend bits {}
    set steps {}
    for {set k 0} {$k <= 128} {incr k} { lappend steps [expr {$k == $at ? $step : 0}] }
    set run_start [long_wave [file join $folder channel_wave.txt] $bits $steps]
    set values [dict create i_temp 5.2e-07 i_vbe -4.8e-07 result 64 ready 1.8 half 0.9 run_start $run_start]
    set text ""
    dict for {key value} [dict merge $values $dc] { append text "$key $value\n" }
    write_text [file join $folder channel_dc.txt] $text
    return $folder
}

proc figures {folder} {
    set out {}
    foreach line [split [capture departure::report $folder] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set out $name $value }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Edges 1 to 127: 63 ones in 126 periods at a ratio of 0.52
test departure-known {balance and departure with no residue} -body {
    set f [figures [run_case flat]]
    list [dict get $f balance_counts] [dict get $f departure_ppm] [dict get $f departure_c]
} -result {-2.5200 -20000.0 -12.8920}

# 10 mV more on C_int at the end is 3.1 pF x 10 mV / (1 uA x 1 us) = 0.031
test departure-residue {charge left on C_int comes off the balance} -body {
    set f [figures [run_case rising 0.01]]
    list [dict get $f balance_counts] [dict get $f departure_c]
} -result {-2.5510 -13.0506}

test departure-residue-falling {the same charge taken away adds to it} -body {
    set f [figures [run_case falling -0.01]]
    list [dict get $f balance_counts] [dict get $f departure_c]
} -result {-2.4890 -12.7334}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test departure-ready {ready never rose} -body {
    departure::measure [run_case ready 0 64 {ready 0.002}]
} -returnCodes error -result {ready never rose}

test departure-result {logic result differs from the bits} -body {
    departure::measure [run_case result 0 64 {result 65}]
} -returnCodes error -result {logic result 65 differs from the 64 ones on bit}

test departure-sign {copy currents of the wrong sign} -body {
    departure::measure [run_case sign 0 64 {i_temp -5.2e-07 i_vbe 4.8e-07}]
} -returnCodes error -match glob -result {copy currents of the wrong sign*}

test departure-missing-dc {missing dc file} -body {
    set folder [run_case no_dc]
    file delete [file join $folder channel_dc.txt]
    departure::measure $folder
} -returnCodes error -match glob -result {missing data file*channel_dc.txt}

test departure-missing-wave {missing waveform} -body {
    set folder [run_case no_wave]
    file delete [file join $folder channel_wave.txt]
    departure::measure $folder
} -returnCodes error -match glob -result {missing data file*channel_wave.txt}

test departure-garbled {garbled dc value} -body {
    departure::measure [run_case garbled 0 64 {i_vbe {$&i_vbe}}]
} -returnCodes error -match glob -result {garbled line*}

test departure-short {a run cut short} -body {
    set folder [run_case short]
    set path [file join $folder channel_wave.txt]
    set lines [split [string trim [read_text $path]] "\n"]
    write_text $path [join [lrange $lines 0 end-200] "\n"]\n
    departure::measure $folder
} -returnCodes error -match glob -result {* bits sampled in run, 128 expected}

# the scratch files go before tcltest lists what was left behind
foreach f [glob -nocomplain -directory $scratch *] { file delete -force $f }
cleanupTests
file delete -force $scratch
