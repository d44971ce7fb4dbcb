# ------------------------------------------------------------------------------
# transfer.tcl  converted ratio against the DC ratio from charges
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]

namespace eval transfer {
    variable temps {-40 27 85}
    variable labels {-40 m40 27 27 85 p85}

    # fewest periods of each kind, and how far a steady charge may sit from
    # the copy's current times the period
    variable min_periods 2
    variable steady_window 0.05

    # C_int sanity range (F)
    variable c_low 2e-12
    variable c_high 5e-12
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

proc transfer::read_values {path} {
    lewt::read_values $path {temp vdd i_temp i_vbe i_balance c_int period first_sample cycles}
}

# Values of every column at the given increasing times, by linear
# interpolation between the rows around each time.
proc transfer::sample {rows times} {
    set out {}
    set index 0
    set last [expr {[llength $rows] - 1}]
    foreach time $times {
        if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
            error [format "sample at %.6g s is outside the waveform" $time]
        }
        while {$index < $last - 1 && [lindex $rows [expr {$index + 1}] 0] < $time} { incr index }
        set before [lindex $rows $index]
        set after [lindex $rows [expr {$index + 1}]]
        set span [expr {[lindex $after 0] - [lindex $before 0]}]
        set k [expr {$span > 0 ? ($time - [lindex $before 0]) / $span : 0.0}]
        set row {}
        foreach a $before b $after { lappend row [expr {$a + $k * ($b - $a)}] }
        lappend out $row
    }
    return $out
}

# ------------------------------------------------------------------------------
# Charges
# ------------------------------------------------------------------------------

# Bits at the given times, each at a rail
proc transfer::bits {rows times vdd} {
    set out {}
    foreach row [sample $rows $times] {
        set level [lindex $row 2]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error [format "bit at %.4g V at %.6g s is not at a rail" $level [lindex $row 0]]
        }
        lappend out [expr {$level > 0.5 * $vdd}]
    }
    return $out
}

# Sample times of a window of periods: the edges at the same clock phase,
# and the middles of the period before the window and of each period in it
proc transfer::window {first cycles period} {
    set edges {}
    set middles [list [expr {$first - 0.5 * $period}]]
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend edges [expr {$first + $k * $period}]
        if {$k < $cycles} { lappend middles [expr {$first + ($k + 0.5) * $period}] }
    }
    return [list $edges $middles]
}

# Charge of each forced period as C_int times the step of out - vg between
# the same clock phase, less the balance current's share. Rows are
# {time clk bit out vg}. Returns a list of {previous_bit bit charge}.
proc transfer::periods {rows values} {
    set period [dict get $values period]
    set cycles [expr {int(round([dict get $values cycles]))}]
    set c_int [dict get $values c_int]
    set balance [expr {[dict get $values i_balance] * $period}]

    lassign [window [dict get $values first_sample] $cycles $period] edges middles
    set bits [bits $rows $middles [dict get $values vdd]]

    set out {}
    set previous {}
    set k 0
    foreach row [sample $rows $edges] {
        set held [expr {[lindex $row 3] - [lindex $row 4]}]
        if {$previous ne {}} {
            set charge [expr {$c_int * ($held - $previous) - $balance}]
            lappend out [list [lindex $bits $k] [lindex $bits [expr {$k + 1}]] $charge]
            incr k
        }
        set previous $held
    }
    return $out
}

# Steady charges Q0 and Q1 from periods after a like bit, and the extra
# charge of a 0 to 1 and a 1 to 0 transition. Returns a dict with q0 q1 q01
# q10 in C and spread, the largest deviation of a period from its kind's mean.
proc transfer::charges {periods} {
    variable min_periods
    foreach kind {00 01 10 11} { set sums($kind) {} }
    foreach period $periods {
        lassign $period previous bit charge
        lappend sums($previous$bit) $charge
    }
    foreach kind {00 01 10 11} {
        set count [llength $sums($kind)]
        if {$count < $min_periods} {
            error "$count periods of kind $kind, $min_periods needed"
        }
        set mean($kind) [expr {[tcl::mathop::+ {*}$sums($kind)] / $count}]
    }
    set spread 0.0
    foreach kind {00 01 10 11} {
        foreach charge $sums($kind) {
            set spread [expr {max($spread, abs($charge - $mean($kind)))}]
        }
    }
    return [dict create q0 $mean(00) q1 $mean(11) \
        q01 [expr {$mean(01) - $mean(11)}] q10 [expr {$mean(10) - $mean(00)}] spread $spread]
}

# Ones density at which the mean charge of a first-order bit stream is zero,
# with 2 min(d, 1 - d) transitions a period, half of them each way.
proc transfer::converted {q0 q1 q01 q10} {
    if {$q0 >= 0 || $q1 <= 0} {
        error [format "steady charges of the wrong sign (Q0 %.4g C, Q1 %.4g C)" $q0 $q1]
    }
    set transitions [expr {$q01 + $q10}]
    if {$q0 + $q1 + $transitions >= 0} {
        return [expr {$q0 / ($q0 - $q1 - $transitions)}]
    }
    return [expr {($q0 + $transitions) / ($q0 + $transitions - $q1)}]
}

# ------------------------------------------------------------------------------
# One temperature, then the departure over temperature
# ------------------------------------------------------------------------------

proc transfer::at_temp {folder temp} {
    variable steady_window
    variable c_low
    variable c_high

    set values [read_values [file join $folder transfer_${temp}_dc.txt]]
    if {abs([dict get $values temp] - $temp) > 1e-6} {
        error "file of [dict get $values temp] C read for $temp C"
    }
    set c_int [dict get $values c_int]
    if {$c_int < $c_low || $c_int > $c_high} {
        error [format "C_int = %.4g F at %s C is off its drawn value" $c_int $temp]
    }

    # DC ratio of the copy
    set itemp [dict get $values i_temp]
    set ivbe [dict get $values i_vbe]
    lewt::check_currents [list [list $temp 0 $itemp $ivbe]]
    set mu_dc [expr {$itemp / ($itemp + $ivbe)}]

    set rows [lewt::read_table [file join $folder transfer_${temp}_wave.txt] 5]
    set result [charges [periods $rows $values]]
    dict with result {}
    set mu_conv [converted $q0 $q1 $q01 $q10]

    # the steady charges must be the copy's currents, or the pattern missed the bank
    set period [dict get $values period]
    foreach {name charge current} [list Q0 [expr {-$q0}] $itemp Q1 $q1 $ivbe] {
        if {abs($charge / ($current * $period) - 1.0) > $steady_window} {
            error [format "%s = %.4g C at %s C is not within %.0f %% of %.4g C" \
                $name $charge $temp [expr {100 * $steady_window}] [expr {$current * $period}]]
        }
    }

    set mu_steady [expr {$q0 / ($q0 - $q1)}]
    dict set result mu_dc $mu_dc
    dict set result mu_steady $mu_steady
    dict set result mu_conv $mu_conv
    dict set result delta [expr {$mu_conv - $mu_dc}]

    # the copy's own values, for the model's parameters
    dict set result i_temp $itemp
    dict set result i_vbe $ivbe
    dict set result c_int $c_int
    dict set result period $period
    return $result
}

proc transfer::measure {folder} {
    variable temps
    variable labels

    foreach temp $temps {
        set result($temp) [at_temp $folder $temp]
    }
    set slope [expr {([dict get $result(85) mu_dc] - [dict get $result(-40) mu_dc]) / 125.0}]
    if {$slope <= 0} { error [format "DC ratio falls with temperature (%.4g per K)" $slope] }

    set departure 0.0
    foreach temp $temps {
        set r $result($temp)
        puts [format "%4s C: Q0 %.2f fC, Q1 %.2f fC, Q01 %.3f fC, Q10 %.3f fC, spread %.3f fC" $temp \
            [expr {1e15 * [dict get $r q0]}] [expr {1e15 * [dict get $r q1]}] \
            [expr {1e15 * [dict get $r q01]}] [expr {1e15 * [dict get $r q10]}] \
            [expr {1e15 * [dict get $r spread]}]]
        puts [format "%4s C: mu dc %.6f, steady %.6f, converted %.6f" $temp \
            [dict get $r mu_dc] [dict get $r mu_steady] [dict get $r mu_conv]]
        set move [expr {abs([dict get $r delta] - [dict get $result(27) delta]) / $slope}]
        set departure [expr {max($departure, $move)}]
    }
    puts [format "dc slope: %.4g per K" $slope]
    foreach temp $temps {
        puts [format "delta_mu_%s = %.6f" [dict get $labels $temp] [dict get $result($temp) delta]]
    }
    puts [format "departure_c = %.4f" $departure]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {transfer::measure $::env(SIGNOFF_DIR)} message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
