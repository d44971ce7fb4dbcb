# ------------------------------------------------------------------------------
# test_channel.tcl  count error and active current of one conversion
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post channel.tcl]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder channel]

# ------------------------------------------------------------------------------
# Synthetic conversions
# ------------------------------------------------------------------------------

# Waveform rows {time clk run bit} of a 1 MHz clock rising at 0.5 us and
# falling at 1 us plus whole microseconds, 2 ns edges. Each cycle is
# {run fall rise}: run level, and bit level across the falling and across the
# rising edge, as fractions of vdd. The bit changes only while the clock is
# steady, so it is at a clean level at both edges.
proc wave_rows {cycles {vdd 1.8}} {
    set rows {}
    set k 0
    foreach cycle $cycles {
        lassign $cycle run fall rise
        set start [expr {$k * 1e-6}]
        set run  [expr {$run * $vdd}]
        set fall [expr {$fall * $vdd}]
        set rise [expr {$rise * $vdd}]
        lappend rows [list [expr {$start + 0.499e-6}] 0.0  $run $rise]
        lappend rows [list [expr {$start + 0.501e-6}] $vdd $run $rise]
        lappend rows [list [expr {$start + 0.999e-6}] $vdd $run $fall]
        lappend rows [list [expr {$start + 1.001e-6}] 0.0  $run $fall]
        incr k
    }
    return $rows
}

# First-order delta-sigma pattern with exactly ones of length bits.
proc pattern {ones {length 128}} {
    set bits {}
    for {set k 0} {$k < $length} {incr k} {
        lappend bits [expr {(($k + 1) * $ones) / 128 - ($k * $ones) / 128}]
    }
    return $bits
}

# Cycles of one conversion: idle cycles with the bit high around a run window
# of the given bits. At the rising edges the bit holds the previous falling
# value (latched), or the complement of the coming one (complement).
proc conversion {bits {rising latched}} {
    set cycles {}
    for {set k 0} {$k < 4} {incr k} { lappend cycles {0 1 1} }
    set previous 1
    foreach bit $bits {
        set rise [expr {$rising eq "latched" ? $previous : 1 - $bit}]
        lappend cycles [list 1 $bit $rise]
        set previous $bit
    }
    for {set k 0} {$k < 3} {incr k} { lappend cycles [list 0 1 $previous] }
    return $cycles
}

# channel_dc.txt as the deck's echo lines write it
set nominal_dc {
    i_temp   5.200000e-07
    i_vbe    -4.800000e-07
    i_supply -1.850000e-05
    result   6.000000e+01
    ready    1.800000e+00
    half     9.000000e-01
    run_start    6.950300e-05
    charge_start 6.970000e-05
}

# Folder with channel_dc.txt from dc (a dict) and channel_wave.txt from cycles.
# Either file can be left out ({}) or edited with a lambda on its text.
proc case {dc cycles {dc_edit {}} {wave_edit {}}} {
    set folder [makeDirectory case_[incr ::cases]]
    if {$dc ne {}} {
        set text ""
        dict for {name value} $dc { append text "$name $value\n" }
        if {$dc_edit ne {}} { set text [apply $dc_edit $text] }
        write [file join $folder channel_dc.txt] $text
    }
    if {$cycles ne {}} {
        set text ""
        foreach row [wave_rows $cycles] {
            append text [format " %.9e  %.9e  %.9e  %.9e  %.9e  %.9e\n" {*}$row 0.7 0.6]
        }
        if {$wave_edit ne {}} { set text [apply $wave_edit $text] }
        write [file join $folder channel_wave.txt] $text
    }
    return $folder
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc with {dc args} {
    dict merge $dc $args
}

proc figures {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set out $name $value }
    }
    return $out
}

proc measure {folder {temp 27}} {
    figures [capture channel::measure $folder $temp]
}

proc run_program {folder temp} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$folder ne {}} { set ::env(SIGNOFF_DIR) $folder }
    if {$temp ne {}} { set ::env(SIGNOFF_TEMP) $temp }
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $code $output
}

set bits60 [pattern 60]
set bits78 [pattern 78]
set latched    [conversion $bits60]
set complement [conversion $bits60 complement]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test channel-1.0 {the complement case has other bits at the rising edges} -body {
    set rising 0
    foreach cycle $complement {
        lassign $cycle run fall rise
        if {$run} { incr rising $rise }
    }
    list [llength $bits60] [tcl::mathop::+ {*}$bits60] $rising
} -result {128 60 68}

test channel-1.1 {bits are taken at falling edges inside the run window} -body {
    list [channel::sample_bits [wave_rows $latched] 0.9] [channel::sample_bits [wave_rows $complement] 0.9]
} -result {{128 60} {128 60}}

test channel-1.2 {60 ones at a ratio of 0.52} -body {
    set f [measure [case $nominal_dc $latched]]
    list [dict get $f count_error] [dict get $f active_current_ua]
} -result {-6.5600 18.5000}

test channel-1.3 {falling-edge bits that differ from the rising-edge ones} -body {
    set f [measure [case $nominal_dc $complement]]
    list [dict get $f count_error] [dict get $f active_current_ua]
} -result {-6.5600 18.5000}

test channel-1.4 {78 ones at 85 C with the currents of 85 C} -body {
    set dc [with $nominal_dc i_temp 6.000000e-07 i_vbe -3.800000e-07 i_supply -2.210000e-05 result 7.800000e+01]
    set f [measure [case $dc [conversion $bits78]] 85]
    list [dict get $f count_error] [dict get $f active_current_ua]
} -result {-0.3673 22.1000}

test channel-1.5 {bits near the rails count as their rail} -body {
    set cycles [lreplace $latched 10 11 {1 0.05 1} {1 0.95 0.05}]
    channel::sample_bits [wave_rows $cycles] 0.9
} -result [list 128 [expr {60 - [lindex $bits60 6] + 1 - [lindex $bits60 7]}]]

test channel-1.6 {a bit between the rails outside the run window is ignored} -body {
    dict get [measure [case $nominal_dc [lreplace $latched 1 1 {0 0.5 0.5}]]] count_error
} -result -6.5600

test channel-1.7 {I_TEMP 19 percent low is still accepted} -body {
    dict exists [measure [case [with $nominal_dc i_temp 4.180000e-07] $latched]] count_error
} -result 1

test channel-1.8 {vector-name line is skipped} -body {
    set folder [case $nominal_dc $latched {} {{text} {return " time v(clk) v(run) v(bit)\n$text"}}]
    dict get [measure $folder] count_error
} -result -6.5600

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test channel-2.1 {bit between the rails at a sample} -body {
    channel::measure [case $nominal_dc [lreplace $latched 50 50 {1 0.5 0}]] 27
} -returnCodes error -match glob -result {bit at 0.9 V at * s is not at a rail}

test channel-2.2 {bit at 30 percent of the supply at a sample} -body {
    channel::measure [case $nominal_dc [lreplace $latched 90 90 {1 0.3 1}]] 27
} -returnCodes error -match glob -result {bit at 0.54 V at * s is not at a rail}

test channel-2.3 {127 samples in the run window} -body {
    channel::measure [case $nominal_dc [conversion [lrange $bits60 1 end]]] 27
} -returnCodes error -result {127 bits sampled in the run window, 128 expected}

test channel-2.4 {129 samples in the run window} -body {
    channel::measure [case $nominal_dc [conversion [concat 0 $bits60]]] 27
} -returnCodes error -result {129 bits sampled in the run window, 128 expected}

test channel-2.5 {logic result one above the counted ones} -body {
    channel::measure [case [with $nominal_dc result 6.100000e+01] $latched] 27
} -returnCodes error -result {logic result 61 differs from the 60 ones on bit}

test channel-2.6 {logic result of the zeros} -body {
    channel::measure [case [with $nominal_dc result 6.800000e+01] $latched] 27
} -returnCodes error -result {logic result 68 differs from the 60 ones on bit}

test channel-2.7 {I_TEMP 21 percent high} -body {
    channel::measure [case [with $nominal_dc i_temp 6.240000e-07] $latched] 27
} -returnCodes error -match glob -result {I_TEMP = * is not within 20 % of *}

test channel-2.8 {I_VBE 21 percent low} -body {
    channel::measure [case [with $nominal_dc i_vbe -3.800000e-07] $latched] 27
} -returnCodes error -match glob -result {I_VBE = * is not within 20 % of *}

test channel-2.9 {currents of 27 C at 85 C} -body {
    channel::measure [case $nominal_dc $latched] 85
} -returnCodes error -match glob -result {I_VBE = * is not within 20 % of *}

test channel-2.10 {currents of 85 C at -40 C} -body {
    set dc [with $nominal_dc i_temp 6.000000e-07 i_vbe -3.800000e-07 result 7.800000e+01]
    channel::measure [case $dc [conversion $bits78]] -40
} -returnCodes error -match glob -result {I_TEMP = * is not within 20 % of *}

test channel-2.11 {dead bank} -body {
    channel::measure [case [with $nominal_dc i_temp 1.000000e-12 i_vbe -2.000000e-12] $latched] 27
} -returnCodes error -match glob -result {I_TEMP = * is not within 20 % of *}

test channel-2.25 {inverted copy bit, so each window reads the other current} -body {
    channel::measure [case [with $nominal_dc i_temp -4.800000e-07 i_vbe 5.200000e-07] $latched] 27
} -returnCodes error -result {copy currents of the wrong sign (I_TEMP -4.8e-07 A, I_VBE 5.2e-07 A)}

test channel-2.26 {I_VBE entering the copy's virtual ground} -body {
    channel::measure [case [with $nominal_dc i_vbe 4.800000e-07] $latched] 27
} -returnCodes error -match glob -result {copy currents of the wrong sign*}

test channel-2.27 {I_TEMP leaving the copy's virtual ground} -body {
    channel::measure [case [with $nominal_dc i_temp -5.200000e-07] $latched] 27
} -returnCodes error -match glob -result {copy currents of the wrong sign*}

test channel-2.12 {ready never rose} -body {
    channel::measure [case [with $nominal_dc ready 2.000000e-03] $latched] 27
} -returnCodes error -result {ready never rose}

test channel-2.13 {missing dc file} -body {
    channel::measure [case {} $latched] 27
} -returnCodes error -match glob -result {missing data file*channel_dc.txt}

test channel-2.14 {missing waveform} -body {
    channel::measure [case $nominal_dc {}] 27
} -returnCodes error -match glob -result {missing data file*channel_wave.txt}

test channel-2.15 {garbled dc value} -body {
    channel::measure [case $nominal_dc $latched {{text} {string map {e-07 e-O7} $text}}] 27
} -returnCodes error -match glob -result {garbled line*}

test channel-2.16 {measure that never ran leaves its variable unexpanded} -body {
    channel::measure [case [with $nominal_dc i_supply {$&i_supply}] $latched] 27
} -returnCodes error -match glob -result {garbled line*}

test channel-2.17 {dc file without half} -body {
    channel::measure [case [dict remove $nominal_dc half] $latched] 27
} -returnCodes error -match glob -result {no 'half' in*}

test channel-2.18 {garbled waveform field} -body {
    channel::measure [case $nominal_dc $latched {} {{text} {regsub {e-06} $text {e-O6}}}] 27
} -returnCodes error -match glob -result {garbled field*}

test channel-2.19 {waveform row with a missing column} -body {
    channel::measure [case $nominal_dc $latched {} {{text} {regsub {  \S+\n} $text "\n"}}] 27
} -returnCodes error -match glob -result {row of 5 fields, 6 expected*}

test channel-2.20 {empty waveform} -body {
    channel::measure [case $nominal_dc $latched {} {{text} {return ""}}] 27
} -returnCodes error -match glob -result {no data rows*}

test channel-2.21 {start charge just inside the first cycle} -body {
    dict get [measure [case [with $nominal_dc charge_start 7.030000e-05] $latched]] count_error
} -result {-6.5600}

test channel-2.22 {start charge while the integrator is still in reset} -body {
    channel::measure [case [with $nominal_dc charge_start 6.930000e-05] $latched] 27
} -returnCodes error -match glob -result {start charge at 6.93e-05 s is outside*}

test channel-2.23 {start charge running into the first decision} -body {
    channel::measure [case [with $nominal_dc charge_start 7.040000e-05] $latched] 27
} -returnCodes error -match glob -result {start charge at 7.04e-05 s is outside*}

test channel-2.24 {dc file without the start charge time} -body {
    channel::measure [case [dict remove $nominal_dc charge_start] $latched] 27
} -returnCodes error -match glob -result {no 'charge_start' in*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# A run as the deck writes it, with out and vg beside the bits: 128 bits
# 1010..., so 64 ones, and v_int flat (tests/helpers.tcl, long_wave). The
# start charge lands 0.2 us into the first cycle.
proc program_case {dc} {
    set folder [makeDirectory case_[incr ::cases]]
    set bits {}
    for {set k 0} {$k < 128} {incr k} { lappend bits [expr {$k % 2 == 0}] }
    lappend bits {}
    set steps [lrepeat 129 0]
    set run_start [long_wave [file join $folder channel_wave.txt] $bits $steps]
    set dc [dict merge $dc [dict create result 6.400000e+01 run_start $run_start \
        charge_start [expr {$run_start + 0.2e-6}]]]
    set text ""
    dict for {name value} $dc { append text "$name $value\n" }
    write [file join $folder channel_dc.txt] $text
    return $folder
}

# 64 - 128 x 0.52 = -2.56 counts. The departure takes edges 1 to 127: 63 ones
# in 126 periods, -2.52 counts, -0.02 in the ratio, -12.892 C at 644.6 C per
# unit of ratio (test_departure.tcl, departure-known).
test channel-3.1 {prints the count error, the current and the departure} -body {
    lassign [run_program [program_case $nominal_dc] 27] code output
    set f [figures $output]
    list $code [dict get $f count_error] [dict get $f active_current_ua] \
        [dict get $f balance_counts] [dict get $f departure_c]
} -result {0 -2.5600 18.5000 -2.5200 -12.8920}

test channel-3.2 {takes the temperature from SIGNOFF_TEMP} -body {
    set folder [program_case [with $nominal_dc i_temp 6.000000e-07 i_vbe -3.800000e-07]]
    list [lindex [run_program $folder 85] 0] [lindex [run_program $folder 27] 0]
} -result {0 1}

test channel-3.6 {a wave without out and vg fails} -body {
    set folder [program_case $nominal_dc]
    set path [file join $folder channel_wave.txt]
    set text [read_text $path]
    write $path [regsub -all -line {^(\S+ \S+ \S+ \S+) \S+ \S+$} $text {\1}]
    lassign [run_program $folder 27] code output
    list $code [string match "*row of 4 fields, 6 expected*" $output]
} -result {1 1}

test channel-3.3 {exits non-zero without SIGNOFF_TEMP} -body {
    lindex [run_program [case $nominal_dc $latched] {}] 0
} -result 1

test channel-3.4 {exits non-zero without SIGNOFF_DIR} -body {
    lindex [run_program {} 27] 0
} -result 1

test channel-3.5 {exits non-zero on a missing waveform} -body {
    lindex [run_program [case $nominal_dc {}] 27] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
