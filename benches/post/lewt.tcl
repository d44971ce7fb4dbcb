# ------------------------------------------------------------------------------
# lewt.tcl  LEWT measurement procedures for bench post-processing
# ------------------------------------------------------------------------------

namespace eval lewt {
    # product scale, T = A * mu + B, fitted to tt at 1.8 V (frontend_dc)
    variable scale_a 644.6
    variable scale_b -302.0

    # trim word counts a 4096-cycle conversion
    variable trim_cycles 4096
    variable trim_temp 27.0
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

# Reads "name value" lines into a dict. A missing file, a garbled line or a
# missing name is an error.
proc lewt::read_values {path names} {
    if {![file readable $path]} { error "missing data file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split [string trim $text] "\n"] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "garbled line '$line' in $path"
        }
        dict set values [lindex $line 0] [expr {double([lindex $line 1])}]
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "no '$name' in $path" }
    }
    return $values
}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a list of rows, each a list of numbers. Any missing file, empty
# table, short row or non-numeric field is an error.
proc lewt::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set header 1
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$header} {
            set header 0
            if {![string is double -strict [lindex $line 0]]} continue
        }
        set row {}
        foreach field $line {
            if {![string is double -strict $field]} {
                error "garbled field '$field' in $path"
            }
            lappend row [expr {double($field)}]
        }
        if {$columns > 0 && [llength $row] != $columns} {
            error "row of [llength $row] fields, $columns expected, in $path"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "no data rows in $path"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Ratio and temperature
# ------------------------------------------------------------------------------

# mu = I_TEMP / (I_TEMP + I_VBE) from the two steering states, taken as
# magnitudes because I_TEMP leaves the bank and I_VBE enters it.
proc lewt::ratio {temp_rows vbe_rows} {
    if {[llength $temp_rows] != [llength $vbe_rows]} {
        error "sweeps of different length"
    }
    set out {}
    foreach a $temp_rows b $vbe_rows {
        lassign $a temp itemp
        lassign $b temp_b ivbe
        if {abs($temp - $temp_b) > 1e-6} {
            error "sweeps at different temperatures ($temp, $temp_b)"
        }
        if {$itemp <= 0 || $ivbe >= 0} {
            error "current of the wrong sign at $temp C (I_TEMP $itemp, I_VBE $ivbe)"
        }
        set itemp [expr {abs($itemp)}]
        set ivbe [expr {abs($ivbe)}]
        lappend out [list $temp [expr {$itemp / ($itemp + $ivbe)}] $itemp $ivbe]
    }
    return $out
}

# Ratio rows {temp mu i_temp i_vbe} of one supply's front-end sweeps in a
# frontend_dc run folder, with every point at its operating currents
proc lewt::sweep {folder supply} {
    set temp_rows [read_table [file join $folder sweep_${supply}_temp.txt] 3]
    set vbe_rows [read_table [file join $folder sweep_${supply}_vbe.txt] 3]
    set rows [ratio $temp_rows $vbe_rows]
    check_currents $rows
    return $rows
}

# Linear interpolation of column 1 of a (temp, value) list at one temperature.
proc lewt::at_temp {rows temp} {
    set previous {}
    foreach row $rows {
        lassign $row t v
        if {abs($t - $temp) < 1e-9} { return $v }
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {($t0 - $temp) * ($t - $temp) < 0} {
                return [expr {$v0 + ($v - $v0) * ($temp - $t0) / ($t - $t0)}]
            }
        }
        set previous $row
    }
    error "temperature $temp C outside the sweep"
}

proc lewt::reading {mu} {
    variable scale_a
    variable scale_b
    return [expr {$scale_a * $mu + $scale_b}]
}

# Integer trim word that makes a 4096-cycle conversion read trim_temp at mu27.
proc lewt::trim_word {mu27} {
    return [expr {round([trim_offset $mu27])}]
}

# The same offset in counts, unrounded: an exact trim
proc lewt::trim_offset {mu27} {
    variable scale_a
    variable scale_b
    variable trim_cycles
    variable trim_temp
    set ideal [expr {($trim_temp - $scale_b) / $scale_a}]
    return [expr {$trim_cycles * ($mu27 - $ideal)}]
}

# Temperature read from mu after the trim word is subtracted.
proc lewt::trimmed_reading {mu word} {
    variable trim_cycles
    return [reading [expr {$mu - double($word) / $trim_cycles}]]
}

# ------------------------------------------------------------------------------
# Operating point guard
# ------------------------------------------------------------------------------

# A point whose currents are off their operating values means the core did not
# start or a branch is out of headroom, so no figure may be printed from it.
proc lewt::check_currents {ratio_rows {low 0.25e-6} {high 1.2e-6}} {
    foreach row $ratio_rows {
        lassign $row temp mu itemp ivbe
        foreach {name value} [list I_TEMP $itemp I_VBE $ivbe] {
            if {$value < $low || $value > $high} {
                error "$name = $value A at $temp C is off its operating value"
            }
        }
    }
}
