# ------------------------------------------------------------------------------
# startup.tcl  bias current error after the supply ramps
# ------------------------------------------------------------------------------

# Reads lines "op|fast|slow I_TEMP I_VBE" and returns the largest deviation of
# either current from the operating point, in percent.
proc startup_error {path {low 0.25e-6} {high 1.2e-6}} {
    if {![file readable $path]} { error "missing data file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    foreach line [split [string trim $text] "\n"] {
        if {[llength $line] != 3} { error "garbled line '$line' in $path" }
        lassign $line name itemp ivbe
        foreach value [list $itemp $ivbe] {
            if {![string is double -strict $value]} { error "garbled value '$value' in $path" }
        }
        set current($name) [list $itemp $ivbe]
    }
    foreach name {op fast slow} {
        if {![info exists current($name)]} { error "no '$name' line in $path" }
    }

    # the reference itself must be the running state, never the zero state
    foreach value $current(op) {
        if {abs($value) < $low || abs($value) > $high} {
            error "operating point current $value A is off its operating value"
        }
    }

    set worst 0.0
    foreach name {fast slow} {
        foreach value $current($name) reference $current(op) {
            set error [expr {100.0 * abs($value - $reference) / abs($reference)}]
            if {$error > $worst} { set worst $error }
        }
    }
    return $worst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {startup_error [file join $::env(SIGNOFF_DIR) startup_op.txt]} result]} {
        puts stderr "startup: $result"
        exit 1
    }
    puts [format "bias_error_pct = %.4f" $result]
}
