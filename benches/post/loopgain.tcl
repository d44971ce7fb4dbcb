# ------------------------------------------------------------------------------
# loopgain.tcl  phase margin from a Tian double-injection run
# ------------------------------------------------------------------------------

# The probe file is written by two AC runs with a voltage source Vprobe from
# ao to out and a current source Iprobe into out, each of unit magnitude:
#
#   run 1  Vprobe acmag=1, Iprobe acmag=0
#   run 2  Vprobe acmag=0, Iprobe acmag=1
#   set wr_singlescale
#   wrdata FILE ac1.v(out) ac2.i(vprobe)
#
# Usage: tclsh loopgain.tcl FILE

package require Tcl 8.6
package provide loopgain 1.0

namespace eval loopgain {
    variable min_points 10
    variable columns    5
}

# ------------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ------------------------------------------------------------------------------

proc loopgain::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loopgain::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0.0} {
        error "division by zero in the loop gain" {} {LOOPGAIN SINGULAR}
    }
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

proc loopgain::cneg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

# ------------------------------------------------------------------------------
# Reading the probe file
# ------------------------------------------------------------------------------

proc loopgain::number {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        return -code error "not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        return -code error "out of range"
    }
    return $value
}

# Returns a list of {frequency v1 i2}, v1 and i2 as {re im}.
proc loopgain::read_probe {path} {
    variable min_points
    variable columns

    if {![file isfile $path]} {
        error "no probe file $path" {} {LOOPGAIN MISSING}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    set header_seen 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # The optional wr_vecnames line comes first and names the scale.
        if {!$header_seen && [llength $rows] == 0 && [string match -nocase freq* [lindex $fields 0]]} {
            set header_seen 1
            if {[llength $fields] != $columns} {
                error "$path: header has [llength $fields] columns, expected $columns" {} {LOOPGAIN GARBLED}
            }
            continue
        }

        if {[llength $fields] != $columns} {
            error "$path:$line_number: [llength $fields] columns, expected $columns" {} {LOOPGAIN GARBLED}
        }
        set values {}
        foreach field $fields {
            if {[catch {number $field} value]} {
                error "$path:$line_number: bad value \"$field\"" {} {LOOPGAIN GARBLED}
            }
            lappend values $value
        }
        lassign $values frequency v_re v_im i_re i_im
        if {$frequency <= 0.0} {
            error "$path:$line_number: frequency must be positive" {} {LOOPGAIN GARBLED}
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "$path:$line_number: frequency does not increase" {} {LOOPGAIN GARBLED}
        }
        lappend rows [list $frequency [list $v_re $v_im] [list $i_re $i_im]]
    }

    if {[llength $rows] < $min_points} {
        error "$path: [llength $rows] points, at least $min_points needed" {} {LOOPGAIN SHORT}
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Middlebrook's combination of the two injections, which Tian showed to be the
# return ratio of the loop also when the break point is bilateral:
#   Tv = -v(ao)/v(out)       with v(ao) = v(out) + 1 in run 1
#   Ti = -i(vprobe)/(i(vprobe) + 1)   in run 2
#   T  = (Tv Ti - 1)/(Tv + Ti + 2)
# Returns a list of {frequency T}.
proc loopgain::return_ratio {rows} {
    set one {1.0 0.0}
    set result {}
    foreach row $rows {
        lassign $row frequency v1 i2
        set tv [cneg [cdiv [cadd $v1 $one] $v1]]
        set ti [cneg [cdiv $i2 [cadd $i2 $one]]]
        set numerator   [cadd [cmul $tv $ti] {-1.0 0.0}]
        set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
        lappend result [list $frequency [cdiv $numerator $denominator]]
    }
    return $result
}

# Unity-gain frequency and phase margin at the first downward crossing of
# |T| = 1, interpolated in log frequency. The phase is unwrapped from the
# lowest frequency, whose value is taken in (-180, 180].
proc loopgain::margin {ratio} {
    set pi [expr {acos(-1.0)}]
    set points {}
    set previous {}
    set offset 0.0
    foreach entry $ratio {
        lassign $entry frequency t
        lassign $t re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero at $frequency Hz" {} {LOOPGAIN SINGULAR}
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} {set offset [expr {$offset - 360.0}]}
            while {$phase + $offset - $previous < -180.0} {set offset [expr {$offset + 360.0}]}
        }
        set previous [expr {$phase + $offset}]
        lappend points [list [expr {log10($frequency)}] [expr {20.0 * log10($magnitude)}] $previous]
    }

    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] x0 gain0 phase0
        lassign [lindex $points $k] x1 gain1 phase1
        if {$gain0 >= 0.0 && $gain1 < 0.0} {
            set fraction [expr {$gain0 / ($gain0 - $gain1)}]
            set x     [expr {$x0 + $fraction * ($x1 - $x0)}]
            set phase [expr {$phase0 + $fraction * ($phase1 - $phase0)}]
            set margin [expr {180.0 + $phase}]
            set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
            return [dict create unity_gain_hz [expr {10.0 ** $x}] phase_margin_deg $margin]
        }
    }
    error "loop gain never falls through unity" {} {LOOPGAIN NO_CROSSING}
}

proc loopgain::measure {path} {
    margin [return_ratio [read_probe $path]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc loopgain::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh loopgain.tcl PROBE_FILE"
        return 2
    }
    if {[catch {measure [lindex $arguments 0]} result]} {
        puts stderr "loopgain: $result"
        return 1
    }
    puts [format "phase_margin_deg = %.2f" [dict get $result phase_margin_deg]]
    puts [format "unity_gain_hz = %.4e" [dict get $result unity_gain_hz]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [loopgain::main $::argv]
}
