# ------------------------------------------------------------------------------
# lewt_mirror_bank.tcl  Magic layout of the mirror bank
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) lewt_mirror_bank
load lewt_mirror_bank

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Every wire is a vertical metal2 stub or riser and a horizontal metal3 track.
set stub_width  0.28
set track_width 0.34

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc lowest  {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with its metal1 pad drawn long along the terminal
proc via1 {x y orientation} {
    if {$orientation eq "vertical"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    square via1 $x $y 0.13
}

# metal2 runs 0.16 past a via1 centre and 0.19 past a via2 centre
proc vertical {x y0 y1 {end0 0.19}} {
    if {$y0 < $y1} {
        set low [expr {$y0 - $end0}]; set high [expr {$y1 + 0.19}]
    } else {
        set low [expr {$y1 - 0.19}]; set high [expr {$y0 + $end0}]
    }
    rect metal2 [expr {$x - $::stub_width / 2}] $low [expr {$x + $::stub_width / 2}] $high
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Geometry of the kit's generator output with guard 1: stripe x and gate
# contact y from the device centre, guard ring half width and height. (x, y)
# is the centre of the guard ring. A device with one gate contact has a lower
# ring, and its diffusion moves away from the missing contact.
set one_contact {
    pfet_01v8,top    {-0.175 -0.18}
    nfet_01v8,bottom {-0.155  0.155}
}

proc device {name model w l x y {contacts both}} {
    if {[string match pfet* $model]} { set ring 0.83; set gate 0.32 } else { set ring 0.785; set gate 0.275 }
    set half_x [expr {$l / 2.0 + 0.715}]
    set half_y [expr {$w / 2.0 + $ring}]
    set centre $y
    set options {}
    if {$contacts ne "both"} {
        lassign [dict get $::one_contact $model,$contacts] lower shift
        set half_y [expr {$half_y + $lower}]
        set centre [expr {$y + $shift}]
        set options [expr {$contacts eq "top" ? "botc 0" : "topc 0"}]
    }
    box [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]] \
        [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]]
    magic::gencell sky130::sky130_fd_pr__${model} $name w $w l $l nf 1 guard 1 viagt 100 viagb 100 {*}$options
    set ::devices($name) [dict create x $x y $centre ring $y stripe [expr {$l / 2.0 + 0.145}] \
        gate [expr {$w / 2.0 + $gate}] half_x $half_x half_y $half_y]

    # A short gate's contact metal1 is under the minimum area, so it gets a pad.
    if {$l < 1} {
        foreach side {1 -1} contact {top bottom} {
            if {$contacts ne "both" && $contacts ne $contact} continue
            set gy [expr {$centre + $side * ($w / 2.0 + $gate)}]
            rect metal1 [expr {$x - 0.18}] [expr {$gy - 0.13}] [expr {$x + 0.18}] [expr {$gy + 0.13}]
        }
    }
}

proc pin {name terminal} {
    dict with ::devices($name) {}
    switch $terminal {
        a  { return [list [expr {$x - $stripe}] $y vertical] }
        b  { return [list [expr {$x + $stripe}] $y vertical] }
        gt { return [list $x [expr {$y + $gate}] horizontal] }
        gb { return [list $x [expr {$y - $gate}] horizontal] }
    }
}

# A dummy has gate, stripes and guard ring joined by one metal1 plate on top.
proc tie_top {name} {
    dict with ::devices($name) {}
    rect metal1 [expr {$x - $stripe - 0.115}] [expr {$y + $gate - 0.42}] \
        [expr {$x + $stripe + 0.115}] [expr {$ring + $half_y + 0.115}]
}

# guard ring bars of a row joined into one metal1 line out to a riser
proc ring_line {names side x_end} {
    set xs {}
    foreach name $names {
        dict with ::devices($name) {}
        lappend xs [expr {$x - $half_x + 0.025}] [expr {$x + $half_x - 0.025}]
        set bar [expr {$side eq "top" ? $ring + $half_y : $ring - $half_y}]
    }
    lappend xs $x_end
    rect metal1 [expr {[lowest $xs] - 0.16}] [expr {$bar - 0.115}] [expr {[highest $xs] + 0.16}] [expr {$bar + 0.115}]
    via1 $x_end $bar horizontal
    return $bar
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

set track_pitch 0.7

proc channel {name base nets} {
    set index 0
    foreach net $nets {
        set ::track($name.$net) [expr {$base + $index * $::track_pitch}]
        set ::span($name.$net) {}
        incr index
    }
}

# terminal to its track: via1, metal2 stub, via2
proc stub {name terminal track} {
    lassign [pin $name $terminal] x y orientation
    set ty $::track($track)
    via1 $x $y $orientation
    vertical $x $y $ty 0.16
    square via2 $x $ty 0.14
    lappend ::span($track) $x
}

proc riser {x tracks {rings {}}} {
    set ys $rings
    foreach track $tracks {
        set ty $::track($track)
        lappend ys $ty
        square via2 $x $ty 0.14
        lappend ::span($track) $x
    }
    vertical $x [lowest $ys] [highest $ys]
}

proc draw_tracks {} {
    foreach track [array names ::span] {
        if {[llength $::span($track)] < 2} { error "track $track has [llength $::span($track)] ends" }
        set ty $::track($track)
        rect metal3 [expr {[lowest $::span($track)] - 0.2}] [expr {$ty - $::track_width / 2}] \
            [expr {[highest $::span($track)] + 0.2}] [expr {$ty + $::track_width / 2}]
    }
}

proc port {net track} {
    set x [expr {[lowest $::span($track)] - 0.17}]
    set y $::track($track)
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c metal3
}

# ------------------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------------------

# rows and channels (um)
set row_return   0.0
channel A 2.7  {VSSA lv hv gtv runa gvd bitb gvv bit}
set row_nlogic   11.2
channel B 11.8 {VSSA g1x gtv lv gtd vg vcm ht gvv VDDA gvd g3x}
set row_plogic   20.1
channel C 23.6 {gtv runa gtd bitb bit gvd ht hv}
set row_cascode  32.0
channel D 35.5 {st sv vcp}
set row_mirror   40.4
channel E 43.9 {VDDA vbp vbv}

# columns (um)
set return_x0    11.5
set return_pitch 23.0
set mirror_x0    21.5
set mirror_pitch 19.0
set logic_x0     6.0
set logic_pitch  4.0
set vssa_x       -0.5
set vdda_x       127.0

# ------------------------------------------------------------------------------
# NMOS return mirror, ABBA with dummies
# ------------------------------------------------------------------------------

set return_row {MDN1 NR1a NR2a NR2b NR1b MDN2}
foreach name $return_row index {0 1 2 3 4 5} {
    device $name nfet_01v8 2 20 [expr {$return_x0 + $index * $return_pitch}] $row_return
}
foreach name {MDN1 MDN2} { tie_top $name }

# diode: drain stripe joined to the gate contact
foreach name {NR1a NR1b} {
    dict with devices($name) {}
    rect metal1 [expr {$x + $stripe - 0.34}] [expr {$y + 0.8}] [expr {$x + $stripe + 0.115}] [expr {$y + $gate + 0.115}]
    stub $name a A.VSSA
    stub $name b A.hv
}
foreach name {NR2a NR2b} {
    stub $name a  A.VSSA
    stub $name b  A.lv
    stub $name gt A.hv
}

# ------------------------------------------------------------------------------
# Steering switches and decode
# ------------------------------------------------------------------------------

# Row of NMOS aligned on the top of the guard ring, row of PMOS on its bottom,
# offset by half a pitch so that their stubs into channel B never meet. Every
# stripe goes into channel B and every gate goes away from it, from its one
# contact, so that no stub crosses its own gate. The decode for
# I_TEMP sits left of the switches and the decode for I_VBE right of them, so
# that each gate drives a few microns of wire.
set nlogic {
    G1N1 0.84 0.15 g1x  gtv  runa
    G1N2 0.84 0.15 VSSA g1x  bitb
    G2N  0.42 0.15 VSSA gtd  gtv
    SV1  1    0.5  lv   vg   gvv
    SV2  1    0.5  lv   vcm  gvd
    G4N  0.42 0.15 VSSA gvv  gvd
    G3N1 0.84 0.15 g3x  gvd  runa
    G3N2 0.84 0.15 VSSA g3x  bit
}
set plogic {
    G1P1 0.84 0.15 VDDA gtv  runa
    G1P2 0.84 0.15 VDDA gtv  bitb
    G2P  0.84 0.15 VDDA gtd  gtv
    ST1  1    0.5  ht   vg   gtv
    ST2  1    0.5  ht   vcm  gtd
    G4P  0.84 0.15 VDDA gvv  gvd
    G3P1 0.84 0.15 VDDA gvd  runa
    G3P2 0.84 0.15 VDDA gvd  bit
}

set index 0
foreach {name w l a b g} $nlogic {
    device $name nfet_01v8 $w $l [expr {$logic_x0 + $index * $logic_pitch}] [expr {$row_nlogic - $w / 2.0 - 0.63}] bottom
    stub $name a  B.$a
    stub $name b  B.$b
    stub $name gb A.$g
    incr index
}
set index 0
foreach {name w l a b g} $plogic {
    device $name pfet_01v8 $w $l [expr {$logic_x0 + ($index + 0.5) * $logic_pitch}] [expr {$row_plogic + $w / 2.0 + 0.655}] top
    stub $name a  B.$a
    stub $name b  B.$b
    stub $name gt C.$g
    incr index
}

# ------------------------------------------------------------------------------
# PMOS copies and cascodes, one common-centroid row each
# ------------------------------------------------------------------------------

set cascode_row {MCD1 MTCa MVCa MVCb MTCb MCD2}
set mirror_row  {MDT1 MTa MVa MVb MTb MDT2}
foreach cascode $cascode_row mirror $mirror_row index {0 1 2 3 4 5} {
    set x [expr {$mirror_x0 + $index * $mirror_pitch}]
    device $cascode pfet_01v8 4 1 $x $row_cascode
    device $mirror pfet_01v8 4 16 $x $row_mirror
}
foreach name {MCD1 MCD2 MDT1 MDT2} { tie_top $name }

foreach {cascode mirror mid out bias} {MTCa MTa st ht vbp  MTCb MTb st ht vbp  MVCa MVa sv hv vbv  MVCb MVb sv hv vbv} {
    stub $cascode a  D.$mid
    stub $cascode b  C.$out
    stub $cascode gt D.vcp
    stub $mirror  a  E.VDDA
    stub $mirror  b  D.$mid
    stub $mirror  gt E.$bias
}

# n-wells of the PMOS rows merged, tied through the guard rings
rect nwell [expr {$logic_x0 + 0.5 * $logic_pitch - 1.4}] [expr {$row_plogic - 0.3}] \
    [expr {$mirror_x0 + 5 * $mirror_pitch + 9.0}] [expr {$row_mirror + 3.1}]

# ------------------------------------------------------------------------------
# Risers and supplies
# ------------------------------------------------------------------------------

# Risers run in the free columns halfway between an NMOS and a PMOS, at odd
# micrometres from the first NMOS. The gtd and gvv risers are kept clear of the
# vg stubs, because every femtofarad between them adds 1.8 fC to a transition.
foreach {column tracks} {
    1  {A.runa C.runa}
    5  {A.bitb C.bitb}
    7  {B.gtd C.gtd}
    9  {A.gtv B.gtv C.gtv}
    15 {A.lv B.lv}
    17 {B.ht C.ht}
    19 {A.gvv B.gvv}
    21 {A.gvd B.gvd C.gvd}
    29 {A.bit C.bit}
    31 {A.hv C.hv}
} {
    riser [expr {$logic_x0 + $column}] $tracks
}

set nlogic_names [lmap {name w l a b g} $nlogic {set name}]
set plogic_names [lmap {name w l a b g} $plogic {set name}]
set ground_rings [list [ring_line $return_row top $vssa_x] [ring_line $nlogic_names top $vssa_x]]
riser $vssa_x {A.VSSA B.VSSA} $ground_rings
set supply_rings [list [ring_line $plogic_names bottom $vdda_x] [ring_line $cascode_row top $vdda_x] \
    [ring_line $mirror_row top $vdda_x]]
riser $vdda_x {B.VDDA E.VDDA} $supply_rings

draw_tracks

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach {net where} {
    VDDA E.VDDA  VSSA A.VSSA  vbp E.vbp  vbv E.vbv  vcp D.vcp
    bit C.bit  bitb C.bitb  runa C.runa  vg B.vg  vcm B.vcm
} {
    port $net $where
}

select top cell
save lewt_mirror_bank
gds write lewt_mirror_bank
quit -noprompt
