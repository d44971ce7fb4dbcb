# ------------------------------------------------------------------------------
# test_mirror_bank_q.tcl  known answers of the steering charge
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post mirror_bank_q.tcl]
set cases  [file join $root tests cases mirror_bank_q]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder bank_q]

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# Rows of {time bit current} on the deck's timing: bit rises at 2 us and falls
# at 4 us in 200 ps, the run ends at 5.5 us. Before the rise the bank pushes
# itemp into vg, after it pulls ivbe out. Each edge adds a 2 ns triangle of
# charge pulse (C) and an exponential tail of charge tail (C) with time constant
# tau, both negated on the falling edge. bank 0 leaves every current at zero.
proc run_rows {args} {
    set options [dict merge {itemp 0.5e-6 ivbe 0.48e-6 pulse 1.2e-15 fall_pulse -0.7e-15 \
        tail 0.3e-15 tau 100e-9 vdd 1.8 stop 5.5e-6 rise 2e-6 fall 4e-6 bank 1} $args]
    dict with options {}

    set times {}
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + 20e-9}]} { lappend times $time }
    foreach edge [list $rise $fall] {
        for {set step -60} {$step <= 100} {incr step} { lappend times [expr {$edge + $step * 0.05e-9}] }
        for {set step 1} {$step <= 500} {incr step} { lappend times [expr {$edge + 5e-9 + $step * 2e-9}] }
    }
    set times [lsort -real -unique [lmap time $times {expr {$time <= $stop ? $time : $stop}}]]

    set rows {}
    foreach time $times {
        set bit 0.0
        set current $itemp
        foreach edge [list $rise $fall] sign {1 -1} charge [list $pulse $fall_pulse] {
            if {$edge > $stop} continue
            set age [expr {$time - $edge}]
            set ramp [expr {min(1.0, max(0.0, ($age + 0.1e-9) / 0.2e-9))}]
            set step [expr {min(1.0, max(0.0, ($age + 0.05e-9) / 0.1e-9))}]
            if {$sign > 0} {
                set bit [expr {$vdd * $ramp}]
                set current [expr {$itemp - ($itemp + $ivbe) * $step}]
            } elseif {$age > -0.1e-9} {
                set bit [expr {$vdd * (1.0 - $ramp)}]
                set current [expr {-$ivbe + ($itemp + $ivbe) * $step}]
            }
            # triangle from 0.5 ns to 2.5 ns after the edge, peak 2 * charge / 2 ns
            set peak [expr {$charge / 1e-9}]
            if {$age > 0.5e-9 && $age < 2.5e-9} {
                set current [expr {$current + $peak * (1.0 - abs($age - 1.5e-9) / 1e-9)}]
            }
            if {$age > 0} {
                set current [expr {$current + $sign * $tail / $tau * exp(-$age / $tau)}]
            }
        }
        lappend rows [list $time $bit [expr {$bank * $current}]]
    }
    return $rows
}

# folder with mirror_bank_q.txt written as wrdata does
proc case {rows} {
    set folder [makeDirectory case_[incr ::cases_made]]
    set channel [open [file join $folder mirror_bank_q.txt] w]
    puts $channel " time              v(bit)            i(vvg)"
    foreach row $rows {
        puts $channel [format " %.10e  %.10e  %.10e" {*}$row]
    }
    close $channel
    return $folder
}

proc charges {rows} {
    lmap pair [bank_q::edges $rows] {expr {[bank_q::charge $rows [lindex $pair 0]] * 1e15}}
}

proc near {value expected {tolerance 0.01}} {
    expr {abs($value - $expected) <= $tolerance}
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

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test bank_q-1.1 {pulse and tail of each edge, with their signs} -body {
    lassign [charges [run_rows]] rise fall
    list [near $rise 1.5] [near $fall -1.0]
} -result {1 1}

test bank_q-1.2 {edges are found in order with their direction} -body {
    lmap pair [bank_q::edges [run_rows]] {list [format %.4f [expr {[lindex $pair 0] * 1e6}]] [lindex $pair 1]}
} -result {{2.0000 rise} {4.0000 fall}}

test bank_q-1.3 {a clean switch of the currents alone reads zero} -body {
    lassign [charges [run_rows pulse 0 fall_pulse 0 tail 0]] rise fall
    list [near $rise 0.0] [near $fall 0.0]
} -result {1 1}

test bank_q-1.4 {twice the pulse reads twice the charge} -body {
    lassign [charges [run_rows pulse 2.4e-15 fall_pulse -1.4e-15 tail 0]] rise fall
    list [near $rise 2.4] [near $fall -1.4]
} -result {1 1}

test bank_q-1.5 {larger currents leave the charge unchanged} -body {
    lassign [charges [run_rows itemp 1e-6 ivbe 0.9e-6]] rise fall
    list [near $rise 1.5] [near $fall -1.0]
} -result {1 1}

test bank_q-1.6 {the figure is the larger magnitude, here the falling edge} -body {
    set output [capture bank_q::report [case [run_rows pulse 0.2e-15 fall_pulse -1.6e-15]]]
    regexp -line {^charge_per_transition_fc = ([-0-9.]+)$} $output -> value
    near $value 1.9
} -result 1

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test bank_q-2.1 {missing file} -body {
    bank_q::report [file join $scratch nowhere]
} -returnCodes error -match glob -result {missing data file*}

test bank_q-2.2 {garbled field} -body {
    set folder [makeDirectory garbled]
    file copy -force [file join $cases garbled.txt] [file join $folder mirror_bank_q.txt]
    bank_q::report $folder
} -returnCodes error -match glob -result {garbled field*}

test bank_q-2.3 {row with a missing column} -body {
    set folder [makeDirectory short_row]
    file copy -force [file join $cases short_row.txt] [file join $folder mirror_bank_q.txt]
    bank_q::report $folder
} -returnCodes error -match glob -result {row of 2 fields, 3 expected*}

test bank_q-2.4 {bit held low} -body {
    bank_q::report [case [run_rows rise 9e-6 fall 9.5e-6]]
} -returnCodes error -result {bit never rises}

test bank_q-2.5 {run that ends before the falling edge} -body {
    bank_q::report [case [run_rows fall 9e-6]]
} -returnCodes error -result {the run holds no rising and falling bit edge}

test bank_q-2.6 {falling edge too close to the end of the run} -body {
    capture bank_q::report [case [run_rows fall 5e-6]]
} -returnCodes error -match glob -result {window * is outside the run}

test bank_q-2.7 {bank that never ran} -body {
    bank_q::report [case [run_rows bank 0]]
} -returnCodes error -match glob -result {no steady current before the edge*}

test bank_q-2.8 {tail that has not settled within the window} -body {
    bank_q::report [case [run_rows tail 3e-15 tau 1e-6]]
} -returnCodes error -match glob -result {current still settling after the edge*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test bank_q-3.1 {prints the figure} -body {
    lassign [run_program [case [run_rows]]] code output
    regexp -line {^charge_per_transition_fc = ([-0-9.]+)$} $output -> value
    list $code [near $value 1.5]
} -result {0 1}

test bank_q-3.2 {exits non-zero without its data file} -body {
    lindex [run_program [makeDirectory empty]] 0
} -result 1

test bank_q-3.3 {exits non-zero without SIGNOFF_DIR} -body {
    lindex [run_program {}] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
