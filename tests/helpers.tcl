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

# Whole text of a file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy of a case folder under ::cases, with one file edited by a lambda on
# its text, or deleted
proc variant {case file edit} {
    set folder [makeDirectory variant_[incr ::variants]]
    foreach path [glob [file join $::cases $case *.txt]] { file copy -force $path $folder }
    set path [file join $folder $file]
    if {$edit eq "delete"} {
        file delete $path
    } else {
        write_text $path [apply $edit [read_text $path]]
    }
    return $folder
}
