# ------------------------------------------------------------------------------
# lewt_bias_core.tcl  Magic layout of the PTAT/VBE bias core
# ------------------------------------------------------------------------------

cellname create lewt_bias_core
load lewt_bias_core
units internal
snap internal

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc internal {value} {
    expr {round($value / 0.005)}
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# pad along a vertical metal1 strip, or across a horizontal one
proc via1 {x y {across 0}} {
    if {$across} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# generator output centred on (x, y)
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round(($x / 0.005) - ($x1 + $x2) / 2.0)}]
    set dy [expr {round(($y / 0.005) - ($y1 + $y2) / 2.0)}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# ------------------------------------------------------------------------------
# Channels, stubs and spines
# ------------------------------------------------------------------------------

# Every terminal rises on a metal2 stub to its net's metal3 track in the
# channel that its row faces. Nets that reach more than one channel meet on a
# metal4 spine at the left edge.

set pitch      1.0
set gap        2.0
set stubs      {}
set spine_nets {VDDA VSSA vbp vbv vcp vbn vnc a b d e vbvz}
set left       [expr {[llength $spine_nets] * $pitch + 3.0}]

foreach net $spine_nets {
    set spine_x($net) [expr {0.5 + [lsearch $spine_nets $net] * $pitch}]
}

# tracks bottom to top, each a list of nets that share it
proc channel {name y_edge tracks} {
    global track_y track_of channels pitch
    lappend channels $name
    set index 0
    foreach group $tracks {
        foreach net $group {
            set track_y($name,$net) [expr {$y_edge + $pitch * ($index + 1)}]
            set track_of($name,$net) $index
        }
        incr index
    }
    expr {$y_edge + $pitch * ($index + 1)}
}

# metal2 from a terminal at (x, y) to the net's track, via2 on the track
proc tap {name net x y} {
    global track_y spans stubs
    if {![info exists track_y($name,$net)]} {
        error "net $net has no track in channel $name"
    }
    set ty $track_y($name,$net)
    set y1 [expr {min($y, $ty) - 0.19}]
    set y2 [expr {max($y, $ty) + 0.19}]
    rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    via2 $x $ty
    lappend spans($name,$net) $x
    lappend stubs [list $net $x $y1 $y2]
}

proc check_stubs {} {
    global stubs
    set crossings {}
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other u v1 v2
            if {$net ne $other && abs($x - $u) < 0.43 && $y1 < $v2 + 0.14 && $v1 < $y2 + 0.14} {
                lappend crossings "$net/$other at x [grid $x] y [grid $y1]"
            }
        }
    }
    if {[llength $crossings]} {
        error "stubs cross: [join $crossings {, }]"
    }
}

proc draw_tracks {} {
    global channels track_y track_of spans spine_x
    foreach name $channels {
        set used {}
        foreach key [lsort [array names spans $name,*]] {
            set net [lindex [split $key ,] 1]
            set x1 [expr {[tcl::mathfunc::min {*}$spans($key)] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$spans($key)] + 0.3}]
            if {[info exists spine_x($net)]} {
                set x1 [expr {$spine_x($net) - 0.25}]
                via3 $spine_x($net) $track_y($key)
                lappend ::spine_y($net) $track_y($key)
            }
            foreach {index u1 u2 other} $used {
                if {$index == $track_of($key) && $x1 < $u2 + 0.4 && $u1 < $x2 + 0.4} {
                    error "tracks of $net and $other overlap in channel $name"
                }
            }
            lappend used $track_of($key) $x1 $x2 $net
            set y $track_y($key)
            rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            set ::track_end($key) [list $x1 $x2 $y]
        }
    }
}

proc draw_spines {} {
    global spine_x spine_y
    foreach net [array names spine_y] {
        set y1 [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.3}]
        rect metal4 [expr {$spine_x($net) - 0.2}] $y1 [expr {$spine_x($net) + 0.2}] $y2
    }
}

# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------

# A device is {name model w l drain gate source ?@other?}, where @other puts
# it on the centre line of a device already placed. Bottom rows face up into
# their channel and top rows face down. The generated cells are symmetric, so
# no row is flipped and a top row takes the lower gate contact.

proc half_height {model w} {
    expr {$w / 2.0 + ([string match p* $model] ? 0.83 : 0.785)}
}

proc row_height {devices} {
    set height 0
    foreach device $devices {
        lassign $device name model w
        set height [expr {max($height, 2 * [half_height $model $w])}]
    }
    return $height
}

proc mos {name model w l drain gate source bulk x y face channel} {
    set f [expr {$face eq "up" ? 1 : -1}]
    place $name $model $x $y w $w l $l nf 1 guard 1 viagr 100
    set sd   [expr {$l / 2.0 + 0.145}]
    set ysd  [expr {$y + $f * ($w / 2.0 - 0.21)}]
    set yg   [expr {$y + $f * ($w / 2.0 + ([string match p* $model] ? 0.32 : 0.275))}]
    set xg   [expr {$l < 2 ? $x : $x - $f * $l / 4.0}]
    set xb   [expr {$x + $l / 2.0 + 0.715}]
    set yb   [expr {$y + $f * ($w / 2.0 + 0.45)}]
    foreach {net tx ty across} [list $drain [expr {$x - $sd}] $ysd 0 $source [expr {$x + $sd}] $ysd 0 \
                                    $gate $xg $yg 1 $bulk $xb $yb 0] {
        via1 $tx $ty $across
        tap $channel $net $tx $ty
    }
}

proc mos_row {devices x0 y_edge face channel} {
    global gap centre
    set x $x0
    foreach device $devices {
        lassign $device name model w l drain gate source at
        set half [expr {$l / 2.0 + 0.715}]
        if {$at ne ""} {
            set cx $centre([string range $at 1 end])
        } else {
            set cx [expr {$x + $half}]
        }
        set x [expr {$cx + $half + $gap}]
        set centre($name) $cx
        set hy [half_height $model $w]
        set cy [expr {$face eq "up" ? $y_edge - $hy : $y_edge + $hy}]
        set bulk [expr {[string match p* $model] ? "VDDA" : "VSSA"}]
        mos $name $model $w $l $drain $gate $source $bulk $cx $cy $face $channel
    }
}

# bottom row, channel and top row, returning the top of the pair
proc pair {name y0 bottom top tracks} {
    global left
    set y_edge [expr {$y0 + [row_height $bottom]}]
    set y_top  [channel $name $y_edge $tracks]
    mos_row $bottom $left $y_edge up $name
    mos_row $top $left $y_top down $name
    expr {$y_top + [row_height $top]}
}

# ------------------------------------------------------------------------------
# Resistor array, pnp array and RZ2
# ------------------------------------------------------------------------------

# 43 identical 1.41 um segments: dummies at both ends, R1 at 7, 21 and 35,
# R2 in the other 38 places as one string
set segments    43
set r_pitch     1.89
set r_length    155.1
set r_cx        [expr {$left + $segments * $r_pitch / 2.0 + 2.0}]
set r_cy        [expr {$r_length / 2.0 + 7.0}]
set r_term      [expr {$r_length / 2.0 + 1.0}]
set r_edge      [expr {$r_cy + $r_length / 2.0 + 2.645}]

place RARRAY res_high_po_1p41 $r_cx $r_cy l $r_length nx $segments viagt 100

proc segment_x {position} {
    expr {$::r_cx + ($position - ($::segments - 1) / 2.0) * $::r_pitch}
}

# ends of each segment as {top bottom}
set r1_places {7 21 35}
set ends(0)  {VSSA VSSA}
set ends(42) {VSSA VSSA}
set ends(7)  {r1_1 b}
set ends(21) {r1_1 r1_2}
set ends(35) {c r1_2}
set k 0
for {set position 1} {$position <= 41} {incr position} {
    if {$position in $r1_places} { continue }
    incr k
    set top    [expr {$k % 2 ? "r2_$k" : "r2_[expr {$k - 1}]"}]
    set bottom [expr {$k == 1 ? "e" : $k == 38 ? "VSSA" : $k % 2 ? "r2_[expr {$k - 1}]" : "r2_$k"}]
    set ends($position) [list $top $bottom]
}

# string joints: abutting segments share a metal1 strap, a joint over an R1
# segment crosses it on metal3
foreach side {0 1} sign {1 -1} {
    set y [expr {$r_cy + $sign * $r_term}]
    for {set position 1} {$position < 41} {incr position} {
        set net [lindex $ends($position) $side]
        if {![string match r2_* $net]} { continue }
        for {set next [expr {$position + 1}]} {$next <= 41} {incr next} {
            if {[lindex $ends($next) $side] eq $net} { break }
        }
        if {$next > 41} { continue }
        set x1 [segment_x $position]
        set x2 [segment_x $next]
        if {$next == $position + 1} {
            rect metal1 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        } else {
            foreach x [list $x1 $x2] { via1 $x $y; via2 $x $y }
            rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# r1_2 runs under the array on metal2
set y_low [expr {$r_cy - $r_length / 2.0 - 4.0}]
foreach position {21 35} {
    set x [segment_x $position]
    rect metal1 [expr {$x - 0.2}] [expr {$y_low - 0.2}] [expr {$x + 0.2}] [expr {$r_cy - $r_term}]
    via1 $x $y_low
}
rect metal2 [expr {[segment_x 21] - 0.14}] [expr {$y_low - 0.16}] [expr {[segment_x 35] + 0.14}] [expr {$y_low + 0.16}]

# resistor channel
set r_tracks {VSSA e b r1_1 c a d vbv vbvz}
set r_top [channel resistors $r_edge $r_tracks]

# outer segment ends that leave the array: bottom ends rise beside the top
# terminal
for {set position 0} {$position < $segments} {incr position} {
    lassign $ends($position) top bottom
    set x [segment_x $position]
    if {![string match r* $top] || $top eq "r1_1"} {
        via1 [expr {$x + 0.4}] [expr {$r_cy + $r_term}]
        tap resistors $top [expr {$x + 0.4}] [expr {$r_cy + $r_term}]
    }
    if {$bottom in {e b VSSA}} {
        via1 [expr {$x - 0.4}] [expr {$r_cy - $r_term}]
        tap resistors $bottom [expr {$x - 0.4}] [expr {$r_cy - $r_term}]
    }
}
# guard ring
via1 [expr {[segment_x 0] - 0.9}] $r_edge
tap resistors VSSA [expr {[segment_x 0] - 0.9}] $r_edge

# RZ2 between vbv and vbvz, top aligned with the array
set rz_x      [expr {[segment_x 42] + 6.0}]
set rz_length 141
set rz_cy [expr {$r_edge - $rz_length / 2.0 - 2.645}]
set rz_term [expr {$rz_length / 2.0 + 1.0}]
place RZ2 res_high_po_1p41 $rz_x $rz_cy l $rz_length viagt 100
via1 [expr {$rz_x + 0.4}] [expr {$rz_cy + $rz_term}]
tap resistors vbvz [expr {$rz_x + 0.4}] [expr {$rz_cy + $rz_term}]
via1 [expr {$rz_x - 0.4}] [expr {$rz_cy - $rz_term}]
tap resistors vbv [expr {$rz_x - 0.4}] [expr {$rz_cy - $rz_term}]
via1 [expr {$rz_x + 1.0}] $r_edge
tap resistors VSSA [expr {$rz_x + 1.0}] $r_edge

# pnp array, 3 x 3 with Q1 in the centre, and Q2 beside it. Each unit ties
# base and collector to a metal1 bar on its left side, and its emitter rises
# on metal2 at an offset of its own row.
set q_pitch 8.5
set q_x0    [expr {[segment_x 42] + 12.0}]
set q_units {
    0 0 c  0 1 c  0 2 c  0 3 d
    1 0 c  1 1 a  1 2 c
    2 0 c  2 1 c  2 2 c
}
foreach {row column net} $q_units {
    set x [expr {$q_x0 + $column * $q_pitch}]
    set y [expr {$r_edge - 6.7 - $row * $q_pitch}]
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q_${row}_$column
    select clear
    rect metal1 [expr {$x + 0.24}] [expr {$y + 1.44}] [expr {$x + 1.27}] [expr {$y + 5.26}]
    rect mcon   [expr {$x + 0.30}] [expr {$y + 1.50}] [expr {$x + 0.47}] [expr {$y + 5.20}]
    rect mcon   [expr {$x + 1.04}] [expr {$y + 1.50}] [expr {$x + 1.21}] [expr {$y + 5.20}]
    rect metal1 [expr {$x + 0.24}] [expr {$y + 1.44}] [expr {$x + 0.64}] [expr {$r_edge + 0.6}]
    set ex [expr {$x + 3.35 + ($row - 1) * 1.0}]
    via1 $ex [expr {$y + 3.35}]
    tap resistors $net $ex [expr {$y + 3.35}]
    if {$row == 0} {
        via1 [expr {$x + 0.44}] [expr {$r_edge + 0.4}]
        tap resistors VSSA [expr {$x + 0.44}] [expr {$r_edge + 0.4}]
    }
}

# ------------------------------------------------------------------------------
# Amplifiers: nfets below, their pfet loads above
# ------------------------------------------------------------------------------

set amplifier_bottom {
    {A1IP_1 nfet_01v8_lvt 30 16 dp1     b    t1}
    {A1IN_1 nfet_01v8_lvt 30 16 dn1     a    t1}
    {A1IN_2 nfet_01v8_lvt 30 16 dn1     a    t1}
    {A1IP_2 nfet_01v8_lvt 30 16 dp1     b    t1}
    {A1T1   nfet_01v8     2  8  t1      vbn  VSSA}
    {A1T2   nfet_01v8     2  8  t1      vbn  VSSA}
    {A1ND2  nfet_01v8     4  20 xnd     nm1  VSSA}
    {A1ND   nfet_01v8     4  20 nd1     nm1  xnd}
    {A1NDC  nfet_01v8     4  1  nm1     vnc  nd1}
    {A1NO2  nfet_01v8     4  20 xno     nm1  VSSA}
    {A1NO   nfet_01v8     4  20 no1     nm1  xno}
    {A1NOC  nfet_01v8     4  1  vbp_amp vnc  no1}
    {A2IP_1 nfet_01v8_lvt 8  4  dp2     e    t2}
    {A2IN_1 nfet_01v8_lvt 8  4  dn2     d    t2}
    {A2IN_2 nfet_01v8_lvt 8  4  dn2     d    t2}
    {A2IP_2 nfet_01v8_lvt 8  4  dp2     e    t2}
    {A2T1   nfet_01v8     1  8  t2      vbn  VSSA}
    {A2T2   nfet_01v8     1  8  t2      vbn  VSSA}
    {A2ND   nfet_01v8     2  10 nm2     nm2  VSSA}
    {A2NO   nfet_01v8     2  10 vbv_amp nm2  VSSA}
}
set amplifier_top {
    {A1OP   pfet_01v8_lvt 4  20 xop     dp1  VDDA}
    {A1OP2  pfet_01v8_lvt 4  20 vbp_amp dp1  xop}
    {A1LP   pfet_01v8_lvt 4  20 xlp     dp1  VDDA}
    {A1LP2  pfet_01v8_lvt 4  20 dp1     dp1  xlp}
    {A1LN2  pfet_01v8_lvt 4  20 dn1     dn1  xln}
    {A1LN   pfet_01v8_lvt 4  20 xln     dn1  VDDA}
    {A1MN2  pfet_01v8_lvt 4  20 nm1     dn1  xmn}
    {A1MN   pfet_01v8_lvt 4  20 xmn     dn1  VDDA}
    {A2LP   pfet_01v8_lvt 4  10 dp2     dp2  VDDA}
    {A2OP   pfet_01v8_lvt 4  10 vbv_amp dp2  VDDA}
    {A2LN   pfet_01v8_lvt 4  10 dn2     dn2  VDDA}
    {A2MN   pfet_01v8_lvt 4  10 nm2     dn2  VDDA}
}
set amplifier_tracks {
    VSSA a b {t1 t2} vbn vnc e d {xnd xno} {nd1 no1}
    dn1 dp1 nm1 vbp_amp dp2 dn2 nm2 vbv_amp
    {xop xlp xln xmn} VDDA
}
set y [pair amplifiers [expr {$r_top + $gap}] $amplifier_bottom $amplifier_top $amplifier_tracks]

# ------------------------------------------------------------------------------
# Core mirror: units ABCDDCBA with end dummies, cascodes above each unit
# ------------------------------------------------------------------------------

set mirror_bottom {{MD1 pfet_01v8 4 16 VDDA VDDA VDDA}}
set mirror_top    {}
set unit 0
foreach {device cascode gate mid out} {
    M1 M1C vbp s1 a  M2 M2C vbp s2 b  M3 M3C vbp s3 d  M4 M4C vbv s4 e
    M4 M4C vbv s4 e  M3 M3C vbp s3 d  M2 M2C vbp s2 b  M1 M1C vbp s1 a
} {
    incr unit
    lappend mirror_bottom [list ${device}_$unit pfet_01v8 4 16 $mid $gate VDDA]
    lappend mirror_top    [list ${cascode}_$unit pfet_01v8 4 1 $out vcp $mid @${device}_$unit]
}
lappend mirror_bottom {MD2 pfet_01v8 4 16 VDDA VDDA VDDA}
set mirror_tracks {VDDA vbp vbv s1 s2 s3 s4 vcp a b d e}
set y [pair mirror [expr {$y + $gap}] $mirror_bottom $mirror_top $mirror_tracks]

# ------------------------------------------------------------------------------
# Bias lines: six vcm stacks, vbn, vnc, vcp
# ------------------------------------------------------------------------------

set bias_bottom {}
set bias_top    {}
foreach copy {70 71 72 73 74 75} {
    lappend bias_bottom [list M$copy pfet_01v8 4 8 s$copy vbp VDDA]
    lappend bias_top    [list M${copy}C pfet_01v8 4 1 vcm vcp s$copy @M$copy]
}
lappend bias_bottom {M5 pfet_01v8 4 8  vbn vbp  VDDA} {M8 pfet_01v8 4 8  vnc vbp  VDDA} \
                    {N5 nfet_01v8 2 8  vbn vbn  VSSA} {N6 nfet_01v8 2 8  vcp vbn  VSSA} \
                    {N8 nfet_01v8 1 20 vnc vnc  VSSA} {N7 nfet_01v8 12 2 vcm vcm  VSSA}
lappend bias_top    {P6 pfet_01v8 1 10 vcp vcp VDDA @M5}
set bias_tracks {VSSA VDDA vbp vbn vnc {s70 s71 s72 s73 s74 s75} vcp vcm}
set y [pair bias [expr {$y + $gap}] $bias_bottom $bias_top $bias_tracks]

# ------------------------------------------------------------------------------
# Loop capacitors: C1 on vbp, C2 on vbvz
# ------------------------------------------------------------------------------

set cap_bottom {}
set cap_top    {}
foreach unit {A B C D E F} {
    lappend cap_bottom [list C1$unit pfet_01v8 20 20 VDDA vbp VDDA]
    lappend cap_top    [list C2$unit pfet_01v8 20 20 VDDA vbvz VDDA @C1$unit]
}
set cap_tracks {VDDA vbp vbvz}
set y0 [expr {$y + $gap}]
set y [pair caps $y0 $cap_bottom $cap_top $cap_tracks]

# MIM capacitor beside the MOS capacitors: bottom plate (VDDA) rises on
# metal3 into the VDDA track, top plate (vbp) on metal4 to the vbp track. It
# sits 1 um low because unrelated metal3 must keep 1.34 um from its edge.
set mim_x [expr {$centre(C1F) + 10.715 + $gap + 11.0}]
set mim_y [expr {$y0 + [row_height $cap_bottom] - 11.2}]
place C1 cap_mim_m3_1 $mim_x $mim_y w 20 l 20
rect metal3 [expr {$mim_x + 2.0}] [expr {$mim_y + 10.0}] [expr {$mim_x + 3.0}] $track_y(caps,VDDA)
lappend spans(caps,VDDA) [expr {$mim_x + 2.5}]
set x_top [expr {$mim_x - 6.0}]
rect metal4 [expr {$x_top - 0.5}] [expr {$mim_y + 8.0}] [expr {$x_top + 0.5}] [expr {$track_y(caps,vbp) + 0.2}]
via3 $x_top $track_y(caps,vbp)
lappend spans(caps,vbp) $x_top

# ------------------------------------------------------------------------------
# Tracks, spines and ports
# ------------------------------------------------------------------------------

check_stubs
draw_tracks
draw_spines

foreach net {VDDA VSSA vbp vbv vcp vbn} {
    set x $spine_x($net)
    set y [lindex [lsort -real $spine_y($net)] 0]
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.2}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.2}]]
    label $net FreeSans 0.3 0 0 0 c metal4
    port make
}
foreach {net channel} {vcm bias vbp_amp amplifiers vbv_amp amplifiers} {
    lassign $track_end($channel,$net) x1 x2 y
    box values [internal $x1] [internal [expr {$y - 0.2}]] [internal [expr {$x1 + 0.4}]] [internal [expr {$y + 0.2}]]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make
}

save lewt_bias_core
gds write lewt_bias_core
quit -noprompt
