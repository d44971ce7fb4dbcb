# ------------------------------------------------------------------------------
# mirror_bank_q.tcl  charge into vg per steering transition
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]

namespace eval bank_q {
    # window about each edge, and the steady windows just outside it (s)
    variable before 20e-9
    variable after  1000e-9
    variable steady 300e-9

    # a steady current below this means the bank never ran (A)
    variable least_current 10e-9

    # largest charge that a current still moving may leave in the window (C)
    variable drift_limit 0.02e-15
}

# Integral of column 2 over time from t0 to t1, linear between the rows.
proc bank_q::integral {rows t0 t1} {
    if {$t0 < [lindex $rows 0 0] || $t1 > [lindex $rows end 0]} {
        error "window [format %.4g $t0] to [format %.4g $t1] s is outside the run"
    }
    set sum 0.0
    set previous {}
    foreach row $rows {
        lassign $row time value current
        if {$previous ne {}} {
            lassign $previous last_time last_current
            set start [expr {max($last_time, $t0)}]
            set stop  [expr {min($time, $t1)}]
            if {$stop > $start && $time > $last_time} {
                set slope [expr {($current - $last_current) / ($time - $last_time)}]
                set at_start [expr {$last_current + $slope * ($start - $last_time)}]
                set at_stop  [expr {$last_current + $slope * ($stop - $last_time)}]
                set sum [expr {$sum + 0.5 * ($at_start + $at_stop) * ($stop - $start)}]
            }
        }
        set previous [list $time $current]
        if {$time >= $t1} break
    }
    return $sum
}

# Crossings of v(bit) through half its high level, as {time rise|fall}.
proc bank_q::edges {rows} {
    set high 0.0
    foreach row $rows { set high [expr {max($high, [lindex $row 1])}] }
    if {$high < 0.5} { error "bit never rises" }
    if {[lindex $rows 0 1] > 0.1 * $high} { error "bit starts high" }
    set half [expr {0.5 * $high}]
    set found {}
    set previous {}
    foreach row $rows {
        lassign $row time bit
        if {$previous ne {}} {
            lassign $previous last_time last_bit
            set rise [expr {$last_bit < $half && $bit >= $half}]
            if {$rise || ($last_bit > $half && $bit <= $half)} {
                set crossing [expr {$last_time + ($half - $last_bit) * ($time - $last_time) / ($bit - $last_bit)}]
                lappend found [list $crossing [expr {$rise ? "rise" : "fall"}]]
            }
        }
        set previous [list $time $bit]
    }
    return $found
}

# Charge of one edge beyond the steady currents on each side of it (C).
proc bank_q::charge {rows edge} {
    variable before
    variable after
    variable steady
    variable least_current
    variable drift_limit

    set start [expr {$edge - $before}]
    set stop  [expr {$edge + $after}]
    set levels {}
    foreach {t0 side} [list [expr {$start - $steady}] before $stop after] {
        set half [expr {0.5 * $steady}]
        set first  [expr {[integral $rows $t0 [expr {$t0 + $half}]] / $half}]
        set second [expr {[integral $rows [expr {$t0 + $half}] [expr {$t0 + $steady}]] / $half}]
        set level  [expr {0.5 * ($first + $second)}]
        if {abs($level) < $least_current} {
            error "no steady current $side the edge at [format %.4g $edge] s"
        }
        if {abs($second - $first) * $after > $drift_limit} {
            error "current still settling $side the edge at [format %.4g $edge] s"
        }
        lappend levels $level
    }
    lassign $levels current_before current_after
    expr {[integral $rows $start $stop] - $current_before * $before - $current_after * $after}
}

proc bank_q::report {folder} {
    set rows [lewt::read_table [file join $folder mirror_bank_q.txt] 3]
    set edges [edges $rows]
    set kinds [lsort -unique [lmap pair $edges {lindex $pair 1}]]
    if {$kinds ne {fall rise}} { error "the run holds no rising and falling bit edge" }
    set worst 0.0
    foreach pair $edges {
        lassign $pair time kind
        set charge [expr {[charge $rows $time] * 1e15}]
        puts [format "charge on the %s bit edge at %.3f us: %.4f fC" $kind [expr {$time * 1e6}] $charge]
        set worst [expr {max($worst, abs($charge))}]
    }
    puts [format "charge_per_transition_fc = %.4f" $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {bank_q::report $::env(SIGNOFF_DIR)} message]} {
        puts stderr "mirror_bank_q: $message"
        exit 1
    }
}
