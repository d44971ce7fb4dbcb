# ------------------------------------------------------------------------------
# model.tcl  channel model parameters, balance and trimmed error
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] transfer.tcl]
source [file join [file dirname [info script]] channel.tcl]

namespace eval model {
    # parameter file names, in the order they are written
    variable names {
        temp vdd i_temp i_vbe q0_extra q1_extra q01 q10 q_run_start
        c_int gain vg_offset cmp_offset t_bit r_track start_bit
    }

    variable supplies {1.8 1.62 1.98}
    variable transfer_temps {-40 27 85}

    # v_int is read this long before each rising clock edge (s)
    variable lead 5e-9

    # run must rise within this share of a period after its clock edge
    variable run_window 0.1

    # fewest decisions of each steering state for the gain fit
    variable min_states 8
}

# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------

# Value at temp of the parabola through three {temp value} points
proc model::quadratic {points temp} {
    if {[llength $points] != 3} { error "[llength $points] points given, 3 needed" }
    foreach point $points {
        if {[llength $point] != 2
            || ![string is double -strict [lindex $point 0]]
            || ![string is double -strict [lindex $point 1]]} {
            error "garbled point '$point'"
        }
    }
    set sum 0.0
    for {set i 0} {$i < 3} {incr i} {
        lassign [lindex $points $i] ti vi
        set weight 1.0
        for {set j 0} {$j < 3} {incr j} {
            if {$j == $i} continue
            set tj [lindex $points $j 0]
            if {$tj == $ti} { error "two points at $ti C" }
            set weight [expr {$weight * ($temp - $tj) / ($ti - $tj)}]
        }
        set sum [expr {$sum + $weight * $vi}]
    }
    return $sum
}

# Least-squares fit of y = a + b x + c s over paired lists. Returns {a b c}.
proc model::fit_plane {xs ys ss} {
    set n [llength $xs]
    if {[llength $ys] != $n || [llength $ss] != $n} { error "fit lists of different length" }
    foreach name {sx sy ss_ sxx sxs sss sxy ssy} { set $name 0.0 }
    foreach x $xs y $ys s $ss {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set ss_ [expr {$ss_ + $s}]
        set sxx [expr {$sxx + $x * $x}]
        set sxs [expr {$sxs + $x * $s}]
        set sss [expr {$sss + $s * $s}]
        set sxy [expr {$sxy + $x * $y}]
        set ssy [expr {$ssy + $s * $y}]
    }

    # normal equations by Cramer's rule
    set m [list [list $n $sx $ss_] [list $sx $sxx $sxs] [list $ss_ $sxs $sss]]
    set r [list $sy $sxy $ssy]
    set det [determinant $m]
    if {abs($det) < 1e-30 * max(1.0, $n * $sxx * $sss)} { error "fit is singular" }
    set out {}
    for {set col 0} {$col < 3} {incr col} {
        set mc $m
        for {set row 0} {$row < 3} {incr row} { lset mc $row $col [lindex $r $row] }
        lappend out [expr {[determinant $mc] / $det}]
    }
    return $out
}

proc model::determinant {m} {
    lassign $m a b c
    expr {[lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
        - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
        + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}
}

# ------------------------------------------------------------------------------
# Front end and transfer runs
# ------------------------------------------------------------------------------

# I_TEMP and I_VBE at one temperature, linear between sweep points
proc model::currents {rows temp} {
    set itemp [lewt::at_temp [lmap row $rows {list [lindex $row 0] [lindex $row 2]}] $temp]
    set ivbe [lewt::at_temp [lmap row $rows {list [lindex $row 0] [lindex $row 3]}] $temp]
    return [list $itemp $ivbe]
}

# Charges of each transfer temperature beyond the copy's steady currents.
# Returns a dict of temperature to a dict of q0_extra q1_extra q01 q10 c_int.
proc model::transfer_charges {folder} {
    variable transfer_temps
    set out {}
    set period {}
    foreach temp $transfer_temps {
        set r [transfer::at_temp $folder $temp]
        if {$period eq {}} { set period [dict get $r period] }
        if {[dict get $r period] != $period} { error "transfer runs of different clock periods" }
        dict set out $temp [dict create \
            q0_extra [expr {[dict get $r q0] + [dict get $r i_temp] * $period}] \
            q1_extra [expr {[dict get $r q1] - [dict get $r i_vbe] * $period}] \
            q01      [dict get $r q01] \
            q10      [dict get $r q10] \
            c_int    [dict get $r c_int]]
    }
    return [list $out $period]
}

# The same charges at any temperature, on the parabola through the three
proc model::charges_at {charges temp} {
    set out {}
    foreach name {q0_extra q1_extra q01 q10 c_int} {
        set points {}
        dict for {point values} $charges { lappend points [list $point [dict get $values $name]] }
        dict set out $name [quadratic $points $temp]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Channel run
# ------------------------------------------------------------------------------

# Times at which a column crosses level, interpolated. direction is rise,
# fall or both.
proc model::crossings {rows column level direction} {
    set out {}
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            set a [lindex $previous $column]
            set b [lindex $row $column]
            set rise [expr {$a < $level && $b >= $level}]
            set fall [expr {$a >= $level && $b < $level}]
            if {($rise && $direction ne "fall") || ($fall && $direction ne "rise")} {
                set t0 [lindex $previous 0]
                lappend out [expr {$t0 + ($level - $a) / ($b - $a) * ([lindex $row 0] - $t0)}]
            }
        }
        set previous $row
    }
    return $out
}

# Scalar results of the model bench's channel run
proc model::conversion_values {path} {
    lewt::read_values $path {result ready half run_start}
}

# The channel run at its decision edges. Rows are {time clk run bit out vg
# vcm}. Edge 0 is the clock edge on which run rises and edges 1 to cycles are
# the decisions. v_int (out - vg), x (out - vcm) and y (vg - vcm) are read
# lead before each edge, and bits holds the bit read half a period after
# edges 0 to cycles - 1, so bit k steered period k + 1.
#
# Bit 0 is not always 0. The comparator's gated clock rises with run while
# clk is still high, so the first period can carry a decision taken on the
# integrator as it leaves reset.
proc model::channel_edges {rows half run_start cycles} {
    variable lead
    variable run_window

    set clock_edges [crossings $rows 1 $half rise]
    set index -1
    foreach edge $clock_edges {
        if {$edge > $run_start} break
        incr index
    }
    if {$index < 1} { error [format "no clock edge before run rises at %.6g s" $run_start] }
    set edges [lrange $clock_edges $index [expr {$index + $cycles}]]
    if {[llength $edges] != $cycles + 1} {
        error "[expr {[llength $edges] - 1}] clock edges after run rises, $cycles expected"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / $cycles}]
    if {$run_start - [lindex $edges 0] > $run_window * $period} {
        error [format "run rises %.4g s after its clock edge" [expr {$run_start - [lindex $edges 0]}]]
    }

    set v_int {}
    set x {}
    set y {}
    foreach row [transfer::sample $rows [lmap edge $edges {expr {$edge - $lead}}]] {
        lassign $row time clk run bit out vg vcm
        lappend v_int [expr {$out - $vg}]
        lappend x [expr {$out - $vcm}]
        lappend y [expr {$vg - $vcm}]
    }

    set bits {}
    set middles [lmap edge [lrange $edges 0 end-1] {expr {$edge + 0.5 * $period}}]
    foreach row [transfer::sample $rows $middles] {
        set level [lindex $row 3]
        if {$level > 0.2 * $half && $level < 1.8 * $half} {
            error [format "bit at %.4g V at %.6g s is not at a rail" $level [lindex $row 0]]
        }
        lappend bits [expr {$level > $half}]
    }

    # bit delay over the decisions inside run
    set bit_edges [crossings $rows 3 $half both]
    set delay [bit_delay $clock_edges $bit_edges [lindex $edges 1] [lindex $edges end]]

    return [dict create edges $edges period $period v_int $v_int x $x y $y \
        bits $bits t_bit $delay]
}

# Mean time from the last rising clock edge to each bit crossing between
# first and last (s)
proc model::bit_delay {clock_edges bit_edges first last} {
    set sum 0.0
    set count 0
    foreach crossing $bit_edges {
        if {$crossing <= $first || $crossing >= $last} continue
        set edge {}
        foreach candidate $clock_edges {
            if {$candidate > $crossing} break
            set edge $candidate
        }
        set sum [expr {$sum + $crossing - $edge}]
        incr count
    }
    if {$count == 0} { error "the bit never changes inside run" }
    return [expr {$sum / $count}]
}

# Periods 2 to cycles of a run as {previous_bit bit charge}, the form that
# transfer::charges takes
proc model::run_periods {v_int bits c_int} {
    set out {}
    for {set k 2} {$k < [llength $v_int]} {incr k} {
        lappend out [list [lindex $bits [expr {$k - 2}]] [lindex $bits [expr {$k - 1}]] \
            [expr {$c_int * ([lindex $v_int $k] - [lindex $v_int [expr {$k - 1}]])}]]
    }
    return $out
}

# Residue-corrected balance in counts: ones less the periods times the DC
# ratio, less the charge left on C_int in units of one full step. v_int is
# read just before the clock edge, while the steering still carries the
# previous bit for shift (bit delay plus read lead), so each end is moved on
# to the moment the steering switches. Without that, a window ending on a
# bit other than its first bit's keeps a part of one transition.
proc model::balance {ones periods mu i_temp i_vbe c_int period v_first v_last bit_first bit_last shift} {
    set i_ref [expr {$i_temp + $i_vbe}]
    if {$i_ref <= 0 || $c_int <= 0 || $period <= 0 || $shift < 0} {
        error "balance needs positive I_REF, C_int and period"
    }
    foreach bit [list $bit_first $bit_last] {
        if {$bit ni {0 1}} { error "bit '$bit' is not 0 or 1" }
    }
    set current_first [expr {$bit_first ? $i_vbe : -$i_temp}]
    set current_last [expr {$bit_last ? $i_vbe : -$i_temp}]
    set charge [expr {$c_int * ($v_last - $v_first) + $shift * ($current_last - $current_first)}]
    expr {$ones - $periods * $mu - $charge / ($i_ref * $period)}
}

# Comparator threshold in x (out - vcm) from decisions, bit 1 below it.
# Returns {offset highest_one lowest_zero}. The offset is the middle of the
# gap between the highest 1 and the lowest 0 when that gap lies wholly on one
# side of zero. Decisions that overlap, or a gap around zero, resolve no
# offset and give 0.
proc model::comparator_offset {xs bits} {
    set highest_one {}
    set lowest_zero {}
    foreach x $xs bit $bits {
        if {$bit} {
            if {$highest_one eq {} || $x > $highest_one} { set highest_one $x }
        } elseif {$lowest_zero eq {} || $x < $lowest_zero} {
            set lowest_zero $x
        }
    }
    if {$highest_one eq {} || $lowest_zero eq {}} { error "decisions of one kind only" }
    if {$highest_one >= $lowest_zero || ($highest_one <= 0.0 && $lowest_zero >= 0.0)} {
        return [list 0.0 $highest_one $lowest_zero]
    }
    return [list [expr {0.5 * ($highest_one + $lowest_zero)}] $highest_one $lowest_zero]
}

# Integrator amplifier DC gain from vg - vcm against out - vcm at the
# decision edges. While the amplifier integrates, vg also sits off by a
# tracking error that follows the current's direction, so the steering bit
# of each period is fitted as a second term. Returns {gain step}, where step
# is the move of vg - vcm from a 0 period to a 1 period (V).
proc model::amplifier_gain {xs ys steering} {
    variable min_states
    set ones [tcl::mathop::+ {*}$steering]
    set zeros [expr {[llength $steering] - $ones}]
    if {$ones < $min_states || $zeros < $min_states} {
        error "$zeros and $ones periods of each steering state, $min_states needed"
    }
    lassign [fit_plane $xs $ys $steering] offset slope tracking
    if {$slope >= 0} { error [format "vg rises with out (slope %.4g), no gain" $slope] }
    return [list [expr {-1.0 / $slope}] $tracking]
}

# ------------------------------------------------------------------------------
# Parameter files and model runs
# ------------------------------------------------------------------------------

# Writes a parameter file: comment lines, then every name once with its value
proc model::write_params {path comments values} {
    variable names
    foreach name [dict keys $values] {
        if {$name ni $names} { error "unknown parameter '$name'" }
    }
    set text ""
    foreach line $comments { append text "# $line\n" }
    foreach name $names {
        if {![dict exists $values $name]} { error "no value for '$name'" }
        set value [dict get $values $name]
        if {![string is double -strict $value]} { error "garbled value '$value' for '$name'" }
        append text [format "%-12s %.9g\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Count and edge states from the output of lewt_model_tb. Returns
# {count v_int latches decisions reading}. At each of edges 1 to cycles, when
# the run printed them, v_int holds the model's state, latches the bit that
# steered the period just ended and decisions the model's own decision at the
# edge. reading is the logic's result with its fraction, in counts.
proc model::read_conversion {text cycles {edges 1}} {
    set count {}
    set v_int {}
    set latches {}
    set decisions {}
    foreach line [split $text "\n"] {
        if {[regexp {^edge } $line]} {
            if {![regexp {^edge (\S+) (\S+) (\S+) (\S+)$} $line -> index value latch decision]
                || ![string is integer -strict $index] || ![string is double -strict $value]
                || $latch ni {0 1} || $decision ni {0 1}} {
                error "garbled edge line '$line'"
            }
            if {$index != [llength $v_int] + 1} { error "edge $index out of order" }
            lappend v_int $value
            lappend latches $latch
            lappend decisions $decision
        } elseif {[regexp {^count = (.*)$} $line -> value]} {
            if {![string is integer -strict $value]} { error "garbled count line '$line'" }
            set count $value
        } elseif {[regexp {^reading = (.*)$} $line -> value]} {
            if {![string is double -strict $value]} { error "garbled reading line '$line'" }
            set reading [expr {double($value)}]
        }
    }
    if {$count eq {}} { error "the model run printed no count" }
    if {$count < 0 || $count > $cycles} { error "count $count outside 0 to $cycles" }
    if {![info exists reading]} { error "the model run printed no reading" }
    if {$edges && [llength $v_int] != $cycles} {
        error "[llength $v_int] edges printed, $cycles expected"
    }
    return [list $count $v_int $latches $decisions $reading]
}

# ------------------------------------------------------------------------------
# Trajectory against the transistors
# ------------------------------------------------------------------------------

# Bits as the +follow string of lewt_model_tb
proc model::follow_string {bits} {
    foreach bit $bits {
        if {$bit ni {0 1}} { error "bit '$bit' is not 0 or 1" }
    }
    join $bits ""
}

# Difference of the model's state from the transistors' over edges first to
# last. v_tr lists the transistors' out - vg at edges 0 to cycles and v_model
# the model's at edges 1 to cycles. Returns {difference edge} for the largest
# magnitude, model less transistors.
proc model::trajectory_difference {v_tr v_model first last} {
    if {$first < 1 || $last < $first} { error "no edges from $first to $last" }
    if {[llength $v_tr] <= $last || [llength $v_model] < $last} {
        error "[llength $v_tr] transistor and [llength $v_model] model states, edge $last needed"
    }
    set worst {}
    for {set k $first} {$k <= $last} {incr k} {
        set a [lindex $v_model [expr {$k - 1}]]
        set b [lindex $v_tr $k]
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "garbled state at edge $k ('$a', '$b')"
        }
        set difference [expr {$a - $b}]
        if {$worst eq {} || abs($difference) > abs([lindex $worst 0])} {
            set worst [list $difference $k]
        }
    }
    return $worst
}

# Band of out - vcm over which the transistors' own decisions leave the
# threshold unresolved: from the lowest 0 decision to the highest 1 decision
# where they overlap, or across the gap between them, widened to take in the
# model's threshold. Returns {low high}.
proc model::unresolved_band {xs bits cmp_offset} {
    lassign [comparator_offset $xs $bits] offset highest_one lowest_zero
    list [tcl::mathfunc::min $highest_one $lowest_zero $cmp_offset] \
        [tcl::mathfunc::max $highest_one $lowest_zero $cmp_offset]
}

# Decisions at edges first to last where the model differs from the
# transistors, as {resolved unresolved}. bits and xs hold the transistors'
# decision and out - vcm at edges 0 to cycles - 1, v_tr their out - vg at
# edges 0 to cycles, and decisions and v_model the model's at edges 1 to
# cycles. A differing decision is unresolved when the transistors' out - vcm
# lies within the band widened by the two states' difference at that edge.
proc model::differing_decisions {bits xs v_tr decisions v_model band first last} {
    lassign $band low high
    if {![string is double -strict $low] || ![string is double -strict $high] || $low > $high} {
        error "garbled band '$band'"
    }
    if {$first < 1 || $last < $first} { error "no edges from $first to $last" }
    if {[llength $bits] <= $last || [llength $xs] <= $last || [llength $decisions] < $last} {
        error "[llength $bits] transistor and [llength $decisions] model decisions, edge $last needed"
    }
    set resolved 0
    set unresolved 0
    for {set k $first} {$k <= $last} {incr k} {
        set bit [lindex $bits $k]
        set decision [lindex $decisions [expr {$k - 1}]]
        if {$bit ni {0 1} || $decision ni {0 1}} { error "garbled decision at edge $k ('$bit', '$decision')" }
        if {$bit == $decision} continue
        set x [lindex $xs $k]
        set margin [expr {abs([lindex $v_model [expr {$k - 1}]] - [lindex $v_tr $k])}]
        if {$x >= $low - $margin && $x <= $high + $margin} {
            incr unresolved
        } else {
            incr resolved
        }
    }
    list $resolved $unresolved
}

# Rows {vdd temp count} with reading and error after the trim word, which
# is fractional for an exact trim
proc model::trimmed {rows word cycles} {
    set out {}
    foreach row $rows {
        lassign $row vdd temp count
        if {![string is integer -strict $count]} { error "garbled count '$count' at $temp C" }
        set reading [lewt::trimmed_reading [expr {double($count) / $cycles}] $word]
        lappend out [list $vdd $temp $count $reading [expr {$reading - $temp}]]
    }
    return $out
}

# Rows {vdd temp count reading error} from a dict of {vdd temp} to the
# counts of each start, after each of the trim words, keeping at each point
# the count and word of the largest error
proc model::trimmed_worst {counts words cycles} {
    if {[llength $words] == 0} { error "no trim word" }
    set out {}
    dict for {point list} $counts {
        if {[llength $point] != 2 || [llength $list] == 0} { error "garbled point '$point' with counts '$list'" }
        set rows {}
        foreach word $words {
            lappend rows {*}[trimmed [lmap count $list { list {*}$point $count }] $word $cycles]
        }
        lappend out [worst $rows 4]
    }
    return $out
}

# Rows {vdd temp mu} of DC ratios as {vdd temp mu reading error} after the
# trim word
proc model::trimmed_ratio {rows word} {
    set out {}
    foreach row $rows {
        lassign $row vdd temp mu
        if {![string is double -strict $mu]} { error "garbled ratio '$mu' at $temp C" }
        set reading [lewt::trimmed_reading $mu $word]
        lappend out [list $vdd $temp $mu $reading [expr {$reading - $temp}]]
    }
    return $out
}

# Row of the largest absolute value in the given column
proc model::worst {rows column} {
    if {[llength $rows] == 0} { error "no rows" }
    set best {}
    foreach row $rows {
        if {$best eq {} || abs([lindex $row $column]) > abs([lindex $best $column])} {
            set best $row
        }
    }
    return $best
}

proc model::write_table {path rows} {
    set text [format "%-6s %6s %6s %10s %9s\n" vdd temp count reading_c error_c]
    foreach row $rows {
        lassign $row vdd temp count reading error
        append text [format "%-6s %6s %6d %10.4f %9.4f\n" $vdd $temp $count $reading $error]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
