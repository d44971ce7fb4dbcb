# ------------------------------------------------------------------------------
# helpers.tcl  shared procedures of the measurement tests
# ------------------------------------------------------------------------------

# Scratch folder outside the project, also tcltest's temporary folder
proc scratch_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base lewt_${name}_[pid]]
    file mkdir $folder
    ::tcltest::configure -tmpdir $folder
    return $folder
}

# Output that a command prints with puts, returned as text
proc capture {args} {
    rename ::puts ::real_puts
    proc ::puts {args} { append ::captured [lindex $args end] "\n" }
    set ::captured ""
    set code [catch {uplevel 1 $args} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$code} { error $message }
    return $::captured
}
