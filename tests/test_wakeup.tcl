# ------------------------------------------------------------------------------
# test_wakeup.tcl  settling time of the ratio from the enable edge
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post wakeup.tcl]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder wakeup]

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# The deck's grid: 0 to 150 us in 50 ns steps after linearize.
set step 50e-9
set stop 150e-6

# Rows of {time en itemp ivbe}. en rises to vdd between the samples before and
# at edge (s). From the edge on, mu settles exponentially from mu0 to mu_final
# with tau (s) at 1 uA in total; before it only leakage flows. I_TEMP enters
# the sense source and I_VBE leaves it, as in the deck. ratio, if given, is a
# command that returns mu at a time after the edge in place of the exponential.
proc run_rows {args} {
    set options [dict merge {edge 5e-6 tau 5e-6 mu0 0.1 mu_final 0.5 vdd 1.8 en_start 0.0 ratio {}} $args]
    dict with options {}
    set rows {}
    set count [expr {int(round($::stop / $::step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $::step}]
        if {$time < $edge - 1e-12} {
            lappend rows [list $time $en_start 2e-12 -3e-12]
            continue
        }
        if {$ratio ne {}} {
            set mu [{*}$ratio [expr {$time - $edge}]]
        } else {
            set mu [expr {$mu_final + ($mu0 - $mu_final) * exp(-($time - $edge) / $tau)}]
        }
        lappend rows [list $time $vdd [expr {1e-6 * $mu}] [expr {-1e-6 * (1.0 - $mu)}]]
    }
    return $rows
}

# Settling time of the exponential to 1 percent of the final ratio (us).
proc analytic {args} {
    set options [dict merge {tau 5e-6 mu0 0.1 mu_final 0.5} $args]
    dict with options {}
    expr {1e6 * $tau * log(abs($mu0 - $mu_final) / (0.01 * $mu_final))}
}

# folder with wakeup.txt written as wrdata does
proc case {rows {edit {}}} {
    set folder [makeDirectory case_[incr ::cases]]
    set text ""
    foreach row $rows {
        append text [format " %.9e  %.9e  %.9e  %.9e\n" {*}$row]
    }
    if {$edit ne {}} { set text [apply $edit $text] }
    set channel [open [file join $folder wakeup.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# The script reports the last sample outside the band, so it reads up to one
# grid step early.
proc near_settle {measured expected} {
    expr {$measured <= $expected + 1e-6 && $measured > $expected - 1e6 * $::step - 1e-6}
}

proc run_program {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq {}} {
        array unset ::env SIGNOFF_DIR
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    list $code $output
}

# ringing and drift after the edge, for the guards
proc ringing {age} {
    expr {0.5 + 0.02 * sin(2.0 * acos(-1.0) * $age / 4e-6)}
}
proc drift {age} {
    expr {0.3 + 0.2 * $age / 145e-6}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test wakeup-1.1 {settling from below, tau 5 us} -body {
    lassign [wakeup_settle [run_rows]] settle final
    list [near_settle $settle [analytic]] [expr {abs($final - 0.5) < 1e-9}]
} -result {1 1}

test wakeup-1.2 {settling from above reads the same time} -body {
    lassign [wakeup_settle [run_rows mu0 0.9]] settle
    near_settle $settle [analytic mu0 0.9]
} -result 1

test wakeup-1.3 {half the time constant reads half the time} -body {
    lassign [wakeup_settle [run_rows tau 2.5e-6]] settle
    list [near_settle $settle [analytic tau 2.5e-6]] [expr {abs($settle - 10.955) < 0.06}]
} -result {1 1}

test wakeup-1.4 {time is counted from the enable edge, not from zero} -body {
    lassign [wakeup_settle [run_rows edge 40e-6]] settle
    near_settle $settle [analytic]
} -result 1

test wakeup-1.5 {a ratio settled at the edge reads zero} -body {
    lassign [wakeup_settle [run_rows mu0 0.5]] settle final
    list $settle [expr {abs($final - 0.5) < 1e-9}]
} -result {0.0 1}

test wakeup-1.6 {enable at the low supply} -body {
    lassign [wakeup_settle [run_rows vdd 1.62 mu_final 0.45 mu0 0.05]] settle final
    list [near_settle $settle [analytic mu_final 0.45 mu0 0.05]] [expr {abs($final - 0.45) < 1e-9}]
} -result {1 1}

test wakeup-1.7 {vector-name line is skipped} -body {
    set folder [case [run_rows] {{text} {return " time v(en) i(vsense_t) i(vsense_v)\n$text"}}]
    regexp -line {^settle_us = ([0-9.]+)$} [capture wakeup $folder] -> settle
    near_settle $settle [analytic]
} -result 1

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test wakeup-2.1 {missing file} -body {
    wakeup [file join $scratch nowhere]
} -returnCodes error -match glob -result {missing data file*}

test wakeup-2.2 {garbled field} -body {
    wakeup [case [run_rows] {{text} {regsub {e-07} $text {e-O7}}}]
} -returnCodes error -match glob -result {garbled field*}

test wakeup-2.3 {row with a missing column} -body {
    wakeup [case [run_rows] {{text} {regsub {  \S+\n} $text "\n"}}]
} -returnCodes error -match glob -result {row of 3 fields, 4 expected*}

test wakeup-2.4 {ratio still moving at the end} -body {
    wakeup_settle [run_rows ratio drift]
} -returnCodes error -result {ratio still moving at the end of the run}

test wakeup-2.5 {ratio still ringing at the end} -body {
    wakeup_settle [run_rows ratio ringing]
} -returnCodes error -result {ratio still moving at the end of the run}

test wakeup-2.6 {en held low} -body {
    wakeup_settle [run_rows edge 1]
} -returnCodes error -result {en never rises}

# With en high from the first sample the run holds no enable edge to count from.
test wakeup-2.7 {en already high at the first sample} -body {
    wakeup_settle [run_rows en_start 1.8]
} -returnCodes error -result {no enable edge}

# A pulse source that never fires leaves en at the leakage level of its pin.
test wakeup-2.8 {en held at a leakage level} -body {
    set rows {}
    foreach row [run_rows] {
        lappend rows [lreplace $row 1 1 1e-9]
    }
    wakeup_settle $rows
} -returnCodes error -match regexp -result {no enable edge|en never rises}

test wakeup-2.9 {no current at the end} -body {
    set rows {}
    foreach row [run_rows] {
        lappend rows [lreplace $row 2 3 0.0 0.0]
    }
    wakeup_settle $rows
} -returnCodes error -result {no current at the end of the run}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test wakeup-3.1 {prints the figure} -body {
    lassign [run_program [case [run_rows]]] code output
    regexp -line {^settle_us = ([0-9.]+)$} $output -> value
    list $code [near_settle $value [analytic]]
} -result {0 1}

test wakeup-3.2 {exits non-zero on a ratio that has not settled} -body {
    lindex [run_program [case [run_rows ratio drift]]] 0
} -result 1

test wakeup-3.3 {exits non-zero without its data file} -body {
    lindex [run_program [makeDirectory empty]] 0
} -result 1

test wakeup-3.4 {exits non-zero without SIGNOFF_DIR} -body {
    lindex [run_program {}] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
