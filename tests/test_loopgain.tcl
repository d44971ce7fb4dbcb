# ------------------------------------------------------------------------------
# test_loopgain.tcl  tests of the Tian loop-gain reader
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. benches post loopgain.tcl]
source $script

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

# Analytic unity-gain frequency and phase margin of two_pole.
proc two_pole_margin {a0 f1 f2} {
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set fc [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pi [expr {acos(-1.0)}]
    set margin [expr {180.0 - (atan($fc / $f1) + atan($fc / $f2)) * 180.0 / $pi}]
    list $fc $margin
}

# Writes the probe quantities of a break point whose two sides are a
# two-port (y11 y12; y21 y22) with the given return ratio, 40 points a decade
# from 10 Hz to 1 GHz. y21 makes the break bilateral.
proc write_probe {path a0 f1 f2 {y21 0.0} {points_per_decade 40} {header 1}} {
    set y11 {1.0 0.0}
    set y22 {0.01 0.0}
    set y21 [list $y21 0.0]
    set channel [open $path w]
    if {$header} {
        puts $channel " frequency         ac1.v(out)        ac1.v(out)        ac2.i(vprobe)     ac2.i(vprobe)"
    }
    set count [expr {8 * $points_per_decade}]
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {10.0 ** (1.0 + double($k) / $points_per_decade)}]
        set t [two_pole $a0 $f1 $f2 $frequency]
        set sum [loopgain::cadd [loopgain::cadd $y11 $y22] [loopgain::cadd $y21 $y21]]
        set y12 [loopgain::cadd [loopgain::cmul $t $sum] $y21]
        set total [loopgain::cadd [loopgain::cadd $y11 $y12] [loopgain::cadd $y21 $y22]]
        set v1 [loopgain::cneg [loopgain::cdiv [loopgain::cadd $y11 $y21] $total]]
        set i2 [loopgain::cneg [loopgain::cdiv [loopgain::cadd $y11 $y12] $total]]
        puts $channel [format " %.10e %.10e %.10e %.10e %.10e" $frequency {*}$v1 {*}$i2]
    }
    close $channel
}

set a0 1000.0
set f1 1e3
set f2 2e6
write_probe [file join $cases loopgain_two_pole.txt]       $a0 $f1 $f2
write_probe [file join $cases loopgain_double_gain.txt]    [expr {2 * $a0}] $f1 $f2
write_probe [file join $cases loopgain_inverted.txt]       [expr {-$a0}] $f1 $f2
write_probe [file join $cases loopgain_bilateral.txt]      $a0 $f1 $f2 0.3
write_probe [file join $cases loopgain_no_header.txt]      $a0 $f1 $f2 0.0 40 0
write_probe [file join $cases loopgain_below_unity.txt]    0.5 $f1 $f2
write_probe [file join $cases loopgain_short.txt]          $a0 $f1 $f2 0.0 1

lassign [two_pole_margin $a0 $f1 $f2] expected_hz expected_deg
lassign [two_pole_margin [expr {2 * $a0}] $f1 $f2] double_hz double_deg

# Tolerances are far tighter than the 14 degree shift of a doubled gain.
set tolerance_deg 0.2
set tolerance_hz  0.005

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return none
}

# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

test loopgain-1.1 {two-pole loop phase margin} -body {
    set result [loopgain::measure [file join $cases loopgain_two_pole.txt]]
    near [dict get $result phase_margin_deg] $expected_deg $tolerance_deg
} -result 1

test loopgain-1.2 {two-pole loop unity-gain frequency} -body {
    set result [loopgain::measure [file join $cases loopgain_two_pole.txt]]
    near [expr {[dict get $result unity_gain_hz] / $expected_hz}] 1.0 $tolerance_hz
} -result 1

test loopgain-1.3 {doubled gain reads its own, lower margin} -body {
    set result [loopgain::measure [file join $cases loopgain_double_gain.txt]]
    list [near [dict get $result phase_margin_deg] $double_deg $tolerance_deg] \
        [expr {$expected_deg - [dict get $result phase_margin_deg] > 10.0}]
} -result {1 1}

test loopgain-1.4 {inverted loop reads 180 degrees less} -body {
    set result [loopgain::measure [file join $cases loopgain_inverted.txt]]
    near [dict get $result phase_margin_deg] [expr {$expected_deg - 180.0}] $tolerance_deg
} -result 1

test loopgain-1.5 {bilateral break point gives the same return ratio} -body {
    set result [loopgain::measure [file join $cases loopgain_bilateral.txt]]
    near [dict get $result phase_margin_deg] $expected_deg $tolerance_deg
} -result 1

test loopgain-1.6 {file without the vector-name line} -body {
    set result [loopgain::measure [file join $cases loopgain_no_header.txt]]
    near [dict get $result phase_margin_deg] $expected_deg $tolerance_deg
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test loopgain-2.1 {missing file} -body {
    error_code {loopgain::measure [file join $cases loopgain_missing.txt]}
} -result {LOOPGAIN MISSING}

test loopgain-2.2 {garbled file} -body {
    error_code {loopgain::measure [file join $cases loopgain_garbled.txt]}
} -result {LOOPGAIN GARBLED}

test loopgain-2.3 {too few points} -body {
    error_code {loopgain::measure [file join $cases loopgain_short.txt]}
} -result {LOOPGAIN SHORT}

test loopgain-2.4 {loop gain below unity everywhere} -body {
    error_code {loopgain::measure [file join $cases loopgain_below_unity.txt]}
} -result {LOOPGAIN NO_CROSSING}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test loopgain-3.1 {prints both figures} -body {
    set output [exec [info nameofexecutable] $script [file join $cases loopgain_two_pole.txt]]
    regexp {^phase_margin_deg = ([-0-9.]+)\nunity_gain_hz = ([-0-9.e+]+)$} $output -> margin frequency
    list [near $margin $expected_deg 0.01] [near [expr {$frequency / $expected_hz}] 1.0 $tolerance_hz]
} -result {1 1}

test loopgain-3.2 {exits non-zero on a garbled file} -body {
    catch {exec [info nameofexecutable] $script [file join $cases loopgain_garbled.txt]} message options
    lindex [dict get $options -errorcode] 0
} -result CHILDSTATUS

test loopgain-3.3 {exits non-zero on a missing file} -body {
    catch {exec [info nameofexecutable] $script [file join $cases loopgain_missing.txt]} message options
    lindex [dict get $options -errorcode] 0
} -result CHILDSTATUS

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
