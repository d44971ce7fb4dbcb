# ------------------------------------------------------------------------------
# test_frontend_dc.tcl  known answers of the front-end error measurement
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post frontend_dc.tcl]
source [file join $root tests helpers.tcl]
scratch_folder tests
set cases [file join $root tests cases frontend]

proc figures {folder} {
    set text [capture frontend_dc $folder [makeDirectory work_[incr ::works]]]
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set out $name $value }
    }
    return $out
}



# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test ideal {an exact ratio reads every temperature with no error} -body {
    set f [figures [file join $cases ideal]]
    list [dict get $f inaccuracy_c] [expr {abs([dict get $f untrimmed_error_c])}]
} -result {0.0000 0.0}

test low_supply {a 2 C shift at 1.62 V alone is the worst error} -body {
    dict get [figures [file join $cases low_supply]] inaccuracy_c
} -result 2.0000

test high_supply {a -2.5 C shift at 1.98 V alone is the worst error} -body {
    dict get [figures [file join $cases high_supply]] inaccuracy_c
} -result 2.5000

test offset {a 3 C offset is removed by a 19-count trim word} -body {
    set f [figures [file join $cases offset]]
    set residual [format %.4f [expr {3.0 - 19 * $lewt::scale_a / 4096}]]
    list [dict get $f untrimmed_error_c] [dict get $f trimmed_error_m40_c] [expr {[dict get $f trimmed_error_m40_c] == $residual}]
} -result {3.0000 0.0099 1}

test gain {a 2 percent gain error gives -1.34 C at -40 C and 1.16 C at 85 C} -body {
    set f [figures [file join $cases gain]]
    list [dict get $f trimmed_error_m40_c] [dict get $f trimmed_error_p85_c] \
        [dict get $f inaccuracy_c] [dict get $f inaccuracy_0_70_c]
} -result {-1.3400 1.1600 1.3400 0.8600}

# ------------------------------------------------------------------------------
# Mismatch samples, 1.8 V at four temperatures
# ------------------------------------------------------------------------------

test sample_rising {a sample with a 3 C offset and a 2 percent gain} -body {
    set f [figures [file join $cases sample_rising]]
    list [dict get $f trimmed_error_m40_c] [dict get $f trimmed_error_p85_c] \
        [dict get $f untrimmed_error_c] [dict exists $f inaccuracy_c]
} -result {-1.3301 1.1699 3.0000 0}

test sample_falling {the opposite gain swaps the signs at -40 and 85 C} -body {
    set f [figures [file join $cases sample_falling]]
    list [dict get $f trimmed_error_m40_c] [dict get $f trimmed_error_p85_c]
} -result {1.3499 -1.1501}

test sample_missing {a sample without its 25 and 30 C points fails} -body {
    frontend_dc [variant sample_rising sample_vbe_middle.txt delete]
} -returnCodes error -match glob -result {missing data file*sample_vbe_middle.txt}

test sample_garbled {a garbled sample field fails} -body {
    frontend_dc [variant sample_rising sample_temp_cold.txt {{text} {string map {e-07 x-07} $text}}]
} -returnCodes error -match glob -result {garbled field*}

test sample_temperatures {a sample at other temperatures fails} -body {
    set shifted {{text} {string map {2.50000000e+01 2.00000000e+01} $text}}
    set folder [variant sample_rising sample_temp_middle.txt $shifted]
    write_text [file join $folder sample_vbe_middle.txt] \
        [apply $shifted [read_text [file join $folder sample_vbe_middle.txt]]]
    frontend_dc $folder
} -returnCodes error -result {sample sweep at -40.0 -20.0 0.0 20.0 30.0 60.0 85.0 C, not -40, -20, 0, 25, 30, 60 and 85 C}

test sample_beside_sweep {full sweeps are read even beside sample files} -body {
    set folder [variant gain sweep_1.8_temp.txt {{text} {set text}}]
    foreach path [glob [file join $cases sample_rising *.txt]] { file copy $path $folder }
    dict get [figures $folder] trimmed_error_m40_c
} -result -1.3400

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test missing_file {a missing sweep fails} -body {
    frontend_dc [variant ideal sweep_1.98_vbe.txt delete]
} -returnCodes error -match glob -result {missing data file*}

test garbled_file {a garbled field fails} -body {
    frontend_dc [variant ideal sweep_1.62_temp.txt {{text} {string map {e-07 x-07} $text}}]
} -returnCodes error -match glob -result {garbled field*}

test swapped_sign {I_VBE leaving the bank means a swapped steering state} -body {
    frontend_dc [variant ideal sweep_1.8_vbe.txt {{text} {string map {" -" "  "} $text}}]
} -returnCodes error -match glob -result {current of the wrong sign*}

test dead_core {a sweep at zero current is off the operating point} -body {
    frontend_dc [variant ideal sweep_1.8_temp.txt {{text} {regsub -all {e-07} $text {e-10}}}]
} -returnCodes error -match glob -result {I_TEMP = * is off its operating value}

test short_sweep {sweeps of unequal length fail} -body {
    frontend_dc [variant ideal sweep_1.62_vbe.txt {{text} {join [lrange [split $text "\n"] 0 end-3] "\n"}}]
} -returnCodes error -match glob -result {sweeps of different length}

cleanupTests
