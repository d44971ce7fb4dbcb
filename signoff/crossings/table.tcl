# ------------------------------------------------------------------------------
# table.tcl  crossing runs into doc/crossings.md
# ------------------------------------------------------------------------------

namespace eval crossings {}

# columns of the two result tables: bench, row, heading
set crossings::columns {
    {wakeup        wakeup            "Wake-up (us)"}
    {frontend_dc   inaccuracy        "Inaccuracy (C)"}
    {frontend_dc   inaccuracy_0_70   "0 to 70 C (C)"}
    {startup       startup           "Start-up (%)"}
    {bias_ac       bias_loop_pm      "Bias PM (deg)"}
    {integrator_ac integrator_pm     "Integrator PM (deg)"}
    {powerdown     powerdown_current "Power-down (uA)"}
}
# the wake-up target of architecture section 3, a tenth under the limit
set crossings::targets {wakeup {at most 45}}

set crossings::channel_columns {
    {channel       function_corners  "Count error (count)"}
    {channel       active_current    "Active current (uA)"}
}

proc crossings::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Corners of the configuration
# ------------------------------------------------------------------------------

# Corners as a dict of name to {process vdd temp res cap}, in file order, from
# the inline tables of the corner array.
proc crossings::corner_table {config} {
    set corners {}
    foreach line [split [read_text $config] \n] {
        if {![regexp {^\s*\{\s*name\s*=} $line]} continue
        set entry {}
        foreach key {name process vdd temp res cap} {
            if {![regexp "(?:^|\[\{,\])\\s*$key\\s*=\\s*\"?(\[^\",\}\\s\]+)\"?" $line -> value]} {
                error "corner line without $key: [string trim $line]"
            }
            dict set entry $key $value
        }
        dict set corners [dict get $entry name] $entry
    }
    if {[dict size $corners] == 0} {
        error "no corner in $config"
    }
    return $corners
}

# ------------------------------------------------------------------------------
# Rows of one run
# ------------------------------------------------------------------------------

# Margin of a value against limits such as "at least -2, at most 2"; empty
# when the row has no limit.
proc crossings::margin {value limits} {
    set margins {}
    if {[regexp {at most (\S+?)(?:,|$)} $limits -> most]} {
        lappend margins [expr {$most - $value}]
    }
    if {[regexp {at least (\S+?)(?:,|$)} $limits -> least]} {
        lappend margins [expr {$value - $least}]
    }
    if {$margins eq {}} {
        return {}
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Rows of one run's log, each a dict of row, status, value, unit, limits and
# figure. A run that exits non-zero or prints no row, and a row line that does
# not parse, give a failed entry.
proc crossings::rows {log rc} {
    if {![file readable $log]} {
        return [list [dict create row - status failed value {} unit {} limits {} figure "no log"]]
    }
    set text [read_text $log]
    set rows {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} continue
        if {[regexp {^row (\S+), ([^:]+?)(?: on the \S+)?: (\S+)(?: ([^\s(;]+))?(?: \(([^)]*)\))?(.*)$} \
                $line -> row status value unit limits rest] && [string is double -strict $value]} {
            set figure "$value $unit"
            lappend rows [dict create row $row status $status value $value unit $unit \
                limits $limits figure [string trim $figure]]
        } else {
            lappend rows [dict create row - status failed value {} unit {} limits {} \
                figure "unparsed: [string trim $line]"]
        }
    }
    set lines [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^\s*$}]
    set last [lindex $lines end]
    if {$rc ne "0"} {
        lappend rows [dict create row - status failed value {} unit {} limits {} figure "exit $rc: $last"]
    } elseif {$rows eq {}} {
        lappend rows [dict create row - status failed value {} unit {} limits {} figure "no row printed: $last"]
    }
    return $rows
}

proc crossings::passed {entry} {
    expr {[dict get $entry status] in {met measured}}
}

# Entry of the smallest margin among {corner entry} pairs; empty when none has
# a margin.
proc crossings::worst {pairs} {
    set best {}
    foreach pair $pairs {
        lassign $pair corner entry
        if {[dict get $entry value] eq {}} continue
        set margin [margin [dict get $entry value] [dict get $entry limits]]
        if {$margin eq {}} continue
        if {$best eq {} || $margin < [lindex $best 2]} {
            set best [list $corner $entry $margin]
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc crossings::cell {results corner bench row} {
    if {![dict exists $results $corner $bench]} {
        return -
    }
    set entries [dict get $results $corner $bench]
    foreach entry $entries {
        if {[dict get $entry row] eq $row} {
            set text [dict get $entry value]
            if {![passed $entry]} {
                append text " ([dict get $entry status])"
            }
            return $text
        }
    }
    return failed
}

proc crossings::matrix {results corners names columns} {
    set heading "| Corner | Process | VDDA (V) | Temperature (C) | Passives |"
    set rule "|---|---|---|---|---|"
    foreach column $columns {
        append heading " [lindex $column 2] |"
        append rule "---|"
    }
    set lines [list $heading $rule]
    foreach name $names {
        set corner [dict get $corners $name]
        set passives [string map {typ typical} [dict get $corner res]]
        set line "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives |"
        foreach column $columns {
            lassign $column bench row
            append line " [cell $results $name $bench $row] |"
        }
        lappend lines $line
    }
    return $lines
}

proc crossings::document {config out} {
    set corners [corner_table $config]

    # runs in job order
    set results {}
    set order {}
    set channel_names {}
    set seconds 0
    foreach job [split [string trim [read_text [file join $out jobs.txt]]] \n] {
        if {[llength $job] != 3} {
            error "garbled job line: $job"
        }
        lassign $job corner temp bench
        if {![dict exists $corners $corner]} {
            error "corner $corner is not in $config"
        }
        set folder [file join $out $corner $bench]
        set rc missing
        if {[file readable $folder.rc]} {
            set rc [string trim [read_text $folder.rc]]
        }
        if {[file readable $folder.seconds]} {
            set seconds [expr {$seconds + [string trim [read_text $folder.seconds]]}]
        }
        dict set results $corner $bench [rows $folder.log $rc]
        if {$bench eq "channel"} {
            lappend channel_names $corner
        } elseif {$corner ni $order} {
            lappend order $corner
        }
    }
    lassign [read_text [file join $out elapsed.txt]] elapsed jobs

    set lines {}
    lappend lines "# LEWT crossing corners" ""
    lappend lines "This file is generated by \`JOBS=$jobs make crossings\` (signoff/crossings/run.sh," \
        "signoff/crossings/lewt_crossings.toml and signoff/crossings/table.tcl) and is not edited" \
        "by hand. Each bench ran once at each corner through \`signoff sim\` with no mismatch" \
        "samples, on the extracted bias core and mirror bank and the schematics of the other cells." \
        [format "The %d runs took %.0f minutes with %s parallel jobs and %.0f minutes of single-core time." \
            [llength [split [string trim [read_text [file join $out jobs.txt]]] \n]] \
            [expr {$elapsed / 60.0}] $jobs [expr {$seconds / 60.0}]] ""

    lappend lines "## 1 Blocks at every corner" ""
    lappend lines "The grid holds every combination of process, supply, temperature and passives, and" \
        "the named crossings add the skewed processes and typical passives at 1.8 V. The front-end" \
        "bench sweeps its own temperature and both supply limits, and the power-down bench runs at" \
        "-40, 27 and 85 C, so their figures change only with process and passives. The results at" \
        "each corner are listed below." ""
    lappend lines {*}[matrix $results $corners $order $crossings::columns] ""

    lappend lines "## 2 Channel at the named crossings" ""
    lappend lines "A 128-cycle channel run takes about 3 minutes on one core, so the channel is left out" \
        "of the grid and runs only at the named crossings, at the corner's own temperature and" \
        "started on the comparator threshold. The results are listed below." ""
    lappend lines {*}[matrix $results $corners $channel_names $crossings::channel_columns] ""

    lappend lines "## 3 Worst case of each row" ""
    lappend lines "The corner with the smallest margin of each row is listed below." ""
    lappend lines "| Row | Limit | Worst | Corner | Margin |" "|---|---|---|---|---|"
    foreach column [concat $crossings::columns $crossings::channel_columns] {
        lassign $column bench row
        set pairs {}
        dict for {corner benches} $results {
            if {![dict exists $benches $bench]} continue
            foreach entry [dict get $benches $bench] {
                if {[dict get $entry row] eq $row} {
                    lappend pairs [list $corner $entry]
                }
            }
        }
        set worst [worst $pairs]
        if {$worst eq {}} {
            lappend lines "| $row | - | no figure | - | - |"
            continue
        }
        lassign $worst corner entry margin
        set unit [dict get $entry unit]
        lappend lines [format "| %s | %s %s | %s | %s | %.4g %s |" $row [dict get $entry limits] $unit \
            [dict get $entry figure] $corner $margin $unit]
        if {[dict exists $crossings::targets $row]} {
            set target [dict get $crossings::targets $row]
            lappend lines [format "| %s target | %s %s | %s | %s | %.4g %s |" $row $target $unit \
                [dict get $entry figure] $corner [margin [dict get $entry value] $target] $unit]
        }
    }
    lappend lines ""

    lappend lines "## 4 Entries not met" ""
    set failed {}
    dict for {corner benches} $results {
        dict for {bench entries} $benches {
            foreach entry $entries {
                set row [dict get $entry row]
                set figure [string map {| /} [dict get $entry figure]]
                if {![passed $entry]} {
                    lappend failed "| $corner | $bench | $row | [dict get $entry status] | $figure |"
                } elseif {[dict exists $crossings::targets $row]
                          && [margin [dict get $entry value] [dict get $crossings::targets $row]] < 0} {
                    lappend failed "| $corner | $bench | $row | over the target ([dict get $crossings::targets $row]) | $figure |"
                }
            }
        }
    }
    if {$failed eq {}} {
        lappend lines "Every row was met, and every target held, at every corner where it ran."
    } else {
        lappend lines "The [llength $failed] entries that missed a limit or a target, or whose runs failed, are listed below." ""
        lappend lines "| Corner | Bench | Row | Result | Figure |" "|---|---|---|---|---|" {*}$failed
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set command [lindex $::argv 0]
    if {[catch {
        switch -- $command {
            corners {
                dict for {name corner} [crossings::corner_table [lindex $::argv 1]] {
                    puts "$name [dict get $corner temp]"
                }
            }
            table {
                puts [crossings::document {*}[lrange $::argv 1 2]]
            }
            default {
                error "usage: table.tcl corners CONFIG | table CONFIG OUT"
            }
        }
    } message]} {
        puts stderr "table.tcl: $message"
        exit 1
    }
}
