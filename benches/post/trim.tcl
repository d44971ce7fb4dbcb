# ------------------------------------------------------------------------------
# trim.tcl  trim modes through the logic's arithmetic, from front-end ratios
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # trim points, at 1.8 V
    variable first_temp 27.0
    variable second_temp -40.0

    # temperatures read in every mode, the trim points among them
    variable judged_temps {-40.0 -20.0 0.0 27.0 60.0 85.0}

    variable modes {one_point one_point_curved two_point_curved}

    # nominal count at 27 C, the logic's parameter C27
    variable c27
}

# C27 is read from the logic's source, so that the procedure pivots where the
# arithmetic does.
proc trim::read_c27 {} {
    variable root
    set channel [open [file join $root rtl lewt_control.sv] r]
    set text [read $channel]
    close $channel
    if {![regexp {parameter\s+int\s+C27\s*=\s*(\d+)} $text -> value]} {
        error "no parameter C27 in rtl/lewt_control.sv"
    }
    return [expr {double($value)}]
}
set trim::c27 [trim::read_c27]

# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

# Nominal code of a temperature, N (T - B) / A
proc trim::ideal_code {temp} {
    expr {$lewt::trim_cycles * ($temp - $lewt::scale_b) / $lewt::scale_a}
}

# The trim procedure of each mode on a converter. convert is a command that
# takes a list of requests {supply temp offset gain curvature} and returns
# their readings in counts, in order. The offset word comes from the code
# read at 27 C and 1.8 V with the mode's curvature term, the gain word from
# the code read at the second temperature with that offset word. Returns
# a dict mode -> words {offset gain curvature}, mode -> trims -> temp ->
# reading and mode -> supply -> temp -> reading.
proc trim::procedure {convert supplies} {
    variable modes
    variable first_temp
    variable second_temp
    variable judged_temps
    variable c27
    set out {}

    # offset words
    set requests [lmap mode $modes {list 1.8 $first_temp 0 0 [curvature $mode]}]
    foreach mode $modes reading [{*}$convert $requests] {
        set offset [expr {round($reading - [ideal_code $first_temp])}]
        if {$offset < -512 || $offset > 511} { error "$mode: offset word $offset out of range" }
        dict set out $mode trims $first_temp $reading
        dict set out $mode words [list $offset 0 [curvature $mode]]
    }

    # gain word of the two-point mode
    lassign [dict get $out two_point_curved words] offset
    set reading [lindex [{*}$convert [list [list 1.8 $second_temp $offset 0 1]]] 0]
    set gain [expr {round(32768.0 * (([ideal_code $second_temp] - $c27) / ($reading - $c27) - 1.0))}]
    if {$gain < -2048 || $gain > 2047} { error "two_point_curved: gain word $gain out of range" }
    dict set out two_point_curved trims $second_temp $reading
    dict set out two_point_curved words [list $offset $gain 1]

    # readings
    set requests {}
    set points {}
    foreach mode $modes {
        foreach supply $supplies {
            foreach temp $judged_temps {
                lappend requests [list $supply $temp {*}[dict get $out $mode words]]
                lappend points [list $mode $supply $temp]
            }
        }
    }
    foreach point $points reading [{*}$convert $requests] {
        lassign $point mode supply temp
        dict set out $mode [format %g $supply] $temp $reading
    }
    return $out
}

proc trim::curvature {mode} {
    expr {$mode eq "one_point" ? 0 : 1}
}

# ------------------------------------------------------------------------------
# Conversions of DC ratios
# ------------------------------------------------------------------------------

# Converter on lewt_trim_tb, which turns each ratio into a 4096-cycle bit
# stream of an ideal first-order modulator and reads the logic's result. The
# ratio of a point is interpolated in the ratio rows {temp mu ...} of its
# supply. Each run's requests and output are kept in folder.
proc trim::ratio_converter {folder ratios requests} {
    variable root
    set build [file join $folder trim.vvp]
    if {![file exists $build]} {
        exec iverilog -g2012 -o $build [file join $root rtl lewt_control.sv] \
            [file join $root rtl tb lewt_trim_tb.sv]
    }
    set text ""
    foreach request $requests {
        lassign $request supply temp offset gain curve
        if {![dict exists $ratios $supply]} { error "no ratios at $supply V" }
        set mu [lewt::at_temp [dict get $ratios $supply] $temp]
        append text [format "%s %.2f %.8f %d %d %d\n" $supply $temp $mu $offset $gain $curve]
    }
    set run [incr trim::runs]
    set table [file join $folder trim_requests_$run.txt]
    set channel [open $table w]
    puts -nonewline $channel $text
    close $channel
    set output [exec vvp -n $build +requests=$table]
    set channel [open [file join $folder trim_$run.log] w]
    puts $channel $output
    close $channel
    return [parse $output $requests]
}

# Readings of a lewt_trim_tb run, which must answer every request in order
# and close with their count
proc trim::parse {text requests} {
    set readings {}
    set closed 0
    foreach line [split [string trim $text] "\n"] {
        set line [string trim $line]
        if {$closed} { error "line after the closing count: '$line'" }
        if {[regexp {^reading (\S+) (\S+) (-?\d+) (-?\d+) ([01]) (\d+) (\S+)$} $line -> \
                supply temp offset gain curve count reading]} {
            foreach value [list $supply $temp $reading] {
                if {![string is double -strict $value]} { error "garbled reading line '$line'" }
            }
            set request [lindex $requests [llength $readings]]
            if {[llength $request] != 5} { error "reading beyond the requests: '$line'" }
            lassign $request want_supply want_temp want_offset want_gain want_curve
            if {abs($supply - $want_supply) > 1e-6 || abs($temp - $want_temp) > 1e-6
                || $offset != $want_offset || $gain != $want_gain || $curve != $want_curve} {
                error "reading '$line' does not answer request '$request'"
            }
            lappend readings [expr {double($reading)}]
        } elseif {[regexp {^readings = (\d+)$} $line -> total]} {
            if {$total != [llength $readings]} { error "closing count $total, [llength $readings] readings parsed" }
            set closed 1
        } else {
            error "garbled line '$line'"
        }
    }
    if {!$closed} { error "no closing count, the run stopped early" }
    if {[llength $readings] != [llength $requests]} {
        error "[llength $readings] readings for [llength $requests] requests"
    }
    return $readings
}

# Trim modes on the DC ratios by supply, run in folder
proc trim::run {folder ratios} {
    variable runs 0
    file delete [file join $folder trim.vvp]
    procedure [list trim::ratio_converter $folder $ratios] [dict keys $ratios]
}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

# Temperature error of each reading, T = A * reading / N + B, as a dict
# mode -> supply -> temp -> error
proc trim::errors {readings} {
    set out {}
    dict for {mode supplies} $readings {
        dict for {supply temps} [dict remove $supplies words trims] {
            dict for {temp reading} $temps {
                set read [expr {$lewt::scale_a * $reading / $lewt::trim_cycles + $lewt::scale_b}]
                dict set out $mode $supply $temp [expr {$read - $temp}]
            }
        }
    }
    return $out
}

# Largest error of a mode over every supply and judged temperature
proc trim::worst {errors mode} {
    set worst -1.0
    dict for {supply temps} [dict get $errors $mode] {
        dict for {temp error} $temps {
            if {abs($error) > $worst} { set worst [expr {abs($error)}] }
        }
    }
    if {$worst < 0} { error "no errors of $mode" }
    return $worst
}

proc trim::temp_name {temp} {
    set whole [expr {round($temp)}]
    if {$whole < 0} { return m[expr {-$whole}] }
    if {$whole > 0} { return p$whole }
    return 0
}

proc trim::print_table {errors} {
    variable judged_temps
    puts [format "%-18s %6s %s" mode supply [join [lmap temp $judged_temps {format %7.0f $temp}] ""]]
    dict for {mode supplies} $errors {
        dict for {supply temps} $supplies {
            set cells [lmap temp $judged_temps {format %7.3f [dict get $temps $temp]}]
            puts [format "%-18s %6s %s" $mode $supply [join $cells ""]]
        }
    }
}
