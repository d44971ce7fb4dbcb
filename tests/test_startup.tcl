# ------------------------------------------------------------------------------
# test_startup.tcl  known answers of the start-up bias error
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post startup.tcl]
set cases  [file join $root tests cases startup]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder startup]

proc case {name} {
    file join $::cases $name.txt
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# runs the script as the sign-off does, with SIGNOFF_DIR holding one case
proc run_program {name} {
    set folder [makeDirectory program_$name]
    if {$name ne "none"} {
        file copy -force [case $name] [file join $folder startup_op.txt]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code $output
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test startup-1.1 {worst in the fast ramp, I_TEMP} -body {
    near [startup_error [case fast_temp]] 3.0
} -result 1

test startup-1.2 {worst in the fast ramp, I_VBE} -body {
    near [startup_error [case fast_vbe]] 4.0
} -result 1

test startup-1.3 {worst in the slow ramp, I_TEMP, below its operating point} -body {
    near [startup_error [case slow_temp]] 5.0
} -result 1

test startup-1.4 {worst in the slow ramp, I_VBE, below its operating point} -body {
    near [startup_error [case slow_vbe]] 6.0
} -result 1

test startup-1.5 {ramps that end at the operating point read zero} -body {
    startup_error [case settled]
} -result 0.0

test startup-1.6 {line order does not matter} -body {
    near [startup_error [case reordered]] 5.0
} -result 1

test startup-1.7 {a core that stayed off after the fast ramp reads 100 percent} -body {
    near [startup_error [case dead_fast]] 100.0 1e-3
} -result 1

# A reversed current is as far from its operating point as it can be, so it must
# never read as settled.
test startup-1.8 {a current of the reversed sign is a 200 percent error} -body {
    near [startup_error [case reversed]] 200.0
} -result 1

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test startup-2.1 {missing file} -body {
    startup_error [case missing]
} -returnCodes error -match glob -result {missing data file*}

test startup-2.2 {garbled value} -body {
    startup_error [case garbled]
} -returnCodes error -match glob -result {garbled value*}

test startup-2.3 {measure that never ran leaves its variable unexpanded} -body {
    startup_error [case unexpanded]
} -returnCodes error -match glob -result {garbled value*}

test startup-2.4 {line with a missing field} -body {
    startup_error [case short_line]
} -returnCodes error -match glob -result {garbled line*}

test startup-2.5 {no slow ramp} -body {
    startup_error [case no_slow]
} -returnCodes error -match glob -result {no 'slow' line*}

test startup-2.6 {empty file} -body {
    startup_error [case empty]
} -returnCodes error -match glob -result {no 'op' line*}

test startup-2.7 {operating point at zero current} -body {
    startup_error [case zero_op]
} -returnCodes error -match glob -result {operating point current * is off its operating value}

test startup-2.8 {operating point with I_VBE dead} -body {
    startup_error [case dead_vbe_op]
} -returnCodes error -match glob -result {operating point current * is off its operating value}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test startup-3.1 {prints the figure} -body {
    run_program slow_vbe
} -result {0 {bias_error_pct = 6.0000}}

test startup-3.2 {exits non-zero on a garbled file} -body {
    lindex [run_program garbled] 0
} -result 1

test startup-3.3 {exits non-zero without its data file} -body {
    lindex [run_program none] 0
} -result 1

test startup-3.4 {exits non-zero without SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    array unset ::env SIGNOFF_DIR
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    array set ::env $saved
    list $code [lindex [split $output "\n"] 0]
} -result {1 {SIGNOFF_DIR is not set}}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
