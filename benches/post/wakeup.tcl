# ------------------------------------------------------------------------------
# wakeup.tcl  settling time of the current ratio from the enable edge
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]

# rows of {time en itemp ivbe}; the enable edge is where en first rises through
# half its final value (which must be a logic high, above 0.5 V), and the final
# ratio is the mean over the last 10 us
proc wakeup_settle {rows {tolerance 0.01} {tail 10e-6}} {
    set en_final [lindex $rows end 1]
    if {$en_final < 0.5} { error "en never rises" }
    if {[lindex $rows 0 1] > 0.1 * $en_final} { error "no enable edge" }
    set edge {}
    set previous {}
    foreach row $rows {
        lassign $row time en
        if {$previous ne {} && $previous <= 0.5 * $en_final && $en > 0.5 * $en_final} {
            set edge $time
            break
        }
        set previous $en
    }
    if {$edge eq {}} { error "no enable edge" }

    set end [lindex $rows end 0]
    set sum 0.0
    set count 0
    set ratios {}
    foreach row $rows {
        lassign $row time en itemp ivbe
        set total [expr {abs($itemp) + abs($ivbe)}]
        set mu [expr {$total > 0 ? abs($itemp) / $total : 0.0}]
        lappend ratios [list $time $mu]
        if {$time >= $end - $tail} {
            set sum [expr {$sum + $mu}]
            incr count
        }
    }
    if {$count < 2} { error "too few points in the last [expr {$tail * 1e6}] us" }
    set final [expr {$sum / $count}]
    if {$final <= 0.0} { error "no current at the end of the run" }

    # last point outside the band, and the run must end inside it
    set last_out $edge
    foreach pair $ratios {
        lassign $pair time mu
        if {$time < $edge} continue
        if {abs($mu - $final) > $tolerance * $final} { set last_out $time }
    }
    if {$last_out >= $end - $tail} { error "ratio still moving at the end of the run" }
    return [list [expr {($last_out - $edge) * 1e6}] $final]
}

proc wakeup {folder} {
    set rows [lewt::read_table [file join $folder wakeup.txt] 4]
    lassign [wakeup_settle $rows] settle final
    puts [format "final ratio: %.5f" $final]
    puts [format "settle_us = %.3f" $settle]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {wakeup $::env(SIGNOFF_DIR)} message]} {
        puts stderr "wakeup: $message"
        exit 1
    }
}
