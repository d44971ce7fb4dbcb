# ------------------------------------------------------------------------------
# channel.tcl  count error, active current and departure of one conversion
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] departure.tcl]

namespace eval channel {
    variable cycles 128

    # nominal bank currents at tt, 1.8 V, 27 C, and I_VBE's slope (A/K)
    variable itemp_27 0.515e-6
    variable ivbe_27 0.483e-6
    variable ivbe_slope -1.6e-9
    variable window 0.2

    # clock period and length of the start charge pulse
    variable period 1e-6
    variable charge_width 200e-9
}

proc channel::read_values {path} {
    lewt::read_values $path {i_temp i_vbe i_supply result ready half run_start charge_start}
}

# Bits as the logic takes them: at each falling clock edge with run high.
# Returns the number of samples and of ones; a bit between the rails fails.
proc channel::sample_bits {rows half} {
    set samples 0
    set ones 0
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            lassign $previous t0 clk0 run0 bit0
            lassign $row t1 clk1 run1 bit1
            if {$clk0 >= $half && $clk1 < $half} {
                set k [expr {($clk0 - $half) / ($clk0 - $clk1)}]
                set run [expr {$run0 + $k * ($run1 - $run0)}]
                set bit [expr {$bit0 + $k * ($bit1 - $bit0)}]
                if {$run > $half} {
                    if {$bit > 0.2 * $half && $bit < 1.8 * $half} {
                        error [format "bit at %.4g V at %.4g s is not at a rail" $bit $t1]
                    }
                    incr samples
                    if {$bit > $half} { incr ones }
                }
            }
        }
        set previous $row
    }
    return [list $samples $ones]
}

proc channel::measure {folder temp} {
    variable cycles
    variable itemp_27
    variable ivbe_27
    variable ivbe_slope
    variable window
    variable period
    variable charge_width

    set values [read_values [file join $folder channel_dc.txt]]
    set half [dict get $values half]
    if {[dict get $values ready] < $half} { error "ready never rose" }

    # the start charge must land between reset release and the first decision
    set run_start [dict get $values run_start]
    set charge_start [dict get $values charge_start]
    if {$charge_start <= $run_start || $charge_start + $charge_width > $run_start + $period} {
        error [format "start charge at %.4g s is outside the first cycle after run rises at %.4g s" \
            $charge_start $run_start]
    }

    # DC ratio from the bench copy, whose sense source sees I_TEMP enter its
    # virtual ground and I_VBE leave it, with both near their nominal values
    set itemp [dict get $values i_temp]
    set ivbe [dict get $values i_vbe]
    if {$itemp <= 0 || $ivbe >= 0} {
        error [format "copy currents of the wrong sign (I_TEMP %.4g A, I_VBE %.4g A)" $itemp $ivbe]
    }
    set ivbe [expr {-$ivbe}]
    set itemp_nominal [expr {$itemp_27 * ($temp + 273.15) / 300.15}]
    set ivbe_nominal [expr {$ivbe_27 + $ivbe_slope * ($temp - 27.0)}]
    foreach {name value nominal} [list I_TEMP $itemp $itemp_nominal I_VBE $ivbe $ivbe_nominal] {
        if {abs($value / $nominal - 1.0) > $window} {
            error [format "%s = %.4g A is not within %.0f %% of %.4g A" $name $value [expr {100 * $window}] $nominal]
        }
    }
    set mu [expr {$itemp / ($itemp + $ivbe)}]

    # the logic's count must be the count of the bits it was given
    # time, clk, run, bit, out, vg
    set rows [lewt::read_table [file join $folder channel_wave.txt] 6]
    lassign [sample_bits $rows $half] samples ones
    if {$samples != $cycles} { error "$samples bits sampled in the run window, $cycles expected" }
    set result [expr {int(round([dict get $values result]))}]
    if {$result != $ones} { error "logic result $result differs from the $ones ones on bit" }

    puts [format "dc ratio: %.5f (I_TEMP %.4g A, I_VBE %.4g A)" $mu $itemp $ivbe]
    puts [format "ones: %d of %d, reads %.2f C" $ones $cycles [lewt::reading [expr {double($ones) / $cycles}]]]
    puts [format "count_error = %.4f" [expr {$ones - $cycles * $mu}]]
    puts [format "active_current_ua = %.4f" [expr {-1e6 * [dict get $values i_supply]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set"
            exit 1
        }
    }
    if {[catch {
        channel::measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_TEMP)
        departure::report $::env(SIGNOFF_DIR)
    } message]} {
        puts stderr "channel: $message"
        exit 1
    }
}
