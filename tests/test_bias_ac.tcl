# ------------------------------------------------------------------------------
# test_bias_ac.tcl  smallest phase margin of the two bias loops
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post bias_ac.tcl]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder bias_ac]

# ------------------------------------------------------------------------------
# Synthetic probe files
# ------------------------------------------------------------------------------

# Two-pole loop T = A0 / ((1 + s/w1)(1 + s/w2)).
proc two_pole {a0 f1 f2 frequency} {
    set ratio1 [expr {$frequency / $f1}]
    set ratio2 [expr {$frequency / $f2}]
    set denominator [list [expr {1.0 - $ratio1 * $ratio2}] [expr {$ratio1 + $ratio2}]]
    loopgain::cdiv [list $a0 0.0] $denominator
}

# Analytic phase margin of two_pole.
proc two_pole_margin {a0 f1 f2} {
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set fc [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pi [expr {acos(-1.0)}]
    expr {180.0 - (atan($fc / $f1) + atan($fc / $f2)) * 180.0 / $pi}
}

# Probe quantities of a unilateral break point with the given return ratio,
# written as the deck's wrdata does (no vector-name line), 40 points a decade
# from 10 Hz to 1 GHz.
proc write_probe {path a0 f1 f2} {
    set y11 {1.0 0.0}
    set y22 {0.01 0.0}
    set channel [open $path w]
    for {set k 0} {$k <= 320} {incr k} {
        set frequency [expr {10.0 ** (1.0 + $k / 40.0)}]
        set t [two_pole $a0 $f1 $f2 $frequency]
        set y12 [loopgain::cmul $t [loopgain::cadd $y11 $y22]]
        set total [loopgain::cadd [loopgain::cadd $y11 $y12] $y22]
        set v1 [loopgain::cneg [loopgain::cdiv $y11 $total]]
        set i2 [loopgain::cneg [loopgain::cdiv [loopgain::cadd $y11 $y12] $total]]
        puts $channel [format " %.10e %.10e %.10e %.10e %.10e" $frequency {*}$v1 {*}$i2]
    }
    close $channel
}

# loops, as {a0 f1 f2}
set loops {
    wide    {1000.0 1e3 2e6}
    narrow  {1000.0 1e3 5e5}
    doubled {2000.0 1e3 2e6}
    flipped {-1000.0 1e3 2e6}
    weak    {0.5 1e3 2e6}
}
set probes [makeDirectory probes]
foreach {name loop} $loops {
    write_probe [file join $probes $name.txt] {*}$loop
}
foreach name {wide narrow doubled} {
    set margin($name) [two_pole_margin {*}[dict get $loops $name]]
}
set margin(flipped) [expr {$margin(wide) - 180.0}]

# folder with one probe file for each line, or none
proc case {vbp vbv} {
    set folder [makeDirectory case_${vbp}_$vbv]
    foreach line {vbp vbv} name [list $vbp $vbv] {
        set source [file join $::probes $name.txt]
        if {[file exists $source]} {
            file copy -force $source [file join $folder bias_loop_$line.txt]
        }
    }
    return $folder
}

# copy of a probe file with one edit, as a loop name for case
proc edited {name edit} {
    set channel [open [file join $::probes $name.txt] r]
    set text [read $channel]
    close $channel
    set new ${name}_[incr ::edits]
    set channel [open [file join $::probes $new.txt] w]
    puts -nonewline $channel [apply $edit $text]
    close $channel
    return $new
}

# phase margin lines as a dict: vbp, vbv and worst
proc figures {folder} {
    set out {}
    foreach line [split [capture bias_ac $folder] "\n"] {
        if {[regexp {^loop (\w+): ([-0-9.]+) deg} $line -> loop value]} { dict set out $loop $value }
        if {[regexp {^phase_margin_deg = ([-0-9.]+)$} $line -> value]} { dict set out worst $value }
    }
    return $out
}

proc near {value expected {tolerance 0.2}} {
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

test bias_ac-1.0 {the two loops are far apart} -body {
    expr {$margin(wide) - $margin(narrow) > 10.0}
} -result 1

test bias_ac-1.1 {vbv loop worse} -body {
    set f [figures [case wide narrow]]
    list [near [dict get $f vbp] $margin(wide)] [near [dict get $f vbv] $margin(narrow)] \
        [near [dict get $f worst] $margin(narrow)]
} -result {1 1 1}

test bias_ac-1.2 {vbp loop worse} -body {
    set f [figures [case narrow wide]]
    list [near [dict get $f vbp] $margin(narrow)] [near [dict get $f vbv] $margin(wide)] \
        [near [dict get $f worst] $margin(narrow)]
} -result {1 1 1}

test bias_ac-1.3 {equal loops} -body {
    near [dict get [figures [case wide wide]] worst] $margin(wide)
} -result 1

test bias_ac-1.4 {a doubled loop gain reads its own, lower margin} -body {
    set f [figures [case wide doubled]]
    list [near [dict get $f worst] $margin(doubled)] [expr {$margin(wide) - $margin(doubled) > 10.0}]
} -result {1 1}

test bias_ac-1.5 {an inverted loop is the worst, with a negative margin} -body {
    set f [figures [case flipped wide]]
    list [near [dict get $f worst] $margin(flipped)] [expr {[dict get $f worst] < 0}]
} -result {1 1}

test bias_ac-1.6 {an inverted vbv loop is the worst too} -body {
    near [dict get [figures [case wide flipped]] worst] $margin(flipped)
} -result 1

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test bias_ac-2.1 {missing vbv loop} -body {
    capture bias_ac [case wide missing]
} -returnCodes error -match glob -result {no probe file*bias_loop_vbv.txt}

test bias_ac-2.2 {missing vbp loop} -body {
    capture bias_ac [case missing wide]
} -returnCodes error -match glob -result {no probe file*bias_loop_vbp.txt}

test bias_ac-2.3 {garbled vbv loop} -body {
    set bad [edited narrow {{text} {regsub {e-0(\d)} $text {e-O\1}}}]
    capture bias_ac [case wide $bad]
} -returnCodes error -match glob -result {*bad value*}

test bias_ac-2.4 {vbp loop with a truncated row} -body {
    set bad [edited wide {{text} {regsub {( \S+)\n} $text "\n"}}]
    capture bias_ac [case $bad narrow]
} -returnCodes error -match glob -result {*4 columns, expected 5}

test bias_ac-2.5 {a loop below unity has no margin} -body {
    capture bias_ac [case wide weak]
} -returnCodes error -match glob -result {loop gain never falls through unity}

test bias_ac-2.6 {empty vbp file} -body {
    set bad [edited wide {{text} {return ""}}]
    capture bias_ac [case $bad wide]
} -returnCodes error -match glob -result {*0 points*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test bias_ac-3.1 {prints the smallest margin} -body {
    lassign [run_program [case narrow wide]] code output
    regexp -line {^phase_margin_deg = ([-0-9.]+)$} $output -> value
    list $code [near $value $margin(narrow) 0.2]
} -result {0 1}

test bias_ac-3.2 {exits non-zero on a missing loop} -body {
    lindex [run_program [case wide missing]] 0
} -result 1

test bias_ac-3.3 {exits non-zero without SIGNOFF_DIR} -body {
    lindex [run_program {}] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
