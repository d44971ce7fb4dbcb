# ------------------------------------------------------------------------------
# test_transfer.tcl  known answers of the transfer measurement
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post transfer.tcl]
set cases  [file join $root tests cases transfer]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder transfer]

proc figures {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set out $name $value }
    }
    return $out
}

proc measure {folder} {
    figures [capture transfer::measure $folder]
}


# dc file with some values replaced
proc set_value {case temp args} {
    set edit {}
    foreach {name value} $args {
        append edit "regsub -line {^$name .*\$} \$text {$name $value} text\n"
    }
    variant $case transfer_${temp}_dc.txt [list {text} "$edit; return \$text"]
}

proc run_program {folder} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$folder ne {}} { set ::env(SIGNOFF_DIR) $folder }
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $code $output
}

proc fc {charge} {
    format %.3f [expr {1e15 * $charge}]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test transfer-1.1 {charges of each kind at 27 C, transitions in their own order} -body {
    set values [transfer::read_values [file join $cases known transfer_27_dc.txt]]
    set rows [lewt::read_table [file join $cases known transfer_27_wave.txt] 5]
    set result [transfer::charges [transfer::periods $rows $values]]
    lmap name {q0 q1 q01 q10 spread} { fc [dict get $result $name] }
} -result {-500.000 500.000 2.000 -1.000 0.000}

test transfer-1.2 {balance current is taken off at -40 C} -body {
    set result [transfer::at_temp [file join $cases known] -40]
    lmap name {q0 q1 q01 q10} { fc [dict get $result $name] }
} -result {-400.000 600.000 2.000 -1.000}

test transfer-1.3 {a net 1 fC a transition pair at ratios 0.4, 0.5 and 0.6} -body {
    set f [measure [file join $cases known]]
    lmap name {delta_mu_m40 delta_mu_27 delta_mu_p85 departure_c} { dict get $f $name }
} -result {-0.000400 -0.000500 -0.000400 0.0624}

test transfer-1.4 {converted ratio below one half, each way} -body {
    list [format %.7f [transfer::converted -0.4e-12 0.6e-12 2e-15 -1e-15]] \
        [format %.7f [transfer::converted -0.4e-12 0.6e-12 -2e-15 1e-15]] \
        [format %.7f [transfer::converted -0.4e-12 0.6e-12 -4e-15 -2e-15]]
} -result {0.3996004 0.4004004 0.4024145}

test transfer-1.5 {converted ratio above one half counts the transitions of the zeros} -body {
    list [format %.7f [transfer::converted -0.6e-12 0.4e-12 2e-15 -1e-15]] \
        [format %.7f [transfer::converted -0.6e-12 0.4e-12 -2e-15 1e-15]]
} -result {0.5995996 0.6003996}

test transfer-1.6 {no transition charge converts the steady ratio} -body {
    format %.7f [transfer::converted -0.5e-12 0.3e-12 0.0 0.0]
} -result 0.6250000

test transfer-1.7 {the larger move at -40 C is the departure} -body {
    set f [measure [file join $cases cold_worst]]
    lmap name {delta_mu_m40 delta_mu_27 delta_mu_p85 departure_c} { dict get $f $name }
} -result {0.001606 0.000998 0.000400 0.3803}

test transfer-1.8 {the larger move at 85 C is the departure} -body {
    set f [measure [file join $cases hot_worst]]
    lmap name {delta_mu_m40 delta_mu_27 delta_mu_p85 departure_c} { dict get $f $name }
} -result {0.000400 0.000998 0.001594 0.3735}

test transfer-1.9 {C_int and both currents 10 percent up scale the charges alone} -body {
    set folder [set_value known 27 c_int 3.41e-12 i_temp 5.5e-07 i_vbe 5.5e-07]
    set result [transfer::at_temp $folder 27]
    list [fc [dict get $result q0]] [fc [dict get $result q01]] [format %.7f [dict get $result mu_conv]]
} -result {-550.000 2.200 0.4995005}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test transfer-2.1 {missing waveform} -body {
    transfer::measure [variant known transfer_85_wave.txt delete]
} -returnCodes error -match glob -result {missing data file*transfer_85_wave.txt}

test transfer-2.2 {missing dc file} -body {
    transfer::measure [variant known transfer_-40_dc.txt delete]
} -returnCodes error -match glob -result {missing data file*transfer_-40_dc.txt}

test transfer-2.3 {garbled dc value} -body {
    transfer::measure [variant known transfer_27_dc.txt {{text} {string map {e-07 e-O7} $text}}]
} -returnCodes error -match glob -result {garbled line 'i_temp 5e-O7'*}

test transfer-2.4 {a measure that never ran leaves its value empty} -body {
    transfer::measure [set_value known 27 c_int {}]
} -returnCodes error -match glob -result {garbled line 'c_int '*}

test transfer-2.5 {dc file without C_int} -body {
    transfer::measure [variant known transfer_85_dc.txt {{text} {regsub -line {^c_int .*\n} $text {}}}]
} -returnCodes error -match glob -result {no 'c_int' in*}

test transfer-2.6 {garbled waveform field} -body {
    transfer::measure [variant known transfer_27_wave.txt {{text} {regsub {e-06} $text {e-O6}}}]
} -returnCodes error -match glob -result {garbled field*}

test transfer-2.7 {waveform row with a missing column} -body {
    transfer::measure [variant known transfer_27_wave.txt {{text} {regsub {\n(\S+ \S+ \S+ \S+) \S+\n} $text "\n\\1\n"}}]
} -returnCodes error -match glob -result {row of 4 fields, 5 expected*}

test transfer-2.8 {bit between the rails in a period} -body {
    transfer::measure [variant known transfer_27_wave.txt {{text} {string map {1.8000000000e+00 9.0000000000e-01} $text}}]
} -returnCodes error -match glob -result {bit at 0.9 V at * s is not at a rail}

test transfer-2.9 {periods of only one pattern miss two kinds} -body {
    transfer::measure [set_value known -40 cycles 8]
} -returnCodes error -result {0 periods of kind 00, 2 needed}

test transfer-2.10 {more periods than the waveform holds} -body {
    transfer::measure [set_value known 27 cycles 80]
} -returnCodes error -match glob -result {sample at * s is outside the waveform}

test transfer-2.11 {file of another temperature} -body {
    transfer::measure [set_value known 85 temp 27]
} -returnCodes error -result {file of 27.0 C read for 85 C}

test transfer-2.12 {C_int off its drawn value} -body {
    transfer::measure [set_value known 27 c_int 3.1e-11]
} -returnCodes error -match glob -result {C_int = 3.1e-11 F at 27 C is off*}

test transfer-2.13 {dead copy} -body {
    transfer::measure [set_value known 27 i_temp 1e-10]
} -returnCodes error -match glob -result {I_TEMP = * A at 27 C is off its operating value}

test transfer-2.14 {balance current of the wrong sign} -body {
    transfer::measure [set_value known -40 i_balance 1e-07]
} -returnCodes error -match glob -result {Q0 = * C at -40 C is not within 5 % of 4e-13 C}

test transfer-2.15 {steady charge away from the copy's current} -body {
    transfer::measure [set_value known 85 i_vbe 4.4e-07]
} -returnCodes error -match glob -result {Q1 = * C at 85 C is not within 5 % of 4.4e-13 C}

test transfer-2.16 {bits inverted, so the steady charges change sign} -body {
    set folder [variant known transfer_27_wave.txt {{text} {
        set out ""
        foreach line [split $text "\n"] {
            if {[llength $line] == 5 && [string is double [lindex $line 2]]} {
                lset line 2 [expr {1.8 - [lindex $line 2]}]
            }
            append out $line "\n"
        }
        return $out
    }}]
    transfer::measure $folder
} -returnCodes error -match glob -result {steady charges of the wrong sign*}

test transfer-2.17 {DC ratio falling with temperature} -body {
    transfer::measure [file join $cases falling]
} -returnCodes error -match glob -result {DC ratio falls with temperature*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test transfer-3.1 {prints the figures} -body {
    lassign [run_program [file join $cases known]] code output
    set f [figures $output]
    list $code [dict get $f delta_mu_27] [dict get $f departure_c]
} -result {0 -0.000500 0.0624}

test transfer-3.2 {exits non-zero without SIGNOFF_DIR} -body {
    lindex [run_program {}] 0
} -result 1

test transfer-3.3 {exits non-zero on a missing waveform} -body {
    lindex [run_program [variant known transfer_27_wave.txt delete]] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
