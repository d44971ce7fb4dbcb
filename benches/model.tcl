# ------------------------------------------------------------------------------
# model.tcl  model bench: block runs, parameters, model conversions
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] post model.tcl]
source [file join [file dirname [info script]] post trim.tcl]

namespace eval bench {
    variable root [pwd]
    variable short_cycles 128
    variable long_cycles 4096
    variable trim_supply 1.8
    variable trim_temp 27
    variable channel_temp 27
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc bench::need {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
}

# Run deck from signoff's header and netlist and the body of a project deck,
# with the project's benches/ includes written in, as signoff reads a deck.
# The body keeps its own title as a comment. $ROOT and $PDK_ROOT are written
# out, because this deck does not pass through signoff. params become .param
# lines ahead of the body.
proc bench::deck {name source title {temp {}} {params {}}} {
    variable root
    set body [inlined $source]

    # ngspice lowercases the d_cosim arguments, so each simulation file is
    # copied into the run folder under a lowercase name and given relative
    foreach {match path} [regexp -all -inline {sim_args=\["\$ROOT/([^"]+)"\]} $body] {
        set simulation [file join $root $path]
        if {![file readable $simulation]} { error "$simulation is missing, run make logic-cosim" }
        set copy [string tolower [file tail $path]]
        file copy -force $simulation [file join $::env(SIGNOFF_DIR) $copy]
        set body [string map [list $match "sim_args=\[\"./$copy\"\]"] $body]
    }
    set body [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] $body]

    set text "* $title\n"
    append text ".include $::env(SIGNOFF_HEADER)\n"
    append text ".include $::env(SIGNOFF_NETLIST)\n"
    if {$temp ne {}} { append text ".temp $temp\n" }
    dict for {param value} $params { append text ".param $param = $value\n" }
    append text $body
    set path [file join $::env(SIGNOFF_DIR) model_$name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A project deck's text with each .include of $ROOT/benches/ replaced by the
# file's own text, at any depth
proc bench::inlined {source {parents {}}} {
    variable root
    if {$source in $parents} { error "$source includes itself" }
    set path [file join $root $source]
    if {![file readable $path]} {
        if {$parents eq {}} { error "$source is missing" }
        error "[lindex $parents end] includes $source, which is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(benches/\S+)\s*$} $line -> included]} {
            append out [inlined $included [linsert $parents end $source]]
        } else {
            append out $line "\n"
        }
    }
    return $out
}

# Runs one ngspice deck in the run folder and checks its exit code, log and
# outputs. Its outputs are removed first, so a run that stops early cannot
# leave an old file behind.
proc bench::simulate {name deck outputs} {
    set dir $::env(SIGNOFF_DIR)
    set log [file join $dir model_$name.log]
    foreach output $outputs { file delete -force [file join $dir $output] }
    set started [clock seconds]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $dir $deck $log}]} {
        error "ngspice $name failed ([lrange $::errorCode 0 2]), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} { error "ngspice $name: $line" }
    }
    foreach output $outputs {
        if {![file exists [file join $dir $output]]} { error "ngspice $name wrote no $output" }
    }
    puts "$name: [expr {[clock seconds] - $started}] s"
}

proc bench::icarus {name cycles} {
    variable root
    set path [file join $::env(SIGNOFF_DIR) $name.vvp]
    set sources [lmap file {rtl/lewt_control.sv model/lewt_channel_model.sv model/lewt_model_tb.sv} {
        file join $root $file
    }]
    if {[catch {exec iverilog -g2012 -P lewt_model_tb.N=$cycles -o $path {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    return $path
}

# One model conversion, following the given bits when there are any and with
# the trim words {offset gain curvature} when they are given. vvp's output is
# kept beside the parameter file.
proc bench::convert {vvp params cycles {edges 0} {follow {}} {words {}}} {
    set arguments [list +lewt_params=$params]
    set log [file rootname $params]_$cycles
    if {$words ne {}} {
        lassign $words offset gain curvature
        lappend arguments +offset=$offset +gain=$gain +curvature=$curvature
        append log _words_[join $words _]
    }
    if {$edges} { lappend arguments +edges }
    if {$follow ne {}} {
        lappend arguments +follow=[model::follow_string $follow]
        append log _followed
    }
    set code [catch {exec vvp -n $vvp {*}$arguments 2>@1} output]
    set channel [open $log.log w]
    puts -nonewline $channel $output
    close $channel
    if {$code} { error "model run on [file tail $params] failed: [lindex [split $output \n] 0]" }
    model::read_conversion $output $cycles $edges
}

# Converter of trim::procedure on the model at each point's own parameters
proc bench::trim_converter {vvp cycles requests} {
    lmap request $requests {
        lassign $request supply temp offset gain curvature
        lindex [convert $vvp [params_name $supply [expr {round($temp)}]] $cycles 0 {} \
            [list $offset $gain $curvature]] 4
    }
}

# Parameter file of one operating point. A start given names the copy whose
# start_bit is that start.
proc bench::params_name {supply temp {start {}}} {
    if {$start eq {}} { return [file join $::env(SIGNOFF_DIR) params_${supply}_$temp.txt] }
    file join $::env(SIGNOFF_DIR) params_${supply}_${temp}_start$start.txt
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc bench::main {} {
    variable short_cycles
    variable long_cycles
    variable trim_supply
    variable trim_temp
    variable channel_temp

    need {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT}
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
    set dir $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set supply {}
    foreach candidate $model::supplies {
        if {abs($candidate - $::env(SIGNOFF_VDD)) < 1e-6} { set supply $candidate }
    }
    if {$supply eq {}} { error "corner supply $::env(SIGNOFF_VDD) V is not a front-end sweep supply" }

    # block runs, one after another: signoff gives a command bench one core,
    # and runs of its own beside each other would take the cores of the
    # benches that signoff runs beside this one. The sweeps set the transfer
    # runs' balance current.
    set outputs {}
    foreach candidate $model::supplies {
        lappend outputs sweep_${candidate}_temp.txt sweep_${candidate}_vbe.txt
    }
    simulate frontend_dc [deck frontend_dc benches/frontend_dc.sp "model bench, front-end sweeps"] $outputs
    foreach candidate $model::supplies {
        set sweep($candidate) [lewt::sweep $dir $candidate]
    }
    foreach temp $model::transfer_temps {
        lassign [model::currents $sweep($supply) $temp] itemp ivbe
        set params [dict create transfer_temp $temp i_temp $itemp i_vbe $ivbe]
        simulate transfer_$temp [deck transfer_$temp benches/model_transfer.sp \
            "model bench, charge per period at $temp C" {} $params] \
            [list transfer_${temp}_dc.txt transfer_${temp}_wave.txt]
    }
    simulate channel [deck channel benches/model_channel.sp "model bench, 128-cycle conversion" \
        $channel_temp] {channel_dc.txt channel_int.txt}

    # front end
    lassign [model::currents $sweep($supply) $channel_temp] itemp_27 ivbe_27
    set i_ref [expr {$itemp_27 + $ivbe_27}]
    set mu_dc [expr {$itemp_27 / $i_ref}]

    # transfer charges, quadratic in temperature
    lassign [model::transfer_charges $dir] charges period
    set charges_27 [model::charges_at $charges $channel_temp]
    set c_int [dict get $charges_27 c_int]

    # channel run at 27 C
    set values [model::conversion_values [file join $dir channel_dc.txt]]
    set half [dict get $values half]
    if {[dict get $values ready] < $half} { error "ready never rose in the channel run" }
    set rows [lewt::read_table [file join $dir channel_int.txt] 7]
    set run [model::channel_edges $rows $half [dict get $values run_start] $short_cycles]
    if {abs([dict get $run period] / $period - 1.0) > 1e-3} {
        error [format "channel clock period %.6g s differs from the transfer runs' %.6g s" \
            [dict get $run period] $period]
    }
    set bits [dict get $run bits]
    set v_tr [dict get $run v_int]
    set transistor_count [expr {int(round([dict get $values result]))}]
    set ones [tcl::mathop::+ {*}$bits]
    if {$ones != $transistor_count} {
        error "logic result $transistor_count differs from the $ones ones read on bit"
    }

    # start: the first period's decision and its charge beyond the steady one
    set start_bit [lindex $bits 0]
    if {$start_bit} {
        set steady_first [expr {$ivbe_27 * $period + [dict get $charges_27 q1_extra]}]
    } else {
        set steady_first [expr {-$itemp_27 * $period + [dict get $charges_27 q0_extra]}]
    }
    set q_run_start [expr {$c_int * [lindex $v_tr 1] - $steady_first}]
    set vg_offset [lindex [dict get $run y] 0]
    set decided_x [lrange [dict get $run x] 1 end-1]
    set decided [lrange $bits 1 end]
    lassign [model::comparator_offset $decided_x $decided] cmp_offset highest_one lowest_zero
    lassign [model::amplifier_gain [lrange [dict get $run x] 2 end] [lrange [dict get $run y] 2 end] \
        [lrange $bits 1 end]] gain tracking_step
    set r_track [expr {-$tracking_step / $i_ref}]
    set t_bit [dict get $run t_bit]

    if {$cmp_offset == 0.0} {
        set cmp_note [format "cmp_offset: 0, no systematic offset resolved (decisions of 1 up to %+.2f mV and of 0 down to %+.2f mV of out - vcm)" \
            [expr {1e3 * $highest_one}] [expr {1e3 * $lowest_zero}]]
    } else {
        set cmp_note [format "cmp_offset: middle of the highest 1 decision (%+.2f mV) and lowest 0 decision (%+.2f mV) of out - vcm" \
            [expr {1e3 * $highest_one}] [expr {1e3 * $lowest_zero}]]
    }

    # parameter files
    set grid {}
    foreach candidate $model::supplies {
        for {set temp -40} {$temp <= 85} {incr temp 5} { lappend grid [list $candidate $temp] }
    }
    set operating [linsert $grid end [list $trim_supply $trim_temp]]
    if {$supply != $trim_supply} { lappend operating [list $supply $channel_temp] }
    foreach candidate $model::supplies {
        foreach temp $trim::judged_temps {
            set point [list $candidate [expr {round($temp)}]]
            if {$point ni $operating} { lappend operating $point }
        }
    }
    foreach point $operating {
        lassign $point at_supply temp
        lassign [model::currents $sweep($at_supply) $temp] itemp ivbe
        set values [dict merge [model::charges_at $charges $temp] [dict create \
            temp $temp vdd $at_supply i_temp $itemp i_vbe $ivbe q_run_start $q_run_start \
            gain $gain vg_offset $vg_offset cmp_offset $cmp_offset t_bit $t_bit \
            r_track $r_track start_bit $start_bit]]
        set comments [list \
            "lewt_channel_model parameters, corner $corner, $temp C, $at_supply V" \
            "i_temp, i_vbe: frontend_dc sweep at $at_supply V, $temp C" \
            "q0_extra, q1_extra, q01, q10, c_int: transfer runs at -40, 27 and 85 C, quadratic in temperature, at the corner's own supply $supply V" \
            "q_run_start, vg_offset, gain, r_track, t_bit, start_bit: 128-cycle channel run at $channel_temp C, $supply V" \
            "start_bit: the channel run's decision on the reset state as run rose" \
            "gain, r_track: fit of vg - vcm against out - vcm at the decision edges, with the steering bit as a second term" \
            $cmp_note]
        model::write_params [params_name $at_supply $temp] $comments $values

        # the other start, for the 4096-cycle conversions
        set other [expr {!$start_bit}]
        model::write_params [params_name $at_supply $temp $other] \
            [linsert $comments 1 "start_bit set to $other, the other outcome of the first decision"] \
            [dict replace $values start_bit $other]
    }

    # 128-cycle model conversion from the channel run's start
    set vvp [icarus model_$short_cycles $short_cycles]
    lassign [convert $vvp [params_name $supply $channel_temp] $short_cycles 1] model_count v_model latches

    # Periods 2 to 128 only, both sides from the same start. Each side's ends
    # are moved on by its own bit delay.
    set window [expr {$short_cycles - 1}]
    set shift_tr [expr {$t_bit + $model::lead}]
    set balance_tr [model::balance [expr {$transistor_count - $start_bit}] $window $mu_dc \
        $itemp_27 $ivbe_27 $c_int $period [lindex $v_tr 1] [lindex $v_tr end] \
        $start_bit [lindex $bits end] $shift_tr]
    set balance_model [model::balance [expr {$model_count - [lindex $latches 0]}] $window $mu_dc \
        $itemp_27 $ivbe_27 $c_int $period [lindex $v_model 0] [lindex $v_model end] \
        [lindex $latches 0] [lindex $latches end] $shift_tr]

    # The model again, its latch following the transistors' bits, so that
    # both integrate the same sequence. A decision taken within a fraction of
    # a millivolt of the threshold would otherwise part the two sequences
    # for a dozen periods.
    lassign [convert $vvp [params_name $supply $channel_temp] $short_cycles 1 $bits] \
        followed_count v_followed followed_latches followed_decisions
    if {$followed_latches ne $bits} { error "the followed model run did not steer the transistors' bits" }
    lassign [model::trajectory_difference $v_tr $v_followed 2 $short_cycles] trajectory trajectory_edge
    set x_tr [dict get $run x]
    set band [model::unresolved_band [lrange $x_tr 1 end-1] [lrange $bits 1 end] $cmp_offset]
    lassign [model::differing_decisions $bits [lrange $x_tr 0 end-1] $v_tr $followed_decisions \
        $v_followed $band 1 [expr {$short_cycles - 1}]] decisions_resolved decisions_unresolved

    # 4096-cycle conversions over temperature and supply, with either outcome
    # of the first decision at the trim point and at every point, the worst
    # kept. The channel run shows only the outcome at its own temperature.
    set vvp [icarus model_$long_cycles $long_cycles]
    set counts {}
    set trims {}
    foreach start {0 1} {
        set path [expr {$start == $start_bit ? [params_name $trim_supply $trim_temp]
            : [params_name $trim_supply $trim_temp $start]}]
        lappend trims [lindex [convert $vvp $path $long_cycles] 0]
        foreach point $grid {
            lassign $point at_supply temp
            set path [expr {$start == $start_bit ? [params_name $at_supply $temp]
                : [params_name $at_supply $temp $start]}]
            lassign [convert $vvp $path $long_cycles] count
            dict lappend counts [list $at_supply $temp] $count
        }
    }
    set words [lmap count $trims { lewt::trim_word [expr {double($count) / $long_cycles}] }]
    set offsets [lmap count $trims { lewt::trim_offset [expr {double($count) / $long_cycles}] }]
    set table [model::trimmed_worst $counts $words $long_cycles]
    set table_exact [model::trimmed_worst $counts $offsets $long_cycles]
    model::write_table [file join $dir model_4096.txt] $table
    lassign [model::worst $table 4] worst_supply worst_temp worst_count worst_reading worst_error
    lassign [model::worst $table_exact 4] exact_supply exact_temp exact_count exact_reading exact_error

    # trim modes through the logic, from the channel run's start
    set trim_errors [trim::errors [trim::procedure [list bench::trim_converter $vvp $long_cycles] \
        $model::supplies]]

    # DC ratio of the same sweeps under both trims, for comparison
    set dc_rows {}
    foreach candidate $model::supplies {
        foreach row $sweep($candidate) { lappend dc_rows [list $candidate {*}[lrange $row 0 1]] }
    }
    set mu_trim [lewt::at_temp $sweep($trim_supply) $trim_temp]
    set dc_word [model::worst [model::trimmed_ratio $dc_rows [lewt::trim_word $mu_trim]] 4]
    set dc_exact [model::worst [model::trimmed_ratio $dc_rows [lewt::trim_offset $mu_trim]] 4]

    # figures
    puts [format "dc ratio at %s C, %s V: %.6f (I_TEMP %.4g A, I_VBE %.4g A)" \
        $channel_temp $supply $mu_dc $itemp_27 $ivbe_27]
    puts [format "model at %s C: q0_extra %.3f fC, q1_extra %.3f fC, q01 %.3f fC, q10 %.3f fC, C_int %.4g F" \
        $channel_temp [expr {1e15 * [dict get $charges_27 q0_extra]}] \
        [expr {1e15 * [dict get $charges_27 q1_extra]}] [expr {1e15 * [dict get $charges_27 q01]}] \
        [expr {1e15 * [dict get $charges_27 q10]}] $c_int]

    # The same charges as the channel run delivered them, for comparison
    # only. A run with too few periods of one kind has no such line.
    if {[catch {transfer::charges [model::run_periods $v_tr $bits $c_int]} kinds]} {
        puts "channel run at $channel_temp C: no charge of each kind ($kinds)"
    } else {
        puts [format "channel run at %s C: q0_extra %.3f fC, q1_extra %.3f fC, q01 %.3f fC, q10 %.3f fC, spread %.3f fC" \
            $channel_temp [expr {1e15 * ([dict get $kinds q0] + $itemp_27 * $period)}] \
            [expr {1e15 * ([dict get $kinds q1] - $ivbe_27 * $period)}] [expr {1e15 * [dict get $kinds q01]}] \
            [expr {1e15 * [dict get $kinds q10]}] [expr {1e15 * [dict get $kinds spread]}]]
    }
    puts [format "worst 4096-cycle error at %s C, %s V: count %d reads %.3f C" \
        $worst_temp $worst_supply $worst_count $worst_reading]
    puts [format "worst 4096-cycle error after an exact trim at %s C, %s V: count %d reads %.3f C" \
        $exact_temp $exact_supply $exact_count $exact_reading]
    puts [format "trim counts at %s C, %s V: %d with start 0, %d with start 1" \
        $trim_temp $trim_supply {*}$trims]
    puts [format "largest trajectory difference at edge %d; decisions differing within the unresolved band %+.2f to %+.2f mV: %d" \
        $trajectory_edge {*}[lmap value $band {expr {1e3 * $value}}] $decisions_unresolved]
    puts [format "q_run_start_fc = %.4f" [expr {1e15 * $q_run_start}]]
    puts [format "vg_offset_mv = %.4f" [expr {1e3 * $vg_offset}]]
    puts [format "cmp_offset_mv = %.4f" [expr {1e3 * $cmp_offset}]]
    puts [format "gain = %.1f" $gain]
    puts [format "t_bit_ns = %.2f" [expr {1e9 * $t_bit}]]
    puts [format "mu_dc_27 = %.6f" $mu_dc]
    puts "transistor_count = $transistor_count"
    puts "model_count = $model_count"
    puts "agreement_counts = [expr {$model_count - $transistor_count}]"
    puts [format "balance_transistor_counts = %.4f" $balance_tr]
    puts [format "balance_model_counts = %.4f" $balance_model]
    puts [format "balance_difference_counts = %.4f" [expr {$balance_model - $balance_tr}]]
    puts [format "r_track_kohm = %.3f" [expr {1e-3 * $r_track}]]
    puts "start_bit = $start_bit"
    puts "end_bit_transistor = [lindex $bits end]"
    puts "end_bit_model = [lindex $latches end]"
    puts [format "trajectory_mv = %.3f" [expr {1e3 * abs($trajectory)}]]
    puts "decisions_differing = $decisions_resolved"
    puts "trim_word_start0 = [lindex $words 0]"
    puts "trim_word_start1 = [lindex $words 1]"
    trim::print_table $trim_errors
    foreach mode $trim::modes {
        puts [format "trim_%s_4096_c = %.4f" $mode [trim::worst $trim_errors $mode]]
    }
    puts [format "inaccuracy_4096_c = %.4f" [expr {abs($worst_error)}]]
    puts [format "inaccuracy_4096_exact_trim_c = %.4f" [expr {abs($exact_error)}]]
    puts [format "dc_inaccuracy_c = %.4f" [expr {abs([lindex $dc_word 4])}]]
    puts [format "dc_inaccuracy_exact_trim_c = %.4f" [expr {abs([lindex $dc_exact 4])}]]
}

if {[catch {bench::main} message]} {
    puts stderr "model: $message"
    exit 1
}
