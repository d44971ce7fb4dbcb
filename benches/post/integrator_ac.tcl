# ------------------------------------------------------------------------------
# integrator_ac.tcl  phase margin of the integrator loop
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] loopgain.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
exit [loopgain::main [list [file join $::env(SIGNOFF_DIR) integrator_loop.txt]]]
