# ------------------------------------------------------------------------------
# test_model.tcl  known answers of the model bench measurements
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root benches post model.tcl]

source [file join $root tests helpers.tcl]
set scratch [scratch_folder model]
set work [makeDirectory work]

proc synthetic_run {folder {cycles 6}} {
    set values [model::conversion_values [file join $folder channel_dc.txt]]
    set rows [lewt::read_table [file join $folder channel_int.txt] 7]
    model::channel_edges $rows [dict get $values half] [dict get $values run_start] $cycles
}

# fixed digits, without a sign on a rounded zero
proc rounded {values {digits 4}} {
    lmap value $values { regsub {^-(0\.0*)$} [format %.${digits}f $value] {\1} }
}

# The first-order loop as the model runs it, in Tcl: period 1 carries
# start_bit with the start charge, then each edge decides on v_int, vg_offset
# and the tracking error of the period just ended. Returns {ones v_int
# latches extra decisions}, with the ones of periods 2 to cycles, the model's
# state after each of edges 1 to cycles, the bits that steered periods 2 to
# cycles, the charge beyond the steady currents of periods 2 to cycles and
# the decisions of edges 1 to cycles - 1. Bits given to follow steer the
# periods in place of the decisions, the first of them period 1.
proc reference_loop {p cycles {follow {}}} {
    dict with p {}
    set period 1e-6
    set previous [expr {$follow eq {} ? int($start_bit) : [lindex $follow 0]}]
    set first [expr {$previous ? $i_vbe * $period + $q1_extra : -$i_temp * $period + $q0_extra}]
    set v [expr {($first + $q_run_start) / $c_int}]
    set states [list $v]
    set latches {}
    set decisions {}
    set ones 0
    set extra 0.0
    for {set k 1} {$k < $cycles} {incr k} {
        set current [expr {$previous ? -$i_vbe : $i_temp}]
        set bit [expr {$v * $gain / (1.0 + $gain) + $vg_offset + $r_track * $current < $cmp_offset}]
        lappend decisions $bit
        if {$follow ne {}} { set bit [lindex $follow $k] }
        lappend latches $bit
        set charge [expr {$bit ? $q1_extra : $q0_extra}]
        if {!$previous && $bit} { set charge [expr {$charge + $q01}] }
        if {$previous && !$bit} { set charge [expr {$charge + $q10}] }
        set extra [expr {$extra + $charge}]
        set steady [expr {$bit ? $i_vbe * $period : -$i_temp * $period}]
        set v [expr {$v + ($steady + $charge) / $c_int}]
        lappend states $v
        incr ones $bit
        set previous $bit
    }
    return [list $ones $states $latches $extra $decisions]
}

set ideal_params {
    temp 27 vdd 1.8 i_temp 3e-07 i_vbe 7e-07 q0_extra 0 q1_extra 0 q01 0 q10 0
    q_run_start 0 c_int 3e-12 gain 1e6 vg_offset 0.001 cmp_offset 0 t_bit 8e-08
    r_track 0 start_bit 0
}
set charged_params {
    temp 27 vdd 1.8 i_temp 3e-07 i_vbe 7e-07 q0_extra 5e-16 q1_extra -2e-16
    q01 -8e-14 q10 7.5e-14 q_run_start 5e-15 c_int 3e-12 gain 1e6 vg_offset 0.001
    cmp_offset 0 t_bit 8e-08 r_track 26000 start_bit 1
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test model-1.1 {parabola through three points, in either order} -body {
    set points {{-40 3.2} {27 2.999} {85 10.075}}
    list [format %.6f [model::quadratic $points 50]] \
        [format %.6f [model::quadratic [lreverse $points] 50]] \
        [format %.6f [model::quadratic $points 27]] \
        [format %.6f [model::quadratic $points -20]]
} -result {5.000000 5.000000 2.999000 2.200000}

test model-1.2 {balance with a known answer, ends moved on by the bit delay} -body {
    list [format %.4f [model::balance 65 127 0.5 0.5e-6 0.5e-6 3e-12 1e-6 -0.1 0.05 0 0 0]] \
        [format %.4f [model::balance 65 127 0.5 0.5e-6 0.5e-6 3e-12 1e-6 0.05 -0.1 0 0 0]] \
        [format %.4f [model::balance 65 127 0.5 0.5e-6 0.5e-6 6e-12 1e-6 -0.1 0.05 0 0 0]] \
        [format %.4f [model::balance 65 127 0.5 0.5e-6 0.5e-6 3e-12 1e-6 -0.1 0.05 0 1 80e-9]] \
        [format %.4f [model::balance 65 127 0.5 0.5e-6 0.5e-6 3e-12 1e-6 -0.1 0.05 1 0 80e-9]] \
        [format %.4f [model::balance 65 127 0.5 0.5e-6 0.5e-6 3e-12 1e-6 -0.1 0.05 1 1 80e-9]]
} -result {1.0500 1.9500 0.6000 0.9700 1.1300 1.0500}

test model-1.3 {an ideal loop balances to zero, a charged one by its extra charge} -body {
    set out {}
    foreach p [list $ideal_params $charged_params] {
        lassign [reference_loop $p 128] ones states latches extra
        set b [model::balance $ones 127 0.3 3e-7 7e-7 3e-12 1e-6 [lindex $states 0] [lindex $states end] \
            0 0 0]
        lappend out $ones {*}[rounded [list $b [expr {-$extra / 1e-12}]] 6]
    }
    set out
} -result {39 0.000000 0.000000 38 0.153100 0.153100}

test model-1.4 {edges, states and bits of a synthetic run} -body {
    set r [synthetic_run [file join $cases model channel]]
    list [rounded [dict get $r v_int]] [dict get $r bits] [rounded [lrange [dict get $r y] 0 1]] \
        [format %.3e [lindex [dict get $r edges] 0]] [format %.2f [expr {1e9 * [dict get $r t_bit]}]]
} -result {{0.0000 -0.1600 -0.0300 0.1300 -0.0100 0.1200 0.2500} {0 1 0 1 1 0} {0.0001 0.0132} 3.500e-06 80.00}

test model-1.5 {periods of a run by kind} -body {
    set r [synthetic_run [file join $cases model channel]]
    lmap period [model::run_periods [dict get $r v_int] [dict get $r bits] 1e-12] {
        lassign $period previous bit charge
        list $previous $bit [format %.1f [expr {1e15 * $charge}]]
    }
} -result {{0 1 130.0} {1 0 160.0} {0 1 -140.0} {1 1 130.0} {1 0 130.0}}

test model-1.6 {comparator offset from the decisions} -body {
    list [rounded [model::comparator_offset {-0.003 0.002 -0.001 0.004} {1 0 1 0}]] \
        [rounded [model::comparator_offset {0.004 -0.001 0.002 -0.003} {0 1 0 1}]] \
        [rounded [model::comparator_offset {0.001 0.003 -0.02 0.02} {1 0 1 0}]] \
        [rounded [model::comparator_offset {-0.005 -0.003 -0.02 0.02} {1 0 1 0}]] \
        [rounded [model::comparator_offset {0.002 -0.001 -0.02 0.02} {1 0 1 0}]]
} -result {{0.0000 -0.0010 0.0020} {0.0000 -0.0010 0.0020} {0.0020 0.0010 0.0030} {-0.0040 -0.0050 -0.0030} {0.0000 0.0020 -0.0010}}

test model-1.7 {amplifier gain with a tracking error on each steering state} -body {
    set xs {} ; set ys {} ; set states {}
    for {set k 0} {$k < 40} {incr k} {
        set x [expr {0.15 * sin(0.7 * $k)}]
        set s [expr {$k % 3 != 0}]
        lappend xs $x
        lappend states $s
        lappend ys [expr {0.013 - $x / 5000.0 - 0.0258 * $s}]
    }
    lassign [model::amplifier_gain $xs $ys $states] gain step
    list [format %.1f $gain] [format %.4f $step]
} -result {5000.0 -0.0258}

test model-1.8 {largest error picked in both orders} -body {
    set rows {{1.8 -40 1700 -39.6 0.4} {1.62 27 2100 25.7 -1.3} {1.98 85 2450 85.9 0.9}}
    list [model::worst $rows 4] [model::worst [lreverse $rows] 4] \
        [model::worst {{a 0 0 0 2.0} {b 0 0 0 -2.5}} 4] [model::worst {{b 0 0 0 -2.5} {a 0 0 0 2.0}} 4]
} -result {{1.62 27 2100 25.7 -1.3} {1.62 27 2100 25.7 -1.3} {b 0 0 0 -2.5} {b 0 0 0 -2.5}}

test model-1.9 {trim word from the 27 C count, then readings} -body {
    set word [lewt::trim_word [expr {2100 / 4096.0}]]
    set rows [model::trimmed {{1.8 27 2100} {1.8 -40 1700} {1.62 85 2450}} $word 4096]
    list $word {*}[lmap row $rows { rounded [lrange $row 3 4] }]
} -result {9 {27.0670 0.0670} {-35.8822 4.1178} {82.1476 -2.8524}}

test model-1.10 {charges beyond the copy's currents at the transfer points} -body {
    lassign [model::transfer_charges [file join $cases transfer known]] charges period
    set at27 [dict get $charges 27]
    list [format %.1e $period] [rounded [lmap name {q0_extra q1_extra q01 q10} { expr {1e15 * [dict get $at27 $name]} }] 3]
} -result {1.0e-06 {0.000 0.000 2.000 -1.000}}

test model-1.11 {a copy current 2 percent up shows as extra charge} -body {
    set folder [variant transfer/known transfer_27_dc.txt {{text} {regsub -line {^i_temp .*$} $text {i_temp 5.1e-07}}}]
    lassign [model::transfer_charges $folder] charges
    rounded [lmap name {q0_extra q1_extra} { expr {1e15 * [dict get $charges 27 $name]} }] 3
} -result {10.000 0.000}

test model-1.12 {charges between the transfer points on their parabola} -body {
    set charges {
        -40 {q0_extra 1e-15 q1_extra 0 q01 -70e-15 q10 70e-15 c_int 3.0e-12}
        27  {q0_extra 2e-15 q1_extra 0 q01 -80e-15 q10 80e-15 c_int 3.1e-12}
        85  {q0_extra 4e-15 q1_extra 0 q01 -95e-15 q10 90e-15 c_int 3.0e-12}
    }
    set at [model::charges_at $charges 60]
    list [format %.4f [expr {1e15 * [dict get $at q0_extra]}]] \
        [format %.4f [expr {1e15 * [dict get $at q01]}]] \
        [format %.5f [expr {1e12 * [dict get $at c_int]}]]
} -result {3.0089 -87.8127 3.06433}

test model-1.13 {front-end currents at 27 C between sweep points} -body {
    set rows [lewt::sweep [file join $cases frontend ideal] 1.8]
    lassign [model::currents $rows 27] itemp ivbe
    list [format %.6e $itemp] [format %.6f [expr {$itemp / ($itemp + $ivbe)}]]
} -result {5.000000e-07 0.510397}

test model-1.14 {parameter file as written} -body {
    set path [file join $work params_written.txt]
    model::write_params $path {{corner tt, 27 C, 1.8 V} {from the test}} $charged_params
    string equal [read_text $path] [read_text [file join $cases model params_expected.txt]]
} -result 1

test model-1.15 {count and states from the model run's output} -body {
    lassign [model::read_conversion [read_text [file join $cases model conversion_ok.txt]] 4] \
        count v_int latches decisions
    list $count [rounded $v_int 2] $latches $decisions
} -result {3 {-0.16 -0.03 0.13 -0.01} {1 1 0 1} {1 0 1 0}}

test model-1.16 {model in Icarus against the loop in Tcl} -body {
    set vvp [file join $work model_128.vvp]
    exec iverilog -g2012 -P lewt_model_tb.N=128 -o $vvp \
        [file join $root rtl lewt_control.sv] [file join $root model lewt_channel_model.sv] \
        [file join $root model lewt_model_tb.sv] 2>@1
    set out {}
    foreach {name p} [list ideal $ideal_params charged $charged_params] {
        set path [file join $work $name.txt]
        model::write_params $path {} $p
        lassign [model::read_conversion [exec vvp -n $vvp +lewt_params=$path +edges] 128] \
            count v_int latches decisions
        lassign [reference_loop $p 128] ones states expected_latches
        set worst 0.0
        foreach a $v_int b $states { set worst [expr {max($worst, abs($a - $b))}] }
        set ones [expr {$ones + int([dict get $p start_bit])}]
        lappend out [expr {$count == $ones}] [expr {[lrange $latches 1 end] eq $expected_latches}] \
            [expr {[lrange $decisions 0 end-1] eq $expected_latches}] [expr {$worst < 1e-9}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test model-1.17 {model in Icarus following given bits} -body {
    set vvp [file join $work model_128.vvp]
    set path [file join $work charged.txt]
    model::write_params $path {} $charged_params

    # the loop's own bits with every seventh turned over, and the first
    lassign [reference_loop $charged_params 128] ones states own
    set follow [linsert $own 0 [expr {![dict get $charged_params start_bit]}]]
    for {set k 3} {$k < 128} {incr k 7} { lset follow $k [expr {![lindex $follow $k]}] }

    set output [exec vvp -n $vvp +lewt_params=$path +edges +follow=[model::follow_string $follow]]
    lassign [model::read_conversion $output 128] count v_int latches decisions
    lassign [reference_loop $charged_params 128 $follow] ones states expected_latches extra expected_decisions
    set worst 0.0
    foreach a $v_int b $states { set worst [expr {max($worst, abs($a - $b))}] }
    list [expr {$count == [tcl::mathop::+ {*}$follow]}] [expr {$latches eq $follow}] \
        [expr {[lrange $decisions 0 end-1] eq $expected_decisions}] [expr {$decisions ne [lrange $follow 1 end]}] \
        [expr {$worst < 1e-9}]
} -result {1 1 1 1 1}

test model-1.18 {largest state difference over the window, either sign} -body {
    set v_tr    {0.0 0.010 0.020 -0.030 0.040 0.050}
    set larger  {0.500 0.021 -0.0315 0.0380 0.050}
    set smaller {0.500 0.019 -0.0285 0.0420 0.050}
    list [rounded [model::trajectory_difference $v_tr $larger 2 5]] \
        [rounded [model::trajectory_difference $v_tr $smaller 2 5]] \
        [rounded [model::trajectory_difference $v_tr $larger 2 2]] \
        [rounded [model::trajectory_difference $v_tr $larger 1 5]]
} -result {{-0.0020 4.0000} {0.0020 4.0000} {0.0010 2.0000} {0.4900 1.0000}}

test model-1.19 {band of unresolved decisions} -body {
    list [rounded [model::unresolved_band {0.0034 0.0008 -0.02 0.02} {1 0 1 0} 0.0]] \
        [rounded [model::unresolved_band {0.0008 0.0034 0.02 -0.02} {0 1 0 1} 0.0]] \
        [rounded [model::unresolved_band {-0.004 0.003 -0.02 0.02} {1 0 1 0} 0.001]] \
        [rounded [model::unresolved_band {-0.004 0.003 -0.02 0.02} {1 0 1 0} -0.006]]
} -result {{0.0000 0.0034} {0.0000 0.0034} {-0.0040 0.0030} {-0.0060 0.0030}}

test model-1.20 {differing decisions inside and outside the band} -body {
    # edges 1 to 5, the model's state 1 mV off at edge 4 only
    set bits  {0 1 0 1 1 0}
    set xs    {0.0 -0.020 0.0015 -0.0002 -0.0008 0.030}
    set v_tr  {0.0 0.1 0.2 0.3 0.4 0.5 0.6}
    set v_m   {0.1 0.2 0.3 0.401 0.5 0.6}
    set band  {0.0 0.0034}
    list [model::differing_decisions $bits $xs $v_tr {1 0 1 1 0 0} $v_m $band 1 5] \
        [model::differing_decisions $bits $xs $v_tr {1 1 1 1 0 0} $v_m $band 1 5] \
        [model::differing_decisions $bits $xs $v_tr {1 0 0 0 0 0} $v_m $band 1 5] \
        [model::differing_decisions $bits $xs $v_tr {0 0 1 1 1 0} $v_m $band 1 5] \
        [model::differing_decisions $bits $xs $v_tr {1 0 0 0 0 0} $v_m $band 4 4]
} -result {{0 0} {0 1} {1 1} {2 0} {0 1}}

test model-1.21 {exact trim offset and readings} -body {
    set offset [lewt::trim_offset [expr {2100 / 4096.0}]]
    set rows [model::trimmed {{1.8 27 2100} {1.8 -40 1700}} $offset 4096]
    list [format %.4f $offset] [lewt::trim_word [expr {2100 / 4096.0}]] {*}[lmap row $rows { rounded [lrange $row 3 4] }]
} -result {9.4260 9 {27.0000 0.0000} {-35.9492 4.0508}}

test model-1.22 {worst over starts and trim words, in either order} -body {
    set a [model::trimmed_worst {{1.8 -40} {1700 1701} {1.8 85} {2450 2449}} {9 10} 4096]
    set b [model::trimmed_worst {{1.8 -40} {1701 1700} {1.8 85} {2449 2450}} {10 9} 4096]
    list [lmap row $a { rounded $row 3 }] [expr {$a eq $b}]
} -result {{{1.800 -40.000 1701.000 -35.725 4.275} {1.800 85.000 2449.000 81.833 -3.167}} 1}

test model-1.23 {DC ratios after a trim word} -body {
    lmap row [model::trimmed_ratio {{1.8 27 0.512} {1.62 -40 0.406}} 9] { rounded $row 4 }
} -result {{1.8000 27.0000 0.5120 26.6188 -0.3812} {1.6200 -40.0000 0.4060 -41.7088 -1.7088}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test model-2.1 {parabola needs three points} -body {
    model::quadratic {{-40 1} {27 2}} 0
} -returnCodes error -result {2 points given, 3 needed}

test model-2.2 {parabola with two points at one temperature} -body {
    model::quadratic {{-40 1} {27 2} {27 3}} 0
} -returnCodes error -result {two points at 27 C}

test model-2.3 {parabola with a garbled value} -body {
    model::quadratic {{-40 1} {27 2x} {85 3}} 0
} -returnCodes error -result {garbled point '27 2x'}

test model-2.4 {parameter file without a name} -body {
    model::write_params [file join $work missing.txt] {} [dict remove $charged_params q10]
} -returnCodes error -result {no value for 'q10'}

test model-2.5 {parameter file with a garbled value} -body {
    model::write_params [file join $work garbled.txt] {} [dict replace $charged_params gain {}]
} -returnCodes error -result {garbled value '' for 'gain'}

test model-2.6 {parameter file with an unknown name} -body {
    model::write_params [file join $work unknown.txt] {} [dict replace $charged_params q11 1e-15]
} -returnCodes error -result {unknown parameter 'q11'}

test model-2.7 {model run that printed no count} -body {
    model::read_conversion [read_text [file join $cases model conversion_no_count.txt]] 4
} -returnCodes error -result {the model run printed no count}

test model-2.8 {model run with a garbled edge line} -body {
    model::read_conversion [read_text [file join $cases model conversion_garbled.txt]] 4
} -returnCodes error -result {garbled edge line 'edge 2 -3.O0e-02 1 0'}

test model-2.9 {model run with an edge missing} -body {
    model::read_conversion [read_text [file join $cases model conversion_ok.txt]] 5
} -returnCodes error -result {4 edges printed, 5 expected}

test model-2.9a {model run in the edge format without decisions} -body {
    model::read_conversion [read_text [file join $cases model conversion_short_edge.txt]] 2
} -returnCodes error -result {garbled edge line 'edge 1 -1.600000000e-01 1'}

test model-2.10 {model run with a count beyond its cycles} -body {
    model::read_conversion "count = 9" 4 0
} -returnCodes error -result {count 9 outside 0 to 4}

test model-2.10a {model run that printed no reading} -body {
    model::read_conversion "count = 3" 4 0
} -returnCodes error -result {the model run printed no reading}

test model-2.10b {model run with a garbled reading} -body {
    model::read_conversion "count = 3\nreading = 3.O000" 4 0
} -returnCodes error -result {garbled reading line 'reading = 3.O000'}

test model-2.10c {reading with its fraction} -body {
    lindex [model::read_conversion "count = 3\nreading = -2.6875" 4 0] 4
} -result -2.6875

test model-2.11 {channel run shorter than its cycles} -body {
    synthetic_run [file join $cases model channel] 9
} -returnCodes error -result {8 clock edges after run rises, 9 expected}

test model-2.12 {bit between the rails at a falling edge} -body {
    set folder [variant model/channel channel_int.txt {{text} {
        set out ""
        foreach line [split [string trimright $text] "\n"] {
            if {abs([lindex $line 0] - 5.999e-6) < 1e-12} { lset line 3 0.9 }
            if {abs([lindex $line 0] - 6.001e-6) < 1e-12} { lset line 3 0.9 }
            append out $line "\n"
        }
        return $out
    }}]
    synthetic_run $folder
} -returnCodes error -match glob -result {bit at 0.9 V at 6e-06 s is not at a rail}

test model-2.13 {run rising long after its clock edge} -body {
    set folder [variant model/channel channel_dc.txt {{text} {regsub -line {^run_start .*$} $text {run_start 3.8e-06}}}]
    synthetic_run $folder
} -returnCodes error -match glob -result {run rises 3e-07 s after its clock edge}

test model-2.14 {garbled channel waveform} -body {
    synthetic_run [variant model/channel channel_int.txt {{text} {regsub {e-01} $text {e-O1}}}]
} -returnCodes error -match glob -result {garbled field*}

test model-2.15 {missing front-end sweep} -body {
    lewt::sweep [variant frontend/ideal sweep_1.62_vbe.txt delete] 1.62
} -returnCodes error -match glob -result {missing data file*sweep_1.62_vbe.txt}

test model-2.16 {missing transfer run} -body {
    model::transfer_charges [variant transfer/known transfer_85_wave.txt delete]
} -returnCodes error -match glob -result {missing data file*transfer_85_wave.txt}

test model-2.17 {gain fit with too few periods of one steering state} -body {
    model::amplifier_gain {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {0 0 0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1 1 0}
} -returnCodes error -result {1 and 9 periods of each steering state, 8 needed}

test model-2.18 {vg rising with out gives no gain} -body {
    set xs {} ; set ys {} ; set states {}
    for {set k 0} {$k < 20} {incr k} {
        lappend xs [expr {0.01 * $k}] ; lappend states [expr {$k % 2}] ; lappend ys [expr {1e-4 * $k}]
    }
    model::amplifier_gain $xs $ys $states
} -returnCodes error -match glob -result {vg rises with out*}

test model-2.19 {decisions of one kind only} -body {
    model::comparator_offset {0.1 0.2} {1 1}
} -returnCodes error -result {decisions of one kind only}

test model-2.20 {balance without a reference current} -body {
    model::balance 65 127 0.5 0 0 3e-12 1e-6 0 0 0 0 0
} -returnCodes error -result {balance needs positive I_REF, C_int and period}

test model-2.21 {balance with an end bit that is not 0 or 1} -body {
    model::balance 65 127 0.5 0.5e-6 0.5e-6 3e-12 1e-6 0 0 0 x 0
} -returnCodes error -result {bit 'x' is not 0 or 1}

test model-2.22 {largest error of no rows} -body {
    model::worst {} 4
} -returnCodes error -result {no rows}

test model-2.23 {bit that never changes inside run} -body {
    model::bit_delay {1e-6 2e-6 3e-6} {0.5e-6 3.5e-6} 1e-6 3e-6
} -returnCodes error -result {the bit never changes inside run}

test model-2.24 {channel run values without half} -body {
    synthetic_run [variant model/channel channel_dc.txt {{text} {regsub -line {^half .*\n} $text {}}}]
} -returnCodes error -match glob -result {no 'half' in *channel_dc.txt}

test model-2.25 {state difference beyond the model's edges} -body {
    model::trajectory_difference {0 0.1 0.2 0.3} {0.1 0.2} 2 3
} -returnCodes error -result {4 transistor and 2 model states, edge 3 needed}

test model-2.26 {garbled state} -body {
    model::trajectory_difference {0 0.1 0.2 0.3} {0.1 0.2 O.3} 2 3
} -returnCodes error -result {garbled state at edge 3 ('O.3', '0.3')}

test model-2.27 {state difference over no edges} -body {
    model::trajectory_difference {0 0.1 0.2 0.3} {0.1 0.2 0.3} 3 2
} -returnCodes error -result {no edges from 3 to 2}

test model-2.28 {decisions beyond the model's edges} -body {
    model::differing_decisions {0 1 0 1} {0 0 0 0} {0 0 0 0 0} {1 0} {0 0} {0 0.003} 1 3
} -returnCodes error -result {4 transistor and 2 model decisions, edge 3 needed}

test model-2.29 {garbled decision} -body {
    model::differing_decisions {0 1 0 1} {0 0 0 0} {0 0 0 0 0} {1 0 x} {0 0 0} {0 0.003} 1 3
} -returnCodes error -result {garbled decision at edge 3 ('1', 'x')}

test model-2.30 {garbled band} -body {
    model::differing_decisions {0 1 0 1} {0 0 0 0} {0 0 0 0 0} {1 0 1} {0 0 0} {0.003 0} 1 3
} -returnCodes error -result {garbled band '0.003 0'}

test model-2.31 {band from decisions of one kind} -body {
    model::unresolved_band {0.001 0.002} {1 1} 0.0
} -returnCodes error -result {decisions of one kind only}

test model-2.32 {bits to follow that are not bits} -body {
    model::follow_string {0 1 2}
} -returnCodes error -result {bit '2' is not 0 or 1}

test model-2.33 {model told to follow too few bits} -body {
    set path [file join $work charged.txt]
    model::write_params $path {} $charged_params
    exec vvp -n [file join $work model_128.vvp] +lewt_params=$path +follow=0101
} -returnCodes error -match glob -result {*4 bits to follow, expected 128*}

test model-2.34 {garbled count at a trim} -body {
    model::trimmed {{1.8 27 21O0}} 9 4096
} -returnCodes error -result {garbled count '21O0' at 27 C}

test model-2.35 {worst over no trim word} -body {
    model::trimmed_worst {{1.8 -40} {1700}} {} 4096
} -returnCodes error -result {no trim word}

test model-2.36 {garbled DC ratio} -body {
    model::trimmed_ratio {{1.8 27 0.5x}} 9
} -returnCodes error -result {garbled ratio '0.5x' at 27 C}

# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
