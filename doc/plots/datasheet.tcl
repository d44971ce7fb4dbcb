# ------------------------------------------------------------------------------
# datasheet.tcl  datasheet tables from the bench runs
# ------------------------------------------------------------------------------

set datasheet_posts [file join [file dirname [file normalize [info script]]] .. .. benches post]
source [file join $datasheet_posts lewt.tcl]
source [file join $datasheet_posts frontend_dc.tcl]
source [file join $datasheet_posts transfer.tcl]
source [file join $datasheet_posts wakeup.tcl]
source [file join $datasheet_posts trim.tcl]

namespace eval datasheet {
    variable supplies {1.8 1.62 1.98}
    variable corners  {tt ss_cold ff_hot}

    # ratio from the design, LEWT architecture section 1
    variable architecture_mu {-40 0.36 27 0.47 85 0.56}

    # A mismatch sample's run.sp takes its short branch on this line. The
    # curves of the mismatch plot need the full sweep at 1.8 V instead.
    variable sample_switch ".csparam mismatch_run = {MC_MM_SWITCH}"
    variable curve_switch  ".csparam mismatch_run = 0"
    variable deck_sweep    "foreach supply 1.8 1.62 1.98"
    variable curve_sweep   "foreach supply 1.8"

    # A subcircuit parameter of the kit's devices that only divides their
    # mismatch terms. An instance given this value keeps its device and
    # loses its mismatch.
    variable no_mismatch_mult 1e12

    # Groups of the mismatch contribution table, in the table's order
    variable group_names {
        pnp        "pnp Q1 and Q8"
        pnp_vbe    "pnp Q2 (VBE branch)"
        resistors  "R1 and R2, with dummies"
        core       "core mirror M1 to M4, cascodes and dummies"
        bank       "bank copies MT and MV, cascodes and dummies"
        return     "NMOS return NR1 and NR2, with dummies"
        amplifier  "loop amplifier input pairs and loads"
        other      "everything else"
    }

    # Extracted instances are renamed, so a group is found by cell, model,
    # W and L (um, empty for any) and terminals. A terminal condition pairs a
    # node position with the nets it may take: "ds" is either channel end,
    # "all" every node.
    variable group_rules {
        {pnp       lewt_bias_core   pnp_05v5_W3p40L3p40 {}  {}    {2 {a c}}}
        {pnp_vbe   lewt_bias_core   pnp_05v5_W3p40L3p40 {}  {}    {2 d}}
        {resistors lewt_bias_core   res_high_po_1p41    {}  155.1 {}}
        {core      lewt_bias_core   pfet_01v8           4   16    {1 {vbp vbv} ds {s1 s2 s3 s4}}}
        {core      lewt_bias_core   pfet_01v8           4   1     {1 vcp ds {s1 s2 s3 s4}}}
        {core      lewt_bias_core   pfet_01v8           4   16    {all VDDA}}
        {amplifier lewt_bias_core   nfet_01v8_lvt       {}  {}    {}}
        {amplifier lewt_bias_core   pfet_01v8_lvt       {}  {}    {}}
        {amplifier lewt_bias_core   nfet_01v8           4   20    {1 nm1}}
        {amplifier lewt_bias_core   nfet_01v8           4   1     {1 vnc}}
        {amplifier lewt_bias_core   nfet_01v8           2   10    {1 nm2}}
        {bank      lewt_mirror_bank pfet_01v8           4   16    {1 {vbp vbv} ds {st sv}}}
        {bank      lewt_mirror_bank pfet_01v8           4   1     {1 vcp ds {st sv}}}
        {bank      lewt_mirror_bank pfet_01v8           4   {}    {all VDDA}}
        {return    lewt_mirror_bank nfet_01v8           2   20    {1 hv}}
        {return    lewt_mirror_bank nfet_01v8           2   20    {all VSSA}}
    }

    # instance count of each group in the drawn cells
    variable group_counts {
        pnp 9 pnp_vbe 1 resistors 43 core 18 bank 12 return 6 amplifier 28
    }
}

# ==============================================================================
# Statistics
# ==============================================================================

# Standard deviation with n - 1, as sign-off takes it over samples
proc datasheet::sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "sigma of $count values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc datasheet::rss {values} {
    if {[llength $values] == 0} { error "root-sum-square of no values" }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# ==============================================================================
# Front end
# ==============================================================================

# Ratio rows {temp mu itemp ivbe} of each supply swept in a frontend_dc folder
proc datasheet::ratios {folder {only {}}} {
    variable supplies
    if {$only eq {}} { set only $supplies }
    set out {}

    # a mismatch sample's folder holds 1.8 V at seven temperatures only
    if {![file exists [file join $folder sweep_1.8_temp.txt]]
        && [file exists [file join $folder sample_temp_cold.txt]]} {
        if {$only ne {1.8}} { error "$folder holds a mismatch sample, 1.8 V only" }
        return [dict create 1.8 [sample_sweep $folder]]
    }
    foreach supply $only {
        dict set out $supply [lewt::sweep $folder $supply]
    }
    return $out
}

# Trim at 27 C and 1.8 V, then the error of every point at every supply.
# Returns a dict with word, untrimmed (C) and errors, a dict of
# {temp error} rows by supply.
proc datasheet::trimmed_errors {ratios} {
    if {![dict exists $ratios 1.8]} { error "no 1.8 V sweep to trim on" }
    set mu27 [lewt::at_temp [dict get $ratios 1.8] $lewt::trim_temp]
    set word [lewt::trim_word $mu27]
    set errors {}
    dict for {supply rows} $ratios {
        set list {}
        foreach row $rows {
            lassign $row temp mu
            lappend list [list $temp [expr {[lewt::trimmed_reading $mu $word] - $temp}]]
        }
        dict set errors $supply $list
    }
    return [dict create word $word \
        untrimmed [expr {[lewt::reading $mu27] - $lewt::trim_temp}] errors $errors]
}

# Trimmed error at 1.8 V at the given temperatures of one folder
proc datasheet::errors_at {folder temps} {
    set result [trimmed_errors [ratios $folder 1.8]]
    set rows [dict get $result errors 1.8]
    lmap temp $temps { lewt::at_temp $rows $temp }
}

# Error at 1.8 V with the reading at 27 C set exactly to 27 C, without the
# rounding of the trim word. The rounding alone spreads a trimmed error
# uniformly over one count (0.045 C sigma), which would enter every group of
# the contribution table again.
proc datasheet::exact_errors_at {folder temps} {
    set rows [dict get [ratios $folder 1.8] 1.8]
    set reading27 [lewt::reading [lewt::at_temp $rows $lewt::trim_temp]]
    lmap temp $temps {
        expr {[lewt::reading [lewt::at_temp $rows $temp]] - $reading27 + $lewt::trim_temp - $temp}
    }
}

# Largest difference over the seeds between the error of all devices and the
# nominal error plus every group's own move from it. Each argument is a list
# over seeds, groups a list of such lists.
proc datasheet::superposition {all nominal groups} {
    if {[llength $groups] == 0} { error "no groups" }
    set worst 0.0
    set seed 0
    foreach value $all {
        set sum $nominal
        foreach group $groups {
            if {[llength $group] != [llength $all]} { error "groups of unequal sample counts" }
            set sum [expr {$sum + [lindex $group $seed] - $nominal}]
        }
        set worst [expr {max($worst, abs($value - $sum))}]
        incr seed
    }
    return $worst
}

# ==============================================================================
# Transfer
# ==============================================================================

# Move of delta_mu from its value at 27 C, in C on the DC slope (per K).
# deltas is a dict of delta_mu by temperature.
proc datasheet::departures {deltas slope} {
    if {$slope <= 0} { error [format "DC slope %.4g per K is not positive" $slope] }
    if {![dict exists $deltas 27]} { error "no delta_mu at 27 C" }
    set reference [dict get $deltas 27]
    set out {}
    foreach temp [lsort -real [dict keys $deltas]] {
        dict set out $temp [expr {([dict get $deltas $temp] - $reference) / $slope}]
    }
    return $out
}

# Rows {temp departure delta_mu mu_dc} of one transfer run folder
proc datasheet::transfer_rows {folder} {
    foreach temp $transfer::temps {
        set result($temp) [transfer::at_temp $folder $temp]
        dict set deltas $temp [dict get $result($temp) delta]
    }
    set slope [expr {([dict get $result(85) mu_dc] - [dict get $result(-40) mu_dc]) / 125.0}]
    set rows {}
    dict for {temp departure} [departures $deltas $slope] {
        lappend rows [list $temp $departure [dict get $deltas $temp] [dict get $result($temp) mu_dc]]
    }
    return $rows
}

# ==============================================================================
# Wake-up
# ==============================================================================

# Time of the first rise of en through half its final value
proc datasheet::enable_edge {rows} {
    set half [expr {0.5 * [lindex $rows end 1]}]
    set previous {}
    foreach row $rows {
        lassign $row time en
        if {$previous ne {} && $previous <= $half && $en > $half} { return $time }
        set previous $en
    }
    error "no enable edge"
}

# Rows {time_us mu itemp_ua ivbe_ua} from the edge on, with the settling
# time (us) and final ratio of wakeup_settle
proc datasheet::wakeup_rows {folder} {
    set rows [lewt::read_table [file join $folder wakeup.txt] 4]
    lassign [wakeup_settle $rows] settle final
    set edge [enable_edge $rows]
    set out {}
    foreach row $rows {
        lassign $row time en itemp ivbe
        if {$time < $edge} continue
        set total [expr {abs($itemp) + abs($ivbe)}]
        set mu [expr {$total > 0 ? abs($itemp) / $total : 0.0}]
        lappend out [list [expr {1e6 * ($time - $edge)}] $mu [expr {1e6 * abs($itemp)}] [expr {1e6 * abs($ivbe)}]]
    }
    return [list $out $settle $final]
}

# ==============================================================================
# Model
# ==============================================================================

# Rows {vdd temp count reading_c error_c} of a model_4096.txt, whose first
# line must name exactly these columns
proc datasheet::model_rows {path} {
    set columns {vdd temp count reading_c error_c}
    if {![file readable $path]} { error "missing model table $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        error "header of $path is not '$columns'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 5} { error "row '$line' of $path has [llength $fields] fields, 5 expected" }
        foreach field $fields {
            if {![string is double -strict $field]} { error "garbled field '$field' in $path" }
        }
        lappend rows [lmap field $fields { expr {double($field)} }]
    }
    if {[llength $rows] < 2} { error "no data rows in $path" }
    return $rows
}

# ==============================================================================
# Noise estimate
# ==============================================================================

# Front-end deck of a frontend_dc run turned into a .noise of the current into
# vg with the bit held at level (V). The sense current drives a 1 ohm CCVS so
# that the output noise reads in A/sqrt(Hz).
proc datasheet::noise_deck {text level} {
    foreach pattern {{^vbit\s} {^vsense\s} {^\.control}} {
        if {![regexp -line $pattern $text]} { error "deck has no line matching '$pattern'" }
    }
    set kept {}
    set control 0
    foreach line [split $text "\n"] {
        if {[string match .control* $line]} { set control 1 }
        if {!$control && ![string match .save* $line] && [string trim $line] ne ".end"} {
            lappend kept $line
        }
        if {[string match .endc* $line]} { set control 0 }
    }
    lappend kept \
        "hsense    nsense 0      vsense 1" \
        "vnoise    nzin   0      dc 0 ac 1" \
        "rnoise    nzin   0      1k" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "alter vbit dc = $level" \
        "op" \
        "noise v(nsense) vnoise dec 20 0.1 1meg" \
        "setplot noise1" \
        "wrdata spectrum.txt onoise_spectrum" \
        ".endc" \
        ".end"
    return "[join $kept \n]\n"
}

# Log-log interpolation of a {f density} spectrum
proc datasheet::density_at {spectrum f} {
    set previous {}
    foreach row $spectrum {
        lassign $row f1 d1
        if {$f1 >= $f} {
            if {$previous eq {}} { return $d1 }
            lassign $previous f0 d0
            set k [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($d0) + $k * (log($d1) - log($d0)))}]
        }
        set previous $row
    }
    return [lindex $spectrum end 1]
}

# Charge noise (C rms) of a current of one-sided density spectrum (A/sqrt(Hz))
# integrated over tc, the integral of S(f) tc^2 sinc^2(pi f tc) over the
# spectrum's span. The sinc is followed exactly up to 64/tc and by its mean,
# 1 / (2 (pi f tc)^2), above.
proc datasheet::charge_noise {spectrum tc} {
    if {[llength $spectrum] < 2} { error "spectrum of [llength $spectrum] points" }
    foreach row $spectrum {
        lassign $row f density
        if {$f <= 0 || $density <= 0} { error "spectrum point {$row} is not positive" }
    }
    set low [lindex $spectrum 0 0]
    set high [lindex $spectrum end 0]
    set pi [expr {acos(-1.0)}]

    # frequency grid: log below 1/tc, then linear, then log again
    set grid {}
    set corner [expr {min($high, 1.0 / $tc)}]
    set steps [expr {max(1, int(ceil(200 * log10($corner / $low))))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend grid [expr {$low * ($corner / $low) ** (double($k) / $steps)}]
    }
    set linear_end [expr {min($high, 64.0 / $tc)}]
    for {set f [expr {$corner + 1.0 / (32 * $tc)}]} {$f < $linear_end} {set f [expr {$f + 1.0 / (32 * $tc)}]} {
        lappend grid $f
    }
    if {$linear_end > $corner} { lappend grid $linear_end }
    if {$high > $linear_end} {
        set steps [expr {max(1, int(ceil(200 * log10($high / $linear_end))))}]
        for {set k 1} {$k <= $steps} {incr k} {
            lappend grid [expr {$linear_end * ($high / $linear_end) ** (double($k) / $steps)}]
        }
    }

    set sum 0.0
    set previous {}
    foreach f $grid {
        set x [expr {$pi * $f * $tc}]
        if {$f <= 64.0 / $tc} {
            set weight [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 2}]
        } else {
            set weight [expr {0.5 / ($x * $x)}]
        }
        set value [expr {[density_at $spectrum $f] ** 2 * $tc * $tc * $weight}]
        if {$previous ne {}} {
            lassign $previous f0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * ($f - $f0)}]
        }
        set previous [list $f $value]
    }
    return [expr {sqrt($sum)}]
}

# Temperature noise (C rms) of one conversion. I_TEMP's noise counts in the
# (1 - mu) of the periods whose bit is 0 and I_VBE's in the others, each
# weighted as white noise, which bounds slower noise from above. The two are
# taken as uncorrelated.
proc datasheet::conversion_noise {temp_spectrum vbe_spectrum itemp ivbe cycles period} {
    set tc [expr {$cycles * $period}]
    set mu [expr {$itemp / ($itemp + $ivbe)}]
    set q_temp [charge_noise $temp_spectrum $tc]
    set q_vbe [charge_noise $vbe_spectrum $tc]
    set q [expr {sqrt((1.0 - $mu) * $q_temp ** 2 + $mu * $q_vbe ** 2)}]
    return [dict create q_temp $q_temp q_vbe $q_vbe \
        sigma_c [expr {$lewt::scale_a * $q / (($itemp + $ivbe) * $tc)}]]
}

# ==============================================================================
# Device groups of the mismatch table
# ==============================================================================

# Kit device instances of a cells file, each a dict with line (index into
# the joined lines), cell, name, nodes, model, w and l
proc datasheet::instances {lines} {
    set out {}
    set cell {}
    set index -1
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set cell [lindex $words 1]; continue }
        if {$first eq ".ends"} { set cell {}; continue }
        if {$cell eq {} || ![string match x* $first]} continue
        set position [lsearch -regexp $words {^sky130_fd_pr__}]
        if {$position < 2} { error "instance '[lindex $words 0]' of $cell is not a kit device" }
        set instance [dict create line $index cell $cell name [lindex $words 0] \
            nodes [lrange $words 1 [expr {$position - 1}]] \
            model [string range [lindex $words $position] 14 end] w {} l {}]
        foreach word [lrange $words [expr {$position + 1}] end] {
            if {[regexp -nocase {^([wl])=([-+0-9.eE]+)$} $word -> key value]} {
                dict set instance [string tolower $key] $value
            }
        }
        lappend out $instance
    }
    return $out
}

# Cells file as lines, continuation lines joined to the line they continue
proc datasheet::joined_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc datasheet::terminals_match {nodes condition} {
    foreach {position nets} $condition {
        switch -- $position {
            all {
                foreach node $nodes {
                    if {$node ni $nets} { return 0 }
                }
            }
            ds {
                if {[lindex $nodes 0] ni $nets && [lindex $nodes 2] ni $nets} { return 0 }
            }
            default {
                if {[lindex $nodes $position] ni $nets} { return 0 }
            }
        }
    }
    return 1
}

proc datasheet::size_match {value wanted} {
    expr {$wanted eq {} || ($value ne {} && abs($value - $wanted) < 1e-3)}
}

# Group of one instance, "other" when no rule matches
proc datasheet::group_of {instance} {
    variable group_rules
    set found {}
    foreach rule $group_rules {
        lassign $rule group cell model w l condition
        if {[dict get $instance cell] ne $cell || [dict get $instance model] ne $model} continue
        if {![size_match [dict get $instance w] $w] || ![size_match [dict get $instance l] $l]} continue
        if {![terminals_match [dict get $instance nodes] $condition]} continue
        if {$found ne {} && $found ne $group} {
            error "[dict get $instance cell] [dict get $instance name] is in both $found and $group"
        }
        set found $group
    }
    expr {$found eq {} ? "other" : $found}
}

# Instance count of each group, checked against group_counts
proc datasheet::group_census {lines} {
    variable group_names
    variable group_counts
    foreach group [dict keys $group_names] { dict set census $group 0 }
    foreach instance [instances $lines] {
        dict incr census [group_of $instance]
    }
    dict for {group expected} $group_counts {
        if {[dict get $census $group] != $expected} {
            error "group $group has [dict get $census $group] instances, $expected expected"
        }
    }
    return $census
}

# Cells text with the mismatch of every instance outside keep switched off
proc datasheet::keep_group_mismatch {text keep} {
    variable group_names
    variable no_mismatch_mult
    if {$keep ne "all" && ![dict exists $group_names $keep]} { error "no group '$keep'" }
    set lines [joined_lines $text]
    foreach instance [instances $lines] {
        if {$keep eq "all" || [group_of $instance] eq $keep} continue
        set index [dict get $instance line]
        set line [lindex $lines $index]
        if {![regsub -nocase {\mmult=\S+} $line "mult=$no_mismatch_mult" line]} {
            append line " mult=$no_mismatch_mult"
        }
        lset lines $index $line
    }
    return [join $lines "\n"]
}

# Deck of a mismatch sample, checked for its seed and its short branch
proc datasheet::group_deck {text seed} {
    variable sample_switch
    if {![regexp -line "^\\.option seed=$seed\\s*$" $text]} { error "deck is not seed $seed" }
    if {![regexp -line {^\.param MC_MM_SWITCH=1$} $text]} { error "deck has its mismatch switched off" }
    if {[string first "\n$sample_switch\n" $text] < 0} { error "deck has no line '$sample_switch'" }
    return $text
}

# The same deck with the full sweep at 1.8 V, for the curves over temperature
proc datasheet::curve_deck {text seed} {
    variable sample_switch
    variable curve_switch
    variable deck_sweep
    variable curve_sweep
    set text [group_deck $text $seed]
    set text [string map [list "\n$sample_switch\n" "\n$curve_switch\n"] $text]
    if {[regsub -line "^$deck_sweep\$" $text $curve_sweep text] != 1} {
        error "deck has no line '[string trim $deck_sweep]'"
    }
    return $text
}

# ==============================================================================
# Files
# ==============================================================================

proc datasheet::read_file {path} {
    if {![file readable $path]} { error "missing file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Table for gnuplot, with the command and columns as comment lines
proc datasheet::write_table {path source columns rows} {
    set text "# written by doc/plots/datasheet.sh from $source\n# $columns\n"
    foreach row $rows {
        append text [join [lmap value $row { format %.6g $value }] "  "] "\n"
    }
    write_file $path $text
}

# Run folders of a signoff sim out folder
proc datasheet::run_folder {out bench name} {
    set folder [file join $out spec $bench $name]
    if {![file isdirectory $folder]} { error "no run folder $folder" }
    return $folder
}

# ==============================================================================
# Steps
# ==============================================================================

proc datasheet::step_frontend {out tables} {
    variable corners
    variable architecture_mu
    variable supplies
    set rows {}
    foreach {temp mu} $architecture_mu { lappend rows [list $temp $mu] }
    write_table [file join $tables mu_architecture.dat] "LEWT architecture, section 1" "temp mu" $rows

    foreach corner $corners {
        set folder($corner) [run_folder $out frontend_dc $corner]
        set ratios($corner) [ratios $folder($corner)]
    }
    foreach corner $corners {
        set rows {}
        foreach row [dict get $ratios($corner) 1.8] typical [dict get $ratios(tt) 1.8] {
            if {$row eq {} || $typical eq {} || [lindex $row 0] != [lindex $typical 0]} {
                error "sweeps of $corner and tt are not on one temperature grid"
            }
            lappend rows [linsert $row end [expr {[lindex $row 1] - [lindex $typical 1]}]]
        }
        write_table [file join $tables mu_$corner.dat] $folder($corner) \
            "temp mu itemp ivbe mu_minus_tt (1.8 V)" $rows
    }

    foreach corner $corners {
        set result [trimmed_errors $ratios($corner)]
        foreach supply $supplies {
            write_table [file join $tables error_${corner}_$supply.dat] $folder($corner) \
                "temp error_c (trim word [dict get $result word] at 27 C, 1.8 V)" \
                [dict get $result errors $supply]
        }
        set worst 0.0
        dict for {supply list} [dict get $result errors] {
            foreach row $list { set worst [expr {max($worst, abs([lindex $row 1]))}] }
        }
        set mu [dict get $ratios($corner) 1.8]
        puts [format "%-8s mu %.4f %.4f %.4f, trim word %d, worst trimmed error %.3f C" $corner \
            [lewt::at_temp $mu -40] [lewt::at_temp $mu 27] [lewt::at_temp $mu 85] \
            [dict get $result word] $worst]
    }
}

# Trim modes through the logic at each corner: the largest error over supply
# and the judged temperatures, and the sigma over the samples at each judged
# temperature at 1.8 V. The logic runs are kept in work.
proc datasheet::trim_summary {out work corners samples} {
    set rows {}
    foreach corner $corners {
        set folder [run_folder $out frontend_dc $corner]
        file mkdir [file join $work $corner]
        set errors [trim::errors [trim::run [file join $work $corner] [ratios $folder]]]
        set sample_errors {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set sample [run_folder $out frontend_dc ${corner}_sample_$seed]
            set scratch [file join $work ${corner}_sample_$seed]
            file mkdir $scratch
            lappend sample_errors [trim::errors [trim::run $scratch [ratios $sample 1.8]]]
        }
        foreach mode $trim::modes {
            set row [list $mode $corner [format %.4f [trim::worst $errors $mode]]]
            foreach temp $trim::judged_temps {
                set values [lmap sample $sample_errors { dict get $sample $mode 1.8 $temp }]
                lappend row [format %.4f [sigma $values]]
            }
            lappend rows $row
        }
    }
    return $rows
}

proc datasheet::step_trim {out tables samples} {
    variable corners
    set rows [trim_summary $out [file join $out trim_work] $corners $samples]
    set columns "mode corner worst_c [join [lmap temp $trim::judged_temps {format sigma_%s_c [trim::temp_name $temp]}]]"
    set text "# written by doc/plots/datasheet.sh from $out\n# $columns\n"
    foreach row $rows { append text [join $row "  "] "\n" }
    write_file [file join $tables trim_modes.txt] $text
    puts -nonewline $text
}

# One folder a seed with the sample's deck, swept in full at 1.8 V
proc datasheet::step_mismatch_prepare {out sweeps samples} {
    set spiceinit [file join $out spice .spiceinit]
    file delete -force $sweeps
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set sample [run_folder $out frontend_dc tt_sample_$seed]
        set folder [file join $sweeps seed_$seed]
        write_file [file join $folder run.sp] [curve_deck [read_file [file join $sample run.sp]] $seed]
        file copy [file join $sample cells.spice] [file join $folder cells.spice]
        file copy $spiceinit [file join $folder .spiceinit]
    }
}

# Curves from the full sweeps, each checked at -40 and 85 C against
# sign-off's own sample, sigma from sign-off's samples
proc datasheet::step_mismatch {out sweeps tables samples} {
    set curves {}
    set at_m40 {}
    set at_p85 {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set sample [run_folder $out frontend_dc tt_sample_$seed]
        lassign [errors_at $sample {-40 85}] m40 p85
        set errors [dict get [trimmed_errors [ratios [file join $sweeps seed_$seed] 1.8]] errors 1.8]
        foreach temp {-40 85} own [list $m40 $p85] {
            set swept [lewt::at_temp $errors $temp]
            if {abs($swept - $own) > 1e-3} {
                error [format "full sweep of seed %d reads %.4f C at %d C where sign-off's sample reads %.4f C" \
                    $seed $swept $temp $own]
            }
        }
        lappend curves $errors
        lappend at_m40 $m40
        lappend at_p85 $p85
    }
    set rows {}
    foreach row [lindex $curves 0] {
        lappend rows [list [lindex $row 0]]
    }
    foreach curve $curves {
        set index 0
        foreach row $curve {
            lset rows $index [linsert [lindex $rows $index] end [lindex $row 1]]
            incr index
        }
    }
    write_table [file join $tables mismatch_samples.dat] $out \
        "temp, then error_c at 1.8 V of samples 1 to $samples" $rows
    set nominal [dict get [trimmed_errors [ratios [run_folder $out frontend_dc tt] 1.8]] errors 1.8]
    write_table [file join $tables mismatch_nominal.dat] $out "temp error_c (no mismatch)" $nominal
    set sigma_m40 [sigma $at_m40]
    set sigma_p85 [sigma $at_p85]
    write_file [file join $tables mismatch_sigma.txt] \
        [format "samples %d\nsigma_m40_c %.4f\nsigma_p85_c %.4f\n" $samples $sigma_m40 $sigma_p85]
    puts [format "%d samples: trimmed sigma %.3f C at -40 C, %.3f C at 85 C" $samples $sigma_m40 $sigma_p85]
}

# One folder a group and seed, each with its deck, cells and .spiceinit
proc datasheet::step_groups_prepare {out groups samples} {
    variable group_names
    set spiceinit [file join $out spice .spiceinit]
    set cells_text [read_file [file join [run_folder $out frontend_dc tt_sample_1] cells.spice]]
    set census [group_census [joined_lines $cells_text]]
    dict for {group count} $census {
        puts [format "%-10s %3d instances" $group $count]
    }
    foreach group [dict keys $group_names] {
        set cells($group) [keep_group_mismatch $cells_text $group]
    }
    set cells(all) $cells_text

    # seed 1 with every device's mismatch must repeat sign-off's own sample 1
    file delete -force $groups
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set sample [run_folder $out frontend_dc tt_sample_$seed]
        if {[read_file [file join $sample cells.spice]] ne $cells_text} {
            error "sample $seed ran other cells than sample 1"
        }
        set deck [group_deck [read_file [file join $sample run.sp]] $seed]
        foreach group [concat [dict keys $group_names] [expr {$seed == 1 ? "all" : ""}]] {
            set folder [file join $groups $group seed_$seed]
            write_file [file join $folder run.sp] $deck
            write_file [file join $folder cells.spice] $cells($group)
            file copy $spiceinit [file join $folder .spiceinit]
        }
    }
}

# Contribution table: sigma of each group beside all devices and the RSS
proc datasheet::step_groups {out groups tables samples} {
    variable group_names
    set census [group_census [joined_lines [read_file \
        [file join [run_folder $out frontend_dc tt_sample_1] cells.spice]]]]
    set temps {-40 85}

    # every device, with the trim word as sign-off takes it and exactly trimmed
    foreach index {0 1} { set word($index) {}; set all($index) {} }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [run_folder $out frontend_dc tt_sample_$seed]
        foreach index {0 1} value [errors_at $folder $temps] exact [exact_errors_at $folder $temps] {
            lappend word($index) $value
            lappend all($index) $exact
        }
    }
    foreach own [errors_at [file join $groups all seed_1] $temps] index {0 1} {
        if {abs($own - [lindex $word($index) 0]) > 1e-6} {
            error [format "direct run of seed 1 reads %.6f C where sign-off's sample 1 reads %.6f C" \
                $own [lindex $word($index) 0]]
        }
    }
    set nominal [exact_errors_at [run_folder $out frontend_dc tt] $temps]

    # one group at a time
    set rows {}
    foreach index {0 1} { set sigmas($index) {}; set moves($index) {} }
    foreach group [dict keys $group_names] {
        foreach index {0 1} { set values($index) {} }
        for {set seed 1} {$seed <= $samples} {incr seed} {
            foreach index {0 1} value [exact_errors_at [file join $groups $group seed_$seed] $temps] {
                lappend values($index) $value
            }
        }
        set row [list $group [dict get $census $group]]
        foreach index {0 1} {
            lappend row [sigma $values($index)]
            lappend sigmas($index) [lindex $row end]
            lappend moves($index) $values($index)
        }
        lappend rows $row
    }

    set text "<!-- written by doc/plots/datasheet.sh from $groups and $out, $samples seeds -->\n\n"
    append text "| Group | Instances | Sigma at -40 C | Sigma at 85 C |\n|---|---|---|---|\n"
    foreach row $rows {
        lassign $row group count m40 p85
        append text [format "| %s | %d | %.3f C | %.3f C |\n" [dict get $group_names $group] $count $m40 $p85]
    }
    foreach {label m40 p85} [list \
            "root sum of squares of the groups" [rss $sigmas(0)] [rss $sigmas(1)] \
            "all devices, exact trim" [sigma $all(0)] [sigma $all(1)] \
            "all devices, 4096-cycle trim word (the signed-off figure)" [sigma $word(0)] [sigma $word(1)]] {
        append text [format "| %s | | %.3f C | %.3f C |\n" $label $m40 $p85]
    }
    append text [format "\nLargest move of all devices not accounted for by the groups: %.3f C at -40 C, %.3f C at 85 C.\n" \
        [superposition $all(0) [lindex $nominal 0] $moves(0)] \
        [superposition $all(1) [lindex $nominal 1] $moves(1)]]
    write_file [file join $tables mismatch_groups.md] $text
    puts -nonewline [string range $text [string first "| Group" $text] end]
}

proc datasheet::step_transfer {out tables} {
    variable corners
    foreach corner $corners {
        set folder [run_folder $out transfer $corner]
        set rows [transfer_rows $folder]
        write_table [file join $tables transfer_$corner.dat] $folder \
            "temp departure_c delta_mu mu_dc" $rows
        puts "$corner departure (C): [join [lmap row $rows { format {%g C %+.3f} {*}[lrange $row 0 1] }] {, }]"
    }
}

proc datasheet::step_wakeup {out tables} {
    set folder [run_folder $out wakeup tt]
    lassign [wakeup_rows $folder] rows settle final
    write_table [file join $tables wakeup_tt.dat] $folder "time_us mu itemp_ua ivbe_ua" $rows
    write_file [file join $tables wakeup_tt.txt] [format "settle_us %.3f\nfinal_mu %.6f\n" $settle $final]
    puts [format "wake-up at tt: %.1f us to 1 %% of %.4f" $settle $final]
}

# Tables of one corner's model_4096.txt, a table a supply. Returns the
# summary line.
proc datasheet::model_tables {tables corner path} {
    set rows [model_rows $path]
    set supplies [lsort -unique -real [lmap row $rows { lindex $row 0 }]]
    foreach supply $supplies {
        set list {}
        foreach row $rows {
            if {[lindex $row 0] == $supply} { lappend list [list [lindex $row 1] [lindex $row 4]] }
        }
        write_table [file join $tables model_${corner}_[format %g $supply].dat] $path \
            "temp error_c" [lsort -real -index 0 $list]
    }
    set worst [tcl::mathfunc::max {*}[lmap row $rows { expr {abs([lindex $row 4])} }]]
    format "%-8s model error, 4096 cycles: worst %.3f C over %d points" $corner $worst [llength $rows]
}

# .noise decks of the tt front end, bit low and bit high
proc datasheet::step_noise_prepare {out noise} {
    set folder [run_folder $out frontend_dc tt]
    set deck [read_file [file join $folder run.sp]]
    if {![regexp -line {^\.param vdd=([0-9.]+)$} $deck -> vdd]} { error "deck of $folder has no vdd" }
    file delete -force $noise
    foreach {name level} [list temp 0 vbe $vdd] {
        write_file [file join $noise $name run.sp] [noise_deck $deck $level]
        file copy [file join $folder cells.spice] [file join $noise $name cells.spice]
        file copy [file join $out spice .spiceinit] [file join $noise $name .spiceinit]
    }
}

proc datasheet::step_noise {out noise tables} {
    foreach name {temp vbe} {
        set rows [lewt::read_table [file join $noise $name spectrum.txt] 2]
        set spectrum($name) $rows
        write_table [file join $tables noise_$name.dat] [file join $noise $name] \
            "frequency_hz density_a_per_rthz" $rows
    }
    set ratios [dict get [ratios [run_folder $out frontend_dc tt] 1.8] 1.8]
    set itemp [lewt::at_temp [lmap row $ratios { list [lindex $row 0] [lindex $row 2] }] 27.0]
    set ivbe [lewt::at_temp [lmap row $ratios { list [lindex $row 0] [lindex $row 3] }] 27.0]
    set result [conversion_noise $spectrum(temp) $spectrum(vbe) $itemp $ivbe $lewt::trim_cycles 1e-6]
    set text [format "sigma_c %.4f\nq_temp_c %.4g\nq_vbe_c %.4g\nitemp_a %.4g\nivbe_a %.4g\n" \
        [dict get $result sigma_c] [dict get $result q_temp] [dict get $result q_vbe] $itemp $ivbe]
    write_file [file join $tables noise.txt] $text
    puts [format "noise estimate, %d cycles at tt, 27 C: %.3f C rms" $lewt::trim_cycles [dict get $result sigma_c]]
}

# arguments: pairs of corner and model_4096.txt path
proc datasheet::step_model {tables args} {
    foreach {corner path} $args {
        puts [model_tables $tables $corner $path]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set step [lindex $argv 0]
    if {[info procs datasheet::step_[string map {- _} $step]] eq {}} {
        puts stderr "datasheet.tcl: no step '$step'"
        exit 1
    }
    if {[catch {datasheet::step_[string map {- _} $step] {*}[lrange $argv 1 end]} message]} {
        puts stderr "datasheet.tcl $step: $message"
        exit 1
    }
}
