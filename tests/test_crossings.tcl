# ------------------------------------------------------------------------------
# test_crossings.tcl  crossing table from run logs
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root signoff crossings table.tcl]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder crossings]

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

set config_text {include = "signoff/lewt.toml"

corner = [
    {name = "ss_m40_198_high", process = "ss", vdd = 1.98, temp = -40, res = "high", cap = "high", params = {vdd_digital = 1.98}},
    {name = "ff_p85_162_low",  process = "ff", vdd = 1.62, temp =  85, res = "low",  cap = "low",  params = {vdd_digital = 1.62}},
]
}

set logs {
    wakeup {row wakeup, met on the schematic: 42.45 us (at most 50) at CORNER}
    bias_ac {row bias_loop_pm, met on the schematic: 51.06 deg (at least 45) at CORNER}
    powerdown {row powerdown_current, met on the schematic: 0.0753571 uA (at most 0.5) at CORNER temp=85; 3 values from 0.00049314 to 0.075357}
    channel {row function_corners, met on the schematic: -0.376 count (at least -2, at most 2) at CORNER temp=27.0
row active_current, met on the schematic: 15.7789 uA (at most 25) at CORNER temp=27.0}
}

proc log_file {text} {
    set path [file join $::scratch log_[incr ::logs_written].log]
    write_text $path "header line\n$text\nNot a sign-off.\n"
    return $path
}

proc entry {value limits {status met}} {
    dict create row r status $status value $value unit us limits $limits figure "$value us"
}

# Run folder as run.sh leaves it. jobs is a list of {corner bench text rc};
# an rc of "none" leaves the rc file out.
proc out_folder {jobs} {
    set out [makeDirectory out_[incr ::outs]]
    set lines {}
    foreach job $jobs {
        lassign $job corner bench text rc
        lappend lines "$corner [expr {[string match ss* $corner] ? -40 : 85}] $bench"
        write_text [file join $out $corner $bench.log] "[string map [list CORNER $corner] $text]\n"
        if {$rc ne "none"} {
            write_text [file join $out $corner $bench.rc] "$rc\n"
        }
        write_text [file join $out $corner $bench.seconds] "60\n"
    }
    write_text [file join $out jobs.txt] "[join $lines \n]\n"
    write_text [file join $out elapsed.txt] "120 3\n"
    return $out
}

set config [file join $scratch lewt_crossings.toml]
write_text $config $config_text

proc all_jobs {{wakeup_text {}} {wakeup_rc 0}} {
    set jobs {}
    foreach corner {ss_m40_198_high ff_p85_162_low} {
        foreach bench {wakeup bias_ac powerdown} {
            set text [dict get $::logs $bench]
            set rc 0
            if {$bench eq "wakeup" && $corner eq "ss_m40_198_high" && $wakeup_text ne {}} {
                set text $wakeup_text
                set rc $wakeup_rc
            }
            lappend jobs [list $corner $bench $text $rc]
        }
    }
    lappend jobs [list ss_m40_198_high channel [dict get $::logs channel] 0]
    return $jobs
}

proc table_line {document corner} {
    foreach line [split $document \n] {
        if {[string match "| $corner |*" $line]} { return $line }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test crossings-1.1 {row of a log} -body {
    set row [lindex [crossings::rows [log_file [dict get $logs wakeup]] 0] 0]
    list [dict get $row row] [dict get $row status] [dict get $row value] [dict get $row unit] [dict get $row limits]
} -result {wakeup met 42.45 us {at most 50}}

test crossings-1.2 {row of several values reads the worst, which signoff prints first} -body {
    set row [lindex [crossings::rows [log_file [dict get $logs powerdown]] 0] 0]
    list [dict get $row value] [dict get $row limits]
} -result {0.0753571 {at most 0.5}}

test crossings-1.3 {missed row keeps its status} -body {
    set row [lindex [crossings::rows [log_file {row wakeup, missed on the schematic: 57.35 us (at most 50) at x}] 0] 0]
    list [dict get $row status] [crossings::passed $row]
} -result {missed 0}

test crossings-1.4 {margins against upper, lower and two-sided limits} -body {
    set margins {}
    foreach {value limits} {42.45 {at most 50} 51.06 {at least 45} -0.376 {at least -2, at most 2}
                            1.5 {at least -2, at most 2} 57.35 {at most 45}} {
        lappend margins [format %.4f [crossings::margin $value $limits]]
    }
    return $margins
} -result {7.5500 6.0600 1.6240 0.5000 -12.3500}

test crossings-1.5 {corners of the configuration} -body {
    set corners [crossings::corner_table $config]
    list [dict keys $corners] [dict get $corners ss_m40_198_high] [dict get $corners ff_p85_162_low temp]
} -result {{ss_m40_198_high ff_p85_162_low} {name ss_m40_198_high process ss vdd 1.98 temp -40 res high cap high} 85}

# ------------------------------------------------------------------------------
# Worst entry, in both orders
# ------------------------------------------------------------------------------

test crossings-2.1 {largest value of an upper limit} -body {
    set a [list a [entry 57.35 {at most 50} missed]]
    set b [list b [entry 42.45 {at most 50}]]
    list [lindex [crossings::worst [list $a $b]] 0] [lindex [crossings::worst [list $b $a]] 0]
} -result {a a}

test crossings-2.2 {smallest value of a lower limit} -body {
    set a [list a [entry 51.06 {at least 45}]]
    set b [list b [entry 50.86 {at least 45}]]
    list [lindex [crossings::worst [list $a $b]] 0] [lindex [crossings::worst [list $b $a]] 0]
} -result {b b}

test crossings-2.3 {farthest from zero of a two-sided limit, either sign} -body {
    set a [list a [entry -1.9 {at least -2, at most 2}]]
    set b [list b [entry 1.0 {at least -2, at most 2}]]
    set c [list c [entry 1.95 {at least -2, at most 2}]]
    list [lindex [crossings::worst [list $a $b]] 0] [lindex [crossings::worst [list $b $a]] 0] \
        [lindex [crossings::worst [list $a $c]] 0] [lindex [crossings::worst [list $c $a]] 0]
} -result {a a c c}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

test crossings-3.1 {figures land in their corner's line and columns} -body {
    set document [crossings::document $config [out_folder [all_jobs]]]
    table_line $document ss_m40_198_high
} -result {| ss_m40_198_high | ss | 1.98 | -40 | high | 42.45 | - | - | - | 51.06 | - | 0.0753571 |}

test crossings-3.2 {channel table and worst rows} -body {
    set document [crossings::document $config [out_folder [all_jobs]]]
    list [expr {[string first "| ss_m40_198_high | ss | 1.98 | -40 | high | -0.376 | 15.7789 |" $document] >= 0}] \
        [expr {[string first "| bias_loop_pm | at least 45 deg | 51.06 deg |" $document] >= 0}] \
        [expr {[string first "Every row was met, and every target held" $document] >= 0}]
} -result {1 1 1}

test crossings-3.3 {a missed row and a wake-up over its target are listed} -body {
    set text {row wakeup, met on the schematic: 47.5 us (at most 50) at x}
    set document [crossings::document $config [out_folder [all_jobs $text]]]
    set text {row wakeup, missed on the schematic: 57.35 us (at most 50) at x}
    set missed [crossings::document $config [out_folder [all_jobs $text]]]
    list [expr {[string first "| ss_m40_198_high | wakeup | wakeup | over the target (at most 45) | 47.5 us |" $document] >= 0}] \
        [expr {[string first "| ss_m40_198_high | wakeup | wakeup | missed | 57.35 us |" $missed] >= 0}] \
        [expr {[string first "57.35 (missed)" $missed] >= 0}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test crossings-4.1 {missing log} -body {
    dict get [lindex [crossings::rows [file join $scratch nowhere.log] 0] 0] status
} -result failed

test crossings-4.2 {run that exited non-zero} -body {
    set rows [crossings::rows [log_file [dict get $logs wakeup]] 1]
    list [llength $rows] [dict get [lindex $rows end] status]
} -result {2 failed}

test crossings-4.3 {log with no row} -body {
    dict get [lindex [crossings::rows [log_file {ngspice crashed}] 0] 0] figure
} -match glob -result {no row printed*}

test crossings-4.4 {garbled figure} -body {
    set row [lindex [crossings::rows [log_file {row wakeup, met on the schematic: 4x.5 us (at most 50) at x}] 0] 0]
    list [dict get $row status] [string match unparsed* [dict get $row figure]]
} -result {failed 1}

test crossings-4.5 {run without its rc file shows as failed in the document} -body {
    set jobs [all_jobs]
    lset jobs 0 3 none
    set document [crossings::document $config [out_folder $jobs]]
    list [table_line $document ss_m40_198_high] [expr {[string first "exit missing" $document] >= 0}]
} -result {{| ss_m40_198_high | ss | 1.98 | -40 | high | 42.45 | - | - | - | 51.06 | - | 0.0753571 |} 1}

test crossings-4.6 {corner line without its temperature} -body {
    set path [file join $scratch broken.toml]
    write_text $path [string map {"temp = -40, " ""} $config_text]
    crossings::corner_table $path
} -returnCodes error -match glob -result {corner line without temp*}

test crossings-4.7 {configuration without corners} -body {
    set path [file join $scratch empty.toml]
    write_text $path "include = \"signoff/lewt.toml\"\n"
    crossings::corner_table $path
} -returnCodes error -match glob -result {no corner in*}

test crossings-4.8 {job at a corner that the configuration lacks} -body {
    crossings::document $config [out_folder [list [list tt_m40_162_low wakeup [dict get $logs wakeup] 0]]]
} -returnCodes error -match glob -result {corner tt_m40_162_low is not in*}

test crossings-4.9 {run folder without its elapsed time} -body {
    set out [out_folder [all_jobs]]
    file delete [file join $out elapsed.txt]
    crossings::document $config $out
} -returnCodes error -match glob -result {*elapsed.txt*}

test crossings-4.10 {command line exits non-zero on a broken configuration} -body {
    set code [catch {exec [info nameofexecutable] $script corners [file join $scratch empty.toml] 2>@1} output]
    list $code [string match *no\ corner* $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
# the scratch files go before tcltest lists what was left behind
foreach f [glob -nocomplain -directory $scratch *] { file delete -force $f }
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
