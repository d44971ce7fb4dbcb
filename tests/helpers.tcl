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

# Output that a command prints with puts to stdout, returned as text. Writes
# to files go through.
proc capture {args} {
    rename ::puts ::real_puts
    proc ::puts {args} {
        set words [llength $args]
        set to_file [expr {$words == 3 || ($words == 2 && [lindex $args 0] ne "-nonewline")}]
        if {$to_file && [lindex $args end-1] ne "stdout"} { return [::real_puts {*}$args] }
        append ::captured [lindex $args end] "\n"
    }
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

# Front-end sweep tables, as the deck writes them, of I_TEMP and I_VBE at the given temperatures, for an ideal
# ratio plus a reading offset (C) and a gain term (C per C about 27 C)
proc sweep_tables {temps shift gain} {
    set temp_text " temp-sweep      i(vsense)       v(vcm)\n"
    set vbe_text $temp_text
    foreach temp $temps {
        set reading [expr {$temp + $shift + $gain * ($temp - 27.0)}]
        set mu [expr {($reading - $lewt::scale_b) / $lewt::scale_a}]
        set itemp [expr {0.5e-6 * ($temp + 273.15) / 300.15}]
        set ivbe [expr {$itemp * (1.0 - $mu) / $mu}]
        append temp_text [format "%.8e  %.8e  %.8e\n" $temp $itemp 0.62]
        append vbe_text [format "%.8e  %.8e  %.8e\n" $temp [expr {-$ivbe}] 0.62]
    }
    return [list temp $temp_text vbe $vbe_text]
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

# wrdata rows {time clk run bit out vg} of a 1 MHz clock rising at 0.5 us
# plus whole microseconds. run rises 3 ns after the edge at 2.5 us. The bit
# of each period moves 75 ns after its rising edge, and v_int (out - vg)
# steps by steps(k) across edge k, with vg held at 0.6 V.
proc long_wave {path bits steps {vdd 1.8}} {
    set rows {}
    set v_int 0.1
    set k 0
    set bit 0
    set start 2.5e-6
    lappend rows [list 0.0 0.0 0.0 0.0 [expr {0.6 + $v_int}] 0.6]
    for {set cycle 0} {$cycle < 2} {incr cycle} {
        set edge [expr {0.5e-6 + $cycle * 1e-6}]
        lappend rows [list [expr {$edge - 1e-9}] 0.0 0.0 0.0 [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge + 1e-9}] $vdd 0.0 0.0 [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge + 499e-9}] $vdd 0.0 0.0 [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge + 501e-9}] 0.0 0.0 0.0 [expr {0.6 + $v_int}] 0.6]
    }
    foreach next $bits step $steps {
        set edge [expr {$start + $k * 1e-6}]
        set run [expr {$next eq {} ? 0.0 : $vdd}]
        lappend rows [list [expr {$edge - 10e-9}] 0.0 [expr {$k ? $run : 0.0}] [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge - 1e-9}] 0.0 [expr {$k ? $run : 0.0}] [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        set v_int [expr {$v_int + $step}]
        lappend rows [list [expr {$edge + 1e-9}] $vdd [expr {$k ? $run : 0.0}] [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge + 5e-9}] $vdd $run [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        if {$next ne {}} { set bit $next }
        lappend rows [list [expr {$edge + 76e-9}] $vdd $run [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge + 499e-9}] $vdd $run [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        lappend rows [list [expr {$edge + 501e-9}] 0.0 $run [expr {$bit * $vdd}] [expr {0.6 + $v_int}] 0.6]
        incr k
    }
    write_text $path [join [lmap row $rows {join $row " "}] "\n"]\n
    return [expr {$start + 3e-9}]
}
