# ------------------------------------------------------------------------------
# test_trim.tcl  known answers of the trim modes through the logic
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post trim.tcl]
source [file join $root tests helpers.tcl]
scratch_folder trim

# ------------------------------------------------------------------------------
# Synthetic front ends
# ------------------------------------------------------------------------------

# Ratio rows {temp mu} every 5 C of a front end whose count carries exactly
# the bow that the curvature term removes, then a gain error (C per C about
# 27 C). K is the logic's own CURVE_WORD / 2^26.
proc bowed_rows {gain} {
    set k [expr {1193.0 / 2**26}]
    set c27 2091.0
    set rows {}
    for {set temp -40} {$temp <= 85} {incr temp 5} {
        set reading [expr {$temp + $gain * ($temp - 27.0)}]
        set wanted [expr {4096.0 * ($reading - $lewt::scale_b) / $lewt::scale_a - $c27}]
        set x [expr {(-1.0 + sqrt(1.0 + 4.0 * $k * $wanted)) / (2.0 * $k)}]
        lappend rows [list [expr {double($temp)}] [expr {($c27 + $x) / 4096.0}]]
    }
    return $rows
}

proc run_case {name ratios} {
    set folder [makeDirectory $name]
    return [trim::run $folder $ratios]
}

test c27 {the procedure pivots on the logic's C27} -body {
    set trim::c27
} -result 2091.0

set bowed [run_case bowed [dict create 1.8 [bowed_rows 0.0]]]
set bowed_errors [trim::errors $bowed]
set gained [run_case gained [dict create 1.8 [bowed_rows 0.02] 1.62 [bowed_rows 0.0]]]
set gained_errors [trim::errors $gained]

proc within {value low high} { expr {$value >= $low && $value <= $high} }

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test bow_plain {without the curvature term the bow reads -0.52 C at -40 C and -0.37 C at 85 C} -body {
    list [within [dict get $bowed_errors one_point 1.8 -40.0] -0.62 -0.42] \
        [within [dict get $bowed_errors one_point 1.8 85.0] -0.47 -0.27]
} -result {1 1}

test bow_removed {the curvature term leaves only the count's quantization} -body {
    expr {[trim::worst $bowed_errors one_point_curved] < 0.16}
} -result 1

# Words that the procedure must set from its own trim readings, as the
# datasheet gives them
proc procedure_words {run mode} {
    set code27 [expr {4096.0 * (27.0 - $lewt::scale_b) / $lewt::scale_a}]
    set offset [expr {round([dict get $run $mode trims 27.0] - $code27)}]
    if {![dict exists $run $mode trims -40.0]} { return [list $offset 0] }
    set code [expr {4096.0 * (-40.0 - $lewt::scale_b) / $lewt::scale_a}]
    set ratio [expr {($code - 2091.0) / ([dict get $run $mode trims -40.0] - 2091.0)}]
    return [list $offset [expr {round(32768.0 * ($ratio - 1.0))}]]
}

test bow_words {one-point words leave the gain word zero, two-point sets it from its corrected code at -40 C} -body {
    list [dict get $bowed one_point_curved words] \
        [expr {[lrange [dict get $bowed two_point_curved words] 0 1] eq [procedure_words $bowed two_point_curved]}]
} -result {{0 0 1} 1}

test bow_second_reading {the -40 C trim reading holds the curvature term, so it lies within a count of the ideal code} -body {
    set code [expr {4096.0 * (-40.0 - $lewt::scale_b) / $lewt::scale_a}]
    within [expr {[dict get $bowed two_point_curved trims -40.0] - $code}] -1.0 1.0
} -result 1

test gain_one_point {a 2 percent gain error stays in the one-point modes} -body {
    list [within [dict get $gained_errors one_point_curved 1.8 -40.0] -1.50 -1.18] \
        [within [dict get $gained_errors one_point_curved 1.8 85.0] 1.00 1.32]
} -result {1 1}

test gain_word {the gain word undoes 2 percent, 32768 * (1 / 1.02 - 1) = -642.5, within the 38 that half a count at -40 C moves it} -body {
    set words [dict get $gained two_point_curved words]
    list [within [lindex $words 1] -681 -604] [expr {[lrange $words 0 1] eq [procedure_words $gained two_point_curved]}]
} -result {1 1}

test gain_two_point {the two-point trim removes the gain error at 1.8 V} -body {
    set worst 0.0
    dict for {temp error} [dict get $gained_errors two_point_curved 1.8] {
        set worst [expr {max($worst, abs($error))}]
    }
    expr {$worst < 0.2}
} -result 1

test gain_other_supply {the words set at 1.8 V apply a -2 percent gain to a 1.62 V ratio without it} -body {
    within [dict get $gained_errors two_point_curved 1.62 -40.0] 1.18 1.50
} -result 1

# ------------------------------------------------------------------------------
# Worst error, in either order
# ------------------------------------------------------------------------------

test worst_order {the largest magnitude is picked wherever it stands} -body {
    set first [dict create one_point [dict create 1.8 [dict create -40.0 -0.3 85.0 0.1]]]
    set second [dict create one_point [dict create 1.8 [dict create -40.0 0.1 85.0 -0.3]]]
    set third [dict create one_point [dict create 1.8 [dict create -40.0 0.1] 1.62 [dict create -40.0 0.25]]]
    list [trim::worst $first one_point] [trim::worst $second one_point] [trim::worst $third one_point]
} -result {0.3 0.3 0.25}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set requests {{1.8 27.0 0 0 0} {1.62 -20.0 3 -600 1}}
set good "reading 1.80 27.00 0 0 0 2091 2091.0000\nreading 1.62 -20.00 3 -600 1 1790 1785.3125\n"
append good "readings = 2\n"

test parse_good {a whole run parses} -body {
    trim::parse $good $requests
} -result {2091.0 1785.3125}

test parse_garbled {a garbled reading fails} -body {
    trim::parse [string map {1785.3125 1785.3l25} $good] $requests
} -returnCodes error -match glob -result {garbled*}

test parse_unclosed {a run without its closing count fails} -body {
    trim::parse [string map {"readings = 2\n" ""} $good] $requests
} -returnCodes error -result {no closing count, the run stopped early}

test parse_count {a closing count that differs from the readings fails} -body {
    trim::parse [string map {"readings = 2" "readings = 3"} $good] $requests
} -returnCodes error -result {closing count 3, 2 readings parsed}

test parse_short {fewer readings than requests fail} -body {
    trim::parse $good [linsert $requests end {1.98 85.0 0 0 0}]
} -returnCodes error -result {2 readings for 3 requests}

test parse_order {a reading that answers another request fails} -body {
    trim::parse $good [lreverse $requests]
} -returnCodes error -match glob -result {reading * does not answer request *}

test run_no_second_point {a ratio table without the second trim temperature fails} -body {
    set rows [lmap row [bowed_rows 0.0] {expr {[lindex $row 0] > -40.0 ? $row : [continue]}}]
    run_case no_second [dict create 1.8 $rows]
} -returnCodes error -match glob -result {*outside the sweep*}

test run_garbled_ratio {a ratio outside 0 to 1 stops the logic run} -body {
    set rows [lmap row [bowed_rows 0.0] {list [lindex $row 0] [expr {[lindex $row 1] + 1.0}]}]
    run_case garbled_ratio [dict create 1.8 $rows]
} -returnCodes error -match glob -result {*garbled line*}

test run_no_trim_supply {ratios without 1.8 V cannot be trimmed} -body {
    run_case no_trim_supply [dict create 1.62 [bowed_rows 0.0]]
} -returnCodes error -result {no ratios at 1.8 V}

cleanupTests
