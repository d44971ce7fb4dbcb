# ------------------------------------------------------------------------------
# test_datasheet.tcl  known answers of the datasheet tables
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root doc plots datasheet.tcl]
set cases  [file join $root tests cases datasheet]
source $script

source [file join $root tests helpers.tcl]
set scratch [scratch_folder datasheet]

# Front-end sweeps at 1.8 V whose reading is the temperature plus an offset
# (C) and a gain term (C per C about 27 C), written as the deck writes them
proc sweep_folder {offset gain} {
    set folder [makeDirectory sweep_[incr ::folders]]
    set temps {}
    for {set temp -40} {$temp <= 85} {incr temp 5} { lappend temps $temp }
    set tables [sweep_tables $temps $offset $gain]
    set temp_text [dict get $tables temp]
    set vbe_text [dict get $tables vbe]
    write_text [file join $folder sweep_1.8_temp.txt] $temp_text
    write_text [file join $folder sweep_1.8_vbe.txt] $vbe_text
    return $folder
}

proc cells_lines {} {
    datasheet::joined_lines [read_text [file join $::cases cells.spice]]
}

proc groups_of {lines} {
    lmap instance [datasheet::instances $lines] {
        list [dict get $instance cell] [dict get $instance name] [datasheet::group_of $instance]
    }
}

# instance line of a cells text by cell and name
proc line_of {text cell name} {
    set current {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt (\S+)} $line -> current]} continue
        if {$current eq $cell && [lindex [split $line] 0] eq $name} { return $line }
    }
    error "no $cell $name"
}

proc format_list {values} {
    lmap value $values { format %.4f $value }
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

test datasheet-1.1 {sigma divides by n - 1, as sign-off does} -body {
    format_list [list [datasheet::sigma {1 2 3 4}] [datasheet::sigma {4 3 2 1}] [datasheet::sigma {0 2}]]
} -result {1.2910 1.2910 1.4142}

test datasheet-1.2 {sigma ignores a common offset and doubles with the spread} -body {
    format_list [list [datasheet::sigma {-0.5 0.5 0.5 -0.5}] [datasheet::sigma {9 11 11 9}]]
} -result {0.5774 1.1547}

test datasheet-1.3 {sigma of one value fails} -body {
    datasheet::sigma {0.3}
} -returnCodes error -result {sigma of 1 values}

test datasheet-1.4 {root-sum-square} -body {
    format_list [list [datasheet::rss {3 4}] [datasheet::rss {-0.3 0.4 1.2}] [datasheet::rss {0.5}]]
} -result {5.0000 1.3000 0.5000}

test datasheet-1.5 {root-sum-square of nothing fails} -body {
    datasheet::rss {}
} -returnCodes error -result {root-sum-square of no values}

# ------------------------------------------------------------------------------
# Trimmed error
# ------------------------------------------------------------------------------

test datasheet-2.1 {an exact ratio reads no error at -40 and 85 C} -body {
    lmap error [datasheet::errors_at [sweep_folder 0.0 0.0] {-40 85}] { expr {abs($error) < 1e-4} }
} -result {1 1}

test datasheet-2.2 {a 3 C offset leaves the residue of a 19-count trim word} -body {
    set result [datasheet::trimmed_errors [datasheet::ratios [sweep_folder 3.0 0.0] 1.8]]
    set residual [expr {3.0 - 19 * $lewt::scale_a / 4096}]
    list [dict get $result word] [format %.4f [dict get $result untrimmed]] \
        [expr {abs([lewt::at_temp [dict get $result errors 1.8] -40] - $residual) < 1e-4}]
} -result {19 3.0000 1}

test datasheet-2.3 {a 2 percent gain error, -1.34 C at -40 C and 1.16 C at 85 C} -body {
    format_list [datasheet::errors_at [sweep_folder 0.0 0.02] {-40 85}]
} -result {-1.3400 1.1600}

test datasheet-2.4 {the opposite gain error swaps the signs} -body {
    format_list [datasheet::errors_at [sweep_folder 0.0 -0.02] {-40 85}]
} -result {1.3400 -1.1600}

test datasheet-2.5 {a missing 1.8 V sweep fails} -body {
    set folder [sweep_folder 0.0 0.0]
    file delete [file join $folder sweep_1.8_vbe.txt]
    datasheet::errors_at $folder {-40 85}
} -returnCodes error -match glob -result {missing data file*}

test datasheet-2.6 {a garbled sweep fails} -body {
    set folder [sweep_folder 0.0 0.0]
    set path [file join $folder sweep_1.8_temp.txt]
    write_text $path [string map {e-07 x-07} [read_text $path]]
    datasheet::errors_at $folder {-40 85}
} -returnCodes error -match glob -result {garbled field*}

test datasheet-2.7 {no 1.8 V sweep to trim on} -body {
    datasheet::trimmed_errors [dict create 1.62 {{-40 0.4 1e-6 1e-6}}]
} -returnCodes error -result {no 1.8 V sweep to trim on}

test datasheet-2.8 {exact trim leaves no residue of a 3 C offset} -body {
    lmap error [datasheet::exact_errors_at [sweep_folder 3.0 0.0] {-40 85}] { expr {abs($error) < 1e-4} }
} -result {1 1}

test datasheet-2.9 {exact trim keeps a gain error, each sign} -body {
    list [format_list [datasheet::exact_errors_at [sweep_folder 1.0 0.02] {-40 85}]] \
        [format_list [datasheet::exact_errors_at [sweep_folder 1.0 -0.02] {-40 85}]]
} -result {{-1.3400 1.1600} {1.3400 -1.1600}}

test datasheet-2.10 {superposition of group moves, worst seed} -body {
    list [format %.3f [datasheet::superposition {1.0 2.0} 0.5 {{0.7 0.9} {0.8 1.5}}]] \
        [format %.3f [datasheet::superposition {2.0 1.0} 0.5 {{0.7 0.9} {0.8 1.5}}]]
} -result {0.100 1.000}

test datasheet-2.11 {groups of another sample count fail} -body {
    datasheet::superposition {1.0 2.0} 0.5 {{0.7 0.9 1.1}}
} -returnCodes error -result {groups of unequal sample counts}

# ------------------------------------------------------------------------------
# Transfer departure
# ------------------------------------------------------------------------------

test datasheet-3.1 {departure from 27 C on the DC slope, signed} -body {
    set result [datasheet::departures {-40 0.0020 27 0.0010 85 0.0004} 0.0015]
    lmap temp {-40 27 85} { format %.4f [dict get $result $temp] }
} -result {0.6667 0.0000 -0.4000}

test datasheet-3.2 {half the slope doubles the departure, in any key order} -body {
    set result [datasheet::departures {85 0.0004 27 0.0010 -40 0.0020} 0.00075]
    list [dict keys $result] [lmap temp {-40 27 85} { format %.4f [dict get $result $temp] }]
} -result {{-40 27 85} {1.3333 0.0000 -0.8000}}

test datasheet-3.3 {a falling DC ratio fails} -body {
    datasheet::departures {-40 0.002 27 0.001 85 0.0} -0.0015
} -returnCodes error -match glob -result {DC slope * is not positive}

test datasheet-3.4 {no value at 27 C fails} -body {
    datasheet::departures {-40 0.002 85 0.0} 0.0015
} -returnCodes error -result {no delta_mu at 27 C}

# The bench's own post reads departure_c 0.3803 and 0.3735 from these cases,
# the larger move of each.
test datasheet-3.5 {a run with a rising delta_mu departs up at -40 C and down at 85 C} -body {
    lmap row [datasheet::transfer_rows [file join $root tests cases transfer cold_worst]] {
        format "%g %.4f" [lindex $row 0] [lindex $row 1]
    }
} -result {{-40 0.3803} {27 0.0000} {85 -0.3740}}

test datasheet-3.6 {a run with a falling delta_mu departs the other way} -body {
    lmap row [datasheet::transfer_rows [file join $root tests cases transfer hot_worst]] {
        format "%g %.4f" [lindex $row 0] [lindex $row 1]
    }
} -result {{-40 -0.3735} {27 0.0000} {85 0.3723}}

# ------------------------------------------------------------------------------
# Wake-up rows
# ------------------------------------------------------------------------------

# en rises at 5 us, mu steps from 0.2 to 0.5 at 10 us, 1 us grid to 60 us
proc wake_rows {} {
    set rows {}
    for {set k 0} {$k <= 60} {incr k} {
        set time [expr {$k * 1e-6}]
        set en [expr {$k >= 5 ? 1.8 : 0.0}]
        set mu [expr {$k >= 10 ? 0.5 : 0.2}]
        lappend rows [list $time $en [expr {1e-6 * $mu}] [expr {-1e-6 * (1.0 - $mu)}]]
    }
    return $rows
}

test datasheet-4.1 {enable edge where en first passes half its final value} -body {
    format %.1f [expr {1e6 * [datasheet::enable_edge [wake_rows]]}]
} -result 5.0

test datasheet-4.2 {rows start at the edge, ratio and currents in uA} -body {
    set folder [makeDirectory wake_[incr ::folders]]
    set text ""
    foreach row [wake_rows] { append text [format " %.9e  %.9e  %.9e  %.9e\n" {*}$row] }
    write_text [file join $folder wakeup.txt] $text
    lassign [datasheet::wakeup_rows $folder] rows settle final
    list [format %.1f [lindex $rows 0 0]] [format %.1f [lindex $rows 5 0]] \
        [format %.2f [lindex $rows 4 1]] [format %.2f [lindex $rows 5 1]] \
        [format %.2f [lindex $rows 5 2]] [format %.2f [lindex $rows 5 3]] \
        [format %.1f $settle] [format %.2f $final]
} -result {0.0 5.0 0.20 0.50 0.50 0.50 4.0 0.50}

test datasheet-4.3 {en that never rises fails} -body {
    datasheet::enable_edge [lmap row [wake_rows] { lreplace $row 1 1 0.0 }]
} -returnCodes error -result {no enable edge}

test datasheet-4.4 {a missing wake-up file fails} -body {
    datasheet::wakeup_rows [file join $scratch nowhere]
} -returnCodes error -match glob -result {missing data file*}

# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

test datasheet-5.1 {rows of the model table} -body {
    set rows [datasheet::model_rows [file join $cases model_4096.txt]]
    list [llength $rows] [lindex $rows 1]
} -result {6 {1.8 -40.0 1663.0 -40.31 -0.31}}

test datasheet-5.2 {a table a supply, sorted by temperature} -body {
    set tables [makeDirectory model_tables]
    datasheet::model_tables $tables tt [file join $cases model_4096.txt]
    set out {}
    foreach supply {1.8 1.62} {
        set lines [lrange [split [string trim [read_text [file join $tables model_tt_$supply.dat]]] "\n"] 2 end]
        lappend out [lmap line $lines { lindex $line 1 }]
    }
    set out
} -result {{-0.31 0 0.12} {-0.15 0.05 -0.04}}

test datasheet-5.3 {the worst model error is the largest magnitude} -body {
    datasheet::model_tables [makeDirectory model_worst] tt [file join $cases model_4096.txt]
} -result "tt       model error, 4096 cycles: worst 0.310 C over 6 points"

test datasheet-5.4 {a missing model table fails} -body {
    datasheet::model_rows [file join [makeDirectory model_missing] model_4096.txt]
} -returnCodes error -match glob -result {missing model table*}

test datasheet-5.5 {a table with other columns fails} -body {
    set path [file join [makeDirectory model_header] model_4096.txt]
    write_text $path [string map {reading_c reading} [read_text [file join $cases model_4096.txt]]]
    datasheet::model_rows $path
} -returnCodes error -match glob -result {header of * is not*}

test datasheet-5.6 {a garbled field fails} -body {
    set path [file join [makeDirectory model_garbled] model_4096.txt]
    write_text $path [string map {-0.31 -O.31} [read_text [file join $cases model_4096.txt]]]
    datasheet::model_rows $path
} -returnCodes error -match glob -result {garbled field '-O.31'*}

test datasheet-5.7 {a short row fails} -body {
    set path [file join [makeDirectory model_short] model_4096.txt]
    write_text $path [string map {"85.12 0.12" "85.12"} [read_text [file join $cases model_4096.txt]]]
    datasheet::model_rows $path
} -returnCodes error -match glob -result {row '1.8 85 2495 85.12' * 4 fields, 5 expected}

# ------------------------------------------------------------------------------
# Mismatch groups
# ------------------------------------------------------------------------------

test datasheet-6.1 {groups by model, size and terminals} -body {
    groups_of [cells_lines]
} -result {{lewt_bias_core X0 pnp} {lewt_bias_core X1 pnp_vbe} {lewt_bias_core X2 core}\
 {lewt_bias_core X3 core} {lewt_bias_core X4 other} {lewt_bias_core X5 amplifier}\
 {lewt_bias_core X6 other} {lewt_bias_core X7 resistors} {lewt_bias_core X8 other}\
 {lewt_mirror_bank X0 bank} {lewt_mirror_bank X1 return} {lewt_mirror_bank X2 other}\
 {lewt_power XMREP other}}

test datasheet-6.2 {a continuation line joins its instance} -body {
    set lines [cells_lines]
    set instance [lindex [datasheet::instances $lines] end]
    list [dict get $instance w] [dict get $instance l] [string match {* mult=1 m=1} [lindex $lines [dict get $instance line]]]
} -result {8 8 1}

test datasheet-6.3 {the kept group is untouched, the others lose their mismatch} -body {
    set text [datasheet::keep_group_mismatch [read_text [file join $cases cells.spice]] core]
    list [line_of $text lewt_bias_core X2] [line_of $text lewt_bias_core X0] \
        [string range [line_of $text lewt_power XMREP] end-17 end]
} -result {{X2 VDDA vbp s1 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16}\
 {X0 VSSA VSSA a sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1e12} {sd=0 mult=1e12 m=1}}

test datasheet-6.4 {the same cut keeps another group} -body {
    set text [datasheet::keep_group_mismatch [read_text [file join $cases cells.spice]] pnp]
    list [line_of $text lewt_bias_core X0] [string match {*mult=1e12} [line_of $text lewt_bias_core X2]] \
        [string match {*mult=1e12} [line_of $text lewt_bias_core X1]] [line_of $text lewt_bias_core C0]
} -result {{X0 VSSA VSSA a sky130_fd_pr__pnp_05v5_W3p40L3p40} 1 1 {C0 vbp VSSA 1.5f}}

test datasheet-6.5 {an unknown group fails} -body {
    datasheet::keep_group_mismatch [read_text [file join $cases cells.spice]] mirrors
} -returnCodes error -result {no group 'mirrors'}

test datasheet-6.6 {an instance that is not a kit device fails} -body {
    datasheet::instances [list ".subckt top a b" "X1 a b lewt_bias_core" ".ends"]
} -returnCodes error -result {instance 'X1' of top is not a kit device}

test datasheet-6.7 {a census short of the drawn counts fails} -body {
    datasheet::group_census [cells_lines]
} -returnCodes error -result {group pnp has 1 instances, 9 expected}

# ------------------------------------------------------------------------------
# Group decks
# ------------------------------------------------------------------------------

set deck ".option seed=7 \n.param MC_MM_SWITCH=1\n.csparam mismatch_run = {MC_MM_SWITCH}\n.control\nforeach supply 1.8 1.62 1.98\nend\n.endc\n"

test datasheet-7.1 {a group deck is the sample's own deck} -body {
    expr {[datasheet::group_deck $deck 7] eq $deck}
} -result 1

test datasheet-7.2 {a deck of another seed fails} -body {
    datasheet::group_deck $deck 17
} -returnCodes error -result {deck is not seed 17}

test datasheet-7.3 {a deck without mismatch fails} -body {
    datasheet::group_deck [string map {SWITCH=1 SWITCH=0} $deck] 7
} -returnCodes error -result {deck has its mismatch switched off}

test datasheet-7.4 {a deck without the sample switch fails} -body {
    datasheet::group_deck [string map {".csparam mismatch_run" ".csparam other"} $deck] 7
} -returnCodes error -result {deck has no line '.csparam mismatch_run = {MC_MM_SWITCH}'}

test datasheet-7.5 {a curve deck takes the full branch at 1.8 V only} -body {
    datasheet::curve_deck $deck 7
} -result ".option seed=7 \n.param MC_MM_SWITCH=1\n.csparam mismatch_run = 0\n.control\nforeach supply 1.8\nend\n.endc\n"

test datasheet-7.6 {a curve deck with another sweep fails} -body {
    datasheet::curve_deck [string map {"1.8 1.62 1.98" "1.8 1.62"} $deck] 7
} -returnCodes error -result {deck has no line 'foreach supply 1.8 1.62 1.98'}

test datasheet-7.7 {a sample folder gives its seven points at 1.8 V} -body {
    set rows [dict get [datasheet::ratios [file join $root tests cases frontend sample_rising] 1.8] 1.8]
    list [lmap row $rows { lindex $row 0 }] \
        [format_list [datasheet::errors_at [file join $root tests cases frontend sample_rising] {-40 85}]]
} -result {{-40.0 -20.0 0.0 25.0 30.0 60.0 85.0} {-1.3301 1.1699}}

test datasheet-7.8 {a sample folder holds no other supply} -body {
    datasheet::ratios [file join $root tests cases frontend sample_rising]
} -returnCodes error -match glob -result {*holds a mismatch sample, 1.8 V only}

# ------------------------------------------------------------------------------
# Trim modes
# ------------------------------------------------------------------------------

# A signoff sim out folder at tt: the ideal front end, and two samples with
# +2 and -2 percent of gain
proc trim_out {} {
    set out [makeDirectory trim_out_[incr ::trim_outs]]
    set cases [file join $::root tests cases frontend]
    foreach {name case} {tt ideal tt_sample_1 sample_rising tt_sample_2 sample_falling} {
        set folder [file join $out spec frontend_dc $name]
        file mkdir $folder
        foreach path [glob [file join $cases $case *.txt]] { file copy $path $folder }
    }
    return $out
}

test datasheet-7.9 {trim summary: the one-point sigma of two samples 2.68 C apart at -40 C, the two-point sigma near zero} -body {
    set out [trim_out]
    set rows [datasheet::trim_summary $out [file join $out work] tt 2]
    set one [lsearch -inline -index 0 $rows one_point]
    set two [lsearch -inline -index 0 $rows two_point_curved]
    list [lrange $one 0 1] [expr {[lindex $one 3] > 1.75 && [lindex $one 3] < 2.05}] \
        [expr {[lindex $one 2] < 0.1}] [expr {[lindex $two 5] < 0.15}]
} -result {{one_point tt} 1 1 1}

test datasheet-7.10 {trim summary without a sample folder fails} -body {
    set out [trim_out]
    datasheet::trim_summary $out [file join $out work] tt 3
} -returnCodes error -match glob -result {no run folder *tt_sample_3}

# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

# White density d (A/sqrt(Hz)) over a wide span, whose charge noise over tc
# is d sqrt(tc / 2)
proc white {density} {
    list [list 1e-3 $density] [list 1e7 $density]
}

test datasheet-8.1 {white current noise integrates to d sqrt(tc / 2)} -body {
    format %.4e [datasheet::charge_noise [white 1e-12] 4.096e-3]
} -result 4.5255e-14

test datasheet-8.2 {twice the density doubles the charge, four times the span halves it} -body {
    list [format %.4e [datasheet::charge_noise [white 2e-12] 4.096e-3]] \
        [format %.4e [datasheet::charge_noise [white 1e-12] 1.024e-3]]
} -result {9.0510e-14 2.2627e-14}

test datasheet-8.3 {log-log interpolation of a flicker slope} -body {
    format %.3e [datasheet::density_at {{1 1e-10} {100 1e-12}} 10]
} -result 1.000e-11

test datasheet-8.4 {equal currents and densities, 4096 cycles of 1 us} -body {
    format %.4e [dict get [datasheet::conversion_noise [white 1e-12] [white 1e-12] 0.5e-6 0.5e-6 4096 1e-6] sigma_c]
} -result 7.1219e-03

test datasheet-8.5 {I_TEMP noise counts in the periods whose bit is 0} -body {
    list [format %.4e [dict get [datasheet::conversion_noise [white 1e-12] [white 1e-18] 0.3e-6 0.7e-6 4096 1e-6] sigma_c]] \
        [format %.4e [dict get [datasheet::conversion_noise [white 1e-18] [white 1e-12] 0.3e-6 0.7e-6 4096 1e-6] sigma_c]]
} -result {5.9586e-03 3.9008e-03}

test datasheet-8.6 {a spectrum with a zero density fails} -body {
    datasheet::charge_noise {{1 1e-12} {10 0}} 4.096e-3
} -returnCodes error -match glob -result {spectrum point * is not positive}

test datasheet-8.7 {a spectrum of one point fails} -body {
    datasheet::charge_noise {{1 1e-12}} 4.096e-3
} -returnCodes error -result {spectrum of 1 points}

set frontend_deck "* run at tt\n.param vdd=1.8\nvbit bit_d 0 0\nvsense vg vgx 0\n.save i(vsense)\n.control\ndc temp -40 85 5\n.endc\n.end\n"

test datasheet-8.8 {noise deck holds the bit and drops the sweeps} -body {
    set deck [datasheet::noise_deck $frontend_deck 1.8]
    list [regexp -line {^alter vbit dc = 1.8$} $deck] [regexp {dc temp|\.save} $deck] \
        [regexp -line {^noise v\(nsense\) vnoise } $deck] [llength [regexp -all -inline -line {^\.end$} $deck]]
} -result {1 0 1 1}

test datasheet-8.9 {a deck without the bit source fails} -body {
    datasheet::noise_deck [string map {vbit vbits} $frontend_deck] 0
} -returnCodes error -result {deck has no line matching '^vbit\s'}

cleanupTests
