# ------------------------------------------------------------------------------
# departure.tcl  converted ratio less the DC ratio, residue-corrected
# Read from the channel bench's files by its post, benches/post/channel.tcl
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] long_conversion.tcl]

namespace eval departure {
    variable cycles 128
}

proc departure::read_values {path} {
    lewt::read_values $path {i_temp i_vbe result ready half run_start}
}

# Residue-corrected balance of periods 2 to about 128 of one conversion, as a
# dict of the balance's fields, the window's last edge and the departure of
# the converted ratio from the DC ratio (per period)
proc departure::measure {folder} {
    variable cycles
    set values [read_values [file join $folder channel_dc.txt]]
    set half [dict get $values half]
    if {[dict get $values ready] < $half} { error "ready never rose" }

    # DC ratio from the bench copy, as the channel bench takes it
    lassign [long::ratio_of [dict get $values i_temp] [dict get $values i_vbe]] mu i_ref

    set data [long::edges [file join $folder channel_wave.txt] $half [dict get $values run_start]]
    set bits [dict get $data bits]
    if {[llength $bits] != $cycles} { error "[llength $bits] bits sampled in run, $cycles expected" }
    set ones 0
    foreach bit $bits { incr ones $bit }
    set result [expr {int(round([dict get $values result]))}]
    if {$result != $ones} { error "logic result $result differs from the $ones ones on bit" }

    set last [long::window_end $data 1 [expr {$cycles - 1}]]
    set out [long::balance $data 1 $last $mu $i_ref]
    dict set out last $last
    dict set out mu $mu
    dict set out departure [expr {[dict get $out balance] / [dict get $out periods]}]
    return $out
}

proc departure::report {folder} {
    set out [measure $folder]
    puts [format "dc ratio: %.5f" [dict get $out mu]]
    puts [format "window: edges 1 to %d, %d ones in %d periods, residue %+.4f count" \
        [dict get $out last] [dict get $out ones] [dict get $out periods] [dict get $out residue]]
    puts [format "balance_counts = %.4f" [dict get $out balance]]
    puts [format "departure_ppm = %.1f" [expr {1e6 * [dict get $out departure]}]]
    puts [format "departure_c = %.4f" [expr {$lewt::scale_a * [dict get $out departure]}]]
}
