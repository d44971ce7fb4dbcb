# ------------------------------------------------------------------------------
# bias_ac.tcl  smallest phase margin of the bias core loops
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] loopgain.tcl]

proc bias_ac {folder} {
    set worst {}
    foreach loop {vbp vbv} {
        set result [loopgain::measure [file join $folder bias_loop_$loop.txt]]
        set margin [dict get $result phase_margin_deg]
        puts [format "loop %s: %.2f deg at %.4e Hz" $loop $margin [dict get $result unity_gain_hz]]
        if {$worst eq {} || $margin < $worst} { set worst $margin }
    }
    puts [format "phase_margin_deg = %.2f" $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {bias_ac $::env(SIGNOFF_DIR)} message]} {
        puts stderr "bias_ac: $message"
        exit 1
    }
}
