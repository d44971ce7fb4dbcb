# ------------------------------------------------------------------------------
# long_conversion.tcl  counts and balance of long channel conversions
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]

namespace eval long {
    variable period 1e-6
    variable cycles 4096

    # v_int is read this long before each rising edge, as in the model bench
    variable lead 5e-9

    # C_int as drawn (two 27.5 um MIM squares). Windows are chosen to end
    # where v_int is back near its start, so its corner spread hardly counts.
    variable c_int 3.1e-12

    # edges searched back from each window's nominal end
    variable span 32
}

# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

# Opens a wrdata table and returns the channel. A missing file is an error.
proc long::open_table {path} {
    if {![file readable $path]} { error "missing data file $path" }
    return [open $path r]
}

# Next numeric row of a wrdata table with columns fields, or {} at its end.
# A garbled or short row is an error.
proc long::next_row {channel path columns} {
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $columns} {
            error "row of [llength $line] fields, $columns expected, in $path"
        }
        foreach field $line {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "garbled field '$field' in $path"
            }
        }
        return $line
    }
    return {}
}

# Rising and falling crossings of the clock (column 1) through level, read
# line by line because a fine-step run holds millions of rows
proc long::clock_edges {path level columns} {
    set channel [open_table $path]
    set rises {}
    set falls {}
    set previous {}
    set count 0
    while {[set row [next_row $channel $path $columns]] ne {}} {
        incr count
        if {$previous ne {} && [lindex $row 0] < [lindex $previous 0]} {
            close $channel
            error "time runs backwards at [lindex $row 0] s in $path"
        }
        if {$previous ne {}} {
            set a [lindex $previous 1]
            set b [lindex $row 1]
            if {$a != $b && ($a - $level) * ($b - $level) <= 0 && $b != $level} {
                set t0 [lindex $previous 0]
                set t [expr {$t0 + ($level - $a) / ($b - $a) * ([lindex $row 0] - $t0)}]
                if {$b > $a} { lappend rises $t } else { lappend falls $t }
            }
        }
        set previous $row
    }
    close $channel
    if {$count < 2} { error "no data rows in $path" }
    return [list $rises $falls]
}

# Rows interpolated at each of times, which must be ascending. Times past
# the end of the table are left out.
proc long::sample {path times columns} {
    set channel [open_table $path]
    set out {}
    set previous {}
    set index 0
    set total [llength $times]
    while {$index < $total && [set row [next_row $channel $path $columns]] ne {}} {
        while {$index < $total && [lindex $times $index] <= [lindex $row 0]} {
            set time [lindex $times $index]
            if {$previous eq {}} {
                close $channel
                error [format "sample at %.6g s is before the table starts" $time]
            }
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set k [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 1.0}]
            set sampled [list $time]
            foreach a [lrange $previous 1 end] b [lrange $row 1 end] {
                lappend sampled [expr {$a + $k * ($b - $a)}]
            }
            lappend out $sampled
            incr index
        }
        set previous $row
    }
    close $channel
    return $out
}

# The run at its rising edges. Rows of the table are {time clk run bit out
# vg}. Edge 0 is the last rising edge before run rises. v_int (out - vg) is
# read lead before each edge, and bit k is the bit at the falling edge after
# edge k, as the logic samples it, so bit k steers from edge k to edge k + 1.
proc long::edges {path half run_start} {
    variable lead
    variable period
    lassign [clock_edges $path $half 6] rises falls

    set first -1
    foreach edge $rises {
        if {$edge > $run_start} break
        incr first
    }
    if {$first < 0} { error [format "no clock edge before run rises at %.6g s" $run_start] }
    set edges [lrange $rises $first end]
    if {$run_start - [lindex $edges 0] > 0.5 * $period} {
        error [format "run rises %.4g s after its clock edge" [expr {$run_start - [lindex $edges 0]}]]
    }

    set v_int {}
    foreach row [sample $path [lmap edge $edges {expr {$edge - $lead}}] 6] {
        lassign $row time clk run bit out vg
        lappend v_int [expr {$out - $vg}]
    }

    set times {}
    foreach edge $edges {
        foreach fall $falls {
            if {$fall > $edge} {
                if {$fall - $edge < $period} { lappend times $fall }
                break
            }
        }
    }
    set bits {}
    foreach row [sample $path $times 6] {
        lassign $row time clk run bit
        if {$run < $half} break
        if {$bit > 0.2 * $half && $bit < 1.8 * $half} {
            error [format "bit at %.4g V at %.6g s is not at a rail" $bit $time]
        }
        lappend bits [expr {$bit > $half}]
    }
    return [dict create edges [lrange $edges 0 [expr {[llength $v_int] - 1}]] v_int $v_int bits $bits]
}

# ------------------------------------------------------------------------------
# Edge file
# ------------------------------------------------------------------------------

# One line an edge: index, time, v_int and the bit that the edge starts
# (-1 past the last sample)
proc long::write_edges {path data} {
    set channel [open $path w]
    puts $channel "# edge time v_int bit"
    set bits [dict get $data bits]
    set k 0
    foreach edge [dict get $data edges] v [dict get $data v_int] {
        set bit [expr {$k < [llength $bits] ? [lindex $bits $k] : -1}]
        puts $channel [format "%d %.12e %.9e %d" $k $edge $v $bit]
        incr k
    }
    close $channel
}

proc long::read_edges {path} {
    if {![file readable $path]} { error "missing data file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set edges {}
    set v_int {}
    set bits {}
    set expected 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4} { error "garbled line '$line' in $path" }
        lassign $line k edge v bit
        if {![string is integer -strict $k] || $k != $expected
                || ![string is double -strict $edge] || ![string is double -strict $v]
                || $bit ni {-1 0 1}} {
            error "garbled line '$line' in $path"
        }
        if {$bit != -1} {
            if {[llength $bits] != $k} { error "bit after the last sample in $path" }
            lappend bits $bit
        }
        lappend edges $edge
        lappend v_int $v
        incr expected
    }
    if {[llength $edges] < 3} { error "fewer than three edges in $path" }
    return [dict create edges $edges v_int $v_int bits $bits]
}

# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

# Last edge of a window that starts at edge first and runs about length
# periods. The steering at a read point still carries the bit before it, so
# the window must end on the bit that it started on, and of those candidates
# the one with v_int nearest its start is taken, to keep the residue small.
proc long::window_end {data first length} {
    variable span
    set v_int [dict get $data v_int]
    set bits [dict get $data bits]
    if {$first < 1} { error "a window starts at edge 1 or later" }
    set start [lindex $v_int $first]
    set before [lindex $bits [expr {$first - 1}]]
    set best {}
    for {set last [expr {$first + $length}]} {$last >= $first + $length - $span && $last > $first} {incr last -1} {
        if {$last >= [llength $v_int] || $last > [llength $bits]} continue
        if {[lindex $bits [expr {$last - 1}]] != $before} continue
        set distance [expr {abs([lindex $v_int $last] - $start)}]
        if {$best eq {} || $distance < [lindex $best 1]} { set best [list $last $distance] }
    }
    if {$best eq {}} { error "no edge ends a window of $length periods from edge $first" }
    return [lindex $best 0]
}

# Residue-corrected balance of periods first to last - 1 in counts: ones
# less the periods times mu, less the change of C_int's charge in units of
# one full step
proc long::balance {data first last mu i_ref} {
    variable c_int
    variable period
    if {$mu <= 0 || $mu >= 1 || $i_ref <= 0} { error "balance needs 0 < mu < 1 and positive I_REF" }
    set bits [dict get $data bits]
    set v_int [dict get $data v_int]
    if {$first < 1 || $last <= $first || $last > [llength $bits] || $last >= [llength $v_int]} {
        error "window $first to $last is outside the run"
    }
    set ones 0
    foreach bit [lrange $bits $first [expr {$last - 1}]] { incr ones $bit }
    set periods [expr {$last - $first}]
    set residue [expr {$c_int * ([lindex $v_int $last] - [lindex $v_int $first]) / ($i_ref * $period)}]
    return [dict create ones $ones periods $periods residue $residue \
        balance [expr {$ones - $periods * $mu - $residue}]]
}

# DC ratio and I_REF from a long_ratio run
proc long::ratio {path} {
    set values [lewt::read_values $path {i_temp i_vbe}]
    ratio_of [dict get $values i_temp] [dict get $values i_vbe]
}

# The same from the copy's sense current with the bit low (I_TEMP, into its
# virtual ground) and high (I_VBE, out of it)
proc long::ratio_of {itemp ivbe} {
    if {$itemp <= 0 || $ivbe >= 0} {
        error [format "copy currents of the wrong sign (I_TEMP %.4g A, I_VBE %.4g A)" $itemp $ivbe]
    }
    lewt::check_currents [list [list 0 0 $itemp [expr {-$ivbe}]]]
    set i_ref [expr {$itemp - $ivbe}]
    return [list [expr {$itemp / $i_ref}] $i_ref]
}

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

# Checks a long_conversion run folder and writes long_edges.txt. A finished
# conversion must have ready high and a result equal to its ones.
proc long::measure {folder} {
    variable cycles
    set values [lewt::read_values [file join $folder long_dc.txt] {result ready half run_start cycles}]
    set half [dict get $values half]
    set data [edges [file join $folder long_wave.txt] $half [dict get $values run_start]]
    write_edges [file join $folder long_edges.txt] $data

    set bits [dict get $data bits]
    set ones 0
    foreach bit $bits { incr ones $bit }
    puts [format "samples = %d" [llength $bits]]
    puts [format "ones = %d" $ones]
    if {[dict get $values cycles] >= $cycles} {
        if {[dict get $values ready] < $half} { error "ready never rose" }
        if {[llength $bits] != $cycles} { error "[llength $bits] bits sampled in run, $cycles expected" }
        set result [expr {int(round([dict get $values result]))}]
        if {$result != $ones} { error "logic result $result differs from the $ones ones on bit" }
        puts [format "count = %d" $result]
    }
}

# ------------------------------------------------------------------------------
# Table of runs
# ------------------------------------------------------------------------------

# The one signoff run folder of bench under a run.sh folder, or {}
proc long::run_folder {folder bench} {
    set found [glob -nocomplain -type d -directory [file join $folder spec $bench] *]
    if {[llength $found] > 1} { error "more than one $bench run in $folder" }
    return [lindex $found 0]
}

# Last sample of a bit log: {samples ones time_ns}, or {} for an empty log
proc long::last_logged {path} {
    if {![file readable $path]} { return {} }
    set channel [open $path r]
    set last {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} { set last $line }
    }
    close $channel
    if {$last eq {}} { return {} }
    lassign $last samples bit ones time
    foreach field [list $samples $bit $ones $time] {
        if {![string is integer -strict $field]} { error "garbled line '$last' in $path" }
    }
    return [list $samples $ones $time]
}

# One conversion run: a dict of state (finished, stopped or missing),
# samples, ones of the whole run, and for a finished run the periods and
# residue-corrected balance of the longest window from edge 1
proc long::run_summary {folder mu i_ref} {
    set run [run_folder $folder long_conversion]
    if {$run eq {}} { return [dict create state missing] }
    set edges_path [file join $run long_edges.txt]
    if {![file exists $edges_path]} {
        set logged [last_logged [file join $run long_bits.txt]]
        if {$logged eq {}} { return [dict create state missing] }
        lassign $logged samples ones
        return [dict create state stopped samples $samples ones $ones]
    }
    set data [read_edges $edges_path]
    set bits [dict get $data bits]
    set ones 0
    foreach bit $bits { incr ones $bit }
    set last [window_end $data 1 [llength $bits]]
    set result [dict create state finished samples [llength $bits] ones $ones]
    return [dict merge [balance $data 1 $last $mu $i_ref] $result]
}

# Markdown table of every corner and temperature folder under out
proc long::table {out command} {
    variable cycles
    set lines {}
    lappend lines "# LEWT long channel conversions"
    lappend lines ""
    lappend lines "Generated by benches/post/long_conversion.tcl from the runs under $out."
    lappend lines ""
    lappend lines "Each row is one corner and temperature. The count is the logic's result of a"
    lappend lines "$cycles-cycle conversion, and the excess is the count less $cycles times the DC ratio of"
    lappend lines "the front-end copy. The departure is the residue-corrected balance of the"
    lappend lines "run from its second period, divided by its periods and scaled to $cycles cycles,"
    lappend lines "so a run stopped early still gives it. A run that did not finish shows"
    lappend lines "the periods that it reached."
    lappend lines ""
    lappend lines "| corner | temp (C) | DC ratio | $cycles x ratio | run | periods | count | excess | departure ($cycles cycles) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set folders [lsort -dictionary [glob -nocomplain -type d -directory $out *_*]]
    if {$folders eq {}} { error "no run folders in $out" }
    foreach folder $folders {
        if {![regexp {^(.+)_(-?\d+)$} [file tail $folder] -> corner temp]} continue
        set ratio_run [run_folder [file join $folder ratio] long_ratio]
        if {$ratio_run eq {}} { error "no DC ratio run in $folder" }
        lassign [ratio [file join $ratio_run long_ratio.txt]] mu i_ref
        foreach variant [lsort [glob -nocomplain -type d -directory $folder {gear5_*} {trap20_*}]] {
            set name [file tail $variant]
            set label [string map {gear5_ "Gear 5 ns, " trap20_ "trap. 20 ns, "} $name]
            set run [run_summary $variant $mu $i_ref]
            switch [dict get $run state] {
                missing { lappend lines "| $corner | $temp | [format %.5f $mu] | [format %.1f [expr {$cycles * $mu}]] | $label | 0 | | | not started |" }
                stopped {
                    lappend lines [format "| %s | %s | %.5f | %.1f | %s | %d | | | stopped, %d ones |" \
                        $corner $temp $mu [expr {$cycles * $mu}] $label [dict get $run samples] [dict get $run ones]]
                }
                finished {
                    set samples [dict get $run samples]
                    set departure [expr {$cycles * [dict get $run balance] / [dict get $run periods]}]
                    if {$samples == $cycles} {
                        set count [dict get $run ones]
                        set excess [format %+.1f [expr {$count - $cycles * $mu}]]
                    } else {
                        set count ""
                        set excess ""
                    }
                    lappend lines [format "| %s | %s | %.5f | %.1f | %s | %d | %s | %s | %+.2f |" \
                        $corner $temp $mu [expr {$cycles * $mu}] $label $samples $count $excess $departure]
                }
            }
        }
    }
    lappend lines ""
    lappend lines "Made by \`$command\`."
    return [join $lines "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "table"} {
        if {[llength $::argv] != 3} {
            puts stderr "usage: long_conversion.tcl table OUT COMMAND"
            exit 1
        }
        if {[catch {puts [long::table [lindex $::argv 1] [lindex $::argv 2]]} message]} {
            puts stderr "long_conversion: $message"
            exit 1
        }
        exit 0
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {long::measure $::env(SIGNOFF_DIR)} message]} {
        puts stderr "long_conversion: $message"
        exit 1
    }
}
