# ------------------------------------------------------------------------------
# frontend_dc.tcl  trimmed temperature error from the front-end sweeps
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lewt.tcl]

proc frontend_dc {folder} {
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
