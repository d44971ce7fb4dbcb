# ------------------------------------------------------------------------------
# frontend_dc.tcl  trimmed temperature error from the front-end sweeps
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]
source [file join [file dirname [info script]] trim.tcl]

# Ratio rows of a mismatch sample, which sweeps only 1.8 V at -40, -20 and
# 0 C (the cold files), at 25 and 30 C (the middle files) and at 60 and 85 C
# (the warm files), in temperature order
proc sample_sweep {folder} {
    foreach state {temp vbe} {
        set rows($state) {}
        foreach part {cold middle warm} {
            set path [file join $folder sample_${state}_${part}.txt]
            lappend rows($state) {*}[lewt::read_table $path 3]
        }
        set rows($state) [lsort -real -index 0 $rows($state)]
    }
    set ratio [lewt::ratio $rows(temp) $rows(vbe)]
    lewt::check_currents $ratio
    set temps [lmap row $ratio {lindex $row 0}]
    if {$temps ne {-40.0 -20.0 0.0 25.0 30.0 60.0 85.0}} {
        error "sample sweep at $temps C, not -40, -20, 0, 25, 30, 60 and 85 C"
    }
    return $ratio
}

# trimmed errors at -40 and 85 C and the untrimmed error at 27 C, at 1.8 V
proc sample_errors {ratio} {
    set mu27 [lewt::at_temp $ratio 27.0]
    set word [lewt::trim_word $mu27]
    set errors {}
    foreach temp {-40.0 85.0} {
        lappend errors [expr {[lewt::trimmed_reading [lewt::at_temp $ratio $temp] $word] - $temp}]
    }
    return [list {*}$errors [expr {[lewt::reading $mu27] - 27.0}] $mu27 $word]
}

# The logic's trim runs leave their files in work, the run folder by default.
proc frontend_dc {folder {work {}}} {
    if {$work eq {}} { set work $folder }
    # a mismatch sample leaves the full sweeps out
    if {![file exists [file join $folder sweep_1.8_temp.txt]]
        && [file exists [file join $folder sample_temp_cold.txt]]} {
        set ratio [sample_sweep $folder]
        lassign [sample_errors $ratio] at_m40 at_p85 untrimmed mu27 word
        puts [format "mu at -40, 27 and 85 C (1.8 V): %.5f %.5f %.5f" \
            [lewt::at_temp $ratio -40.0] $mu27 [lewt::at_temp $ratio 85.0]]
        puts "trim word: $word, mismatch sample at 1.8 V only"
        puts [format "trimmed_error_m40_c = %.4f" $at_m40]
        puts [format "trimmed_error_p85_c = %.4f" $at_p85]
        puts [format "untrimmed_error_c = %.4f" $untrimmed]

        set errors [trim::errors [trim::run $work [dict create 1.8 $ratio]]]
        trim::print_table $errors
        foreach temp $trim::judged_temps {
            if {$temp == $trim::first_temp || $temp == $trim::second_temp} continue
            puts [format "two_point_error_%s_c = %.4f" [trim::temp_name $temp] \
                [dict get $errors two_point_curved 1.8 $temp]]
        }
        return
    }

    set supplies {1.8 1.62 1.98}

    # ratio per supply
    foreach supply $supplies {
        set ratio($supply) [lewt::sweep $folder $supply]
    }

    # one-point trim at 27 C and 1.8 V
    set mu27 [lewt::at_temp $ratio(1.8) 27.0]
    set word [lewt::trim_word $mu27]
    set untrimmed [expr {[lewt::reading $mu27] - 27.0}]

    # error over temperature at every supply
    set worst 0.0
    set worst_0_70 0.0
    set worst_at {}
    foreach supply $supplies {
        set errors {}
        foreach row $ratio($supply) {
            lassign $row temp mu
            set error [expr {[lewt::trimmed_reading $mu $word] - $temp}]
            lappend errors [list $temp $error]
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
                set worst_at "$temp C, $supply V"
            }
            if {$temp >= 0 && $temp <= 70 && abs($error) > $worst_0_70} {
                set worst_0_70 [expr {abs($error)}]
            }
        }
        set error_rows($supply) $errors
    }
    set at_m40 [lewt::at_temp $error_rows(1.8) -40.0]
    set at_p85 [lewt::at_temp $error_rows(1.8) 85.0]

    puts [format "mu at -40, 27 and 85 C (1.8 V): %.5f %.5f %.5f" \
        [lewt::at_temp $ratio(1.8) -40.0] $mu27 [lewt::at_temp $ratio(1.8) 85.0]]
    puts "trim word: $word, worst error at $worst_at"
    puts [format "inaccuracy_c = %.4f" $worst]
    puts [format "inaccuracy_0_70_c = %.4f" $worst_0_70]
    puts [format "trimmed_error_m40_c = %.4f" $at_m40]
    puts [format "trimmed_error_p85_c = %.4f" $at_p85]
    puts [format "untrimmed_error_c = %.4f" $untrimmed]

    # trim modes through the logic
    set errors [trim::errors [trim::run $work [array get ratio]]]
    trim::print_table $errors
    puts [format "curved_inaccuracy_c = %.4f" [trim::worst $errors one_point_curved]]
    puts [format "two_point_inaccuracy_c = %.4f" [trim::worst $errors two_point_curved]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {frontend_dc $::env(SIGNOFF_DIR)} message]} {
        puts stderr "frontend_dc: $message"
        exit 1
    }
}
