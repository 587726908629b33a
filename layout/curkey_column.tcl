# curkey_column: sixteen 10T cells and, for each of the two read ports, two forced-keeper local bit lines and a NAND2
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/curkey_column.tcl

file mkdir build/layout
drc off
snap internal
load curkey_column_build

# Drawing helpers, in um from the block origin. A placed group (cell or strip half) sets
# its origin and the sign of y, so mirrored copies come from the same lines.

set origin_x 0
set origin_y 0
set sign 1

proc place {x y s} {
    global origin_x origin_y sign
    set origin_x $x
    set origin_y $y
    set sign $s
}

proc to_internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y sign
    set xa [to_internal [expr {$origin_x + min($x1, $x2)}]]
    set xb [to_internal [expr {$origin_x + max($x1, $x2)}]]
    set ya [to_internal [expr {$origin_y + $sign * $y1}]]
    set yb [to_internal [expr {$origin_y + $sign * $y2}]]
    box $xa [expr {min($ya, $yb)}] $xb [expr {max($ya, $yb)}]
    paint $layer
}

# met1 pad, li pad and the contact between them
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# via1 with its metal stretched along y (default) or along x
proc via1 {x y {along y}} {
    set dx [expr {$along eq "x" ? 0.16 : 0.13}]
    set dy [expr {$along eq "x" ? 0.13 : 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Generated devices: one definition for each size and contact choice, placed by the
# centre of its diffusion. "gate" is top, bottom or both, in the group's own y.

array set device_cache {}
set device_count 0

proc device {model w l x y gate} {
    global device_cache device_count sign origin_x origin_y
    if {$sign < 0} {
        set gate [dict get {top bottom bottom top both both} $gate]
    }
    set key "$model $w $l $gate"
    if {![info exists device_cache($key)]} {
        set params [sky130::${model}_defaults]
        dict set params w $w
        dict set params l $l
        dict set params guard 0
        dict set params topc [expr {$gate ne "bottom"}]
        dict set params botc [expr {$gate ne "top"}]
        box 0 0 0 0
        magic::gencell sky130::$model probe_device {*}$params
        set definition [instance list celldef probe_device]
        select cell probe_device
        delete
        set top [cellname list self]
        load $definition
        box -20000 -20000 20000 20000
        select area [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
        set bounds [select bbox]
        select clear
        load $top
        set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
        set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
        set device_cache($key) [list $definition $centre_x $centre_y]
    }
    lassign $device_cache($key) definition centre_x centre_y
    set px [expr {[to_internal [expr {$origin_x + $x}]] - $centre_x}]
    set py [expr {[to_internal [expr {$origin_y + $sign * $y}]] - $centre_y}]
    incr device_count
    getcell $definition child 0 0 parent $px $py
}

# Strip grid
set pitch 1.1
for {set k 1} {$k <= 6} {incr k} {
    set x$k [expr {0.7 + ($k - 1) * $pitch}]
}
set column_width 9.1

# Column wires on metal2 (GBL and GBL_B on metal3). VSS runs between the two ports' local
# bit lines as their shield.
array set line_x {WBL 0.48 WBLB 3.8 VDD 4.9 LBL 6.42 VSS 7.52 LBL_B 8.62 GBL 3.3 GBL_B 5.5}

# Bit cell, drawn from rectangles. Its y runs from the tap row it shares with its pair
# (y = 0) out to the edge it shares with the next pair. Word lines cross the diffusion on
# metal1, and their gates are contacted on the tap side and strapped down in li. The S and
# SB gates are contacted on the far side, where S runs in li and SB in metal1.
set cell_height 2.58
array set track_y {WWL 0.945 RWL 1.295 RWLB 1.645}
set pad_y 0.48
set gate_pad_y 2.07
set s_line_y 2.41
set diff_far 1.795

# x of each contact (c) and gate (g) along the three strips
proc strip_x {start pitches} {
    set result [list $start]
    set x $start
    foreach step $pitches {
        set x [expr {$x + $step}]
        lappend result $x
    }
    return $result
}
lassign [strip_x 0.48 {0.46 0.33 0.51 0.29 0.29 0.51 0.33 0.46}] c0 g1 c1 g2 c2 g3 c3 g4 c4
lassign [strip_x [expr {$c4 + 0.81}] {0.42 0.27 0.27 0.42}] c5 g5 c6 g6 c7
lassign [strip_x [expr {$c7 + 0.81}] {0.34 0.42 0.22 0.22 0.42 0.34}] c8 g7 g8 c10 g9 g10 c12
set well_left [expr {$c5 - 0.325}]
set well_right [expr {$c7 + 0.325}]

# diffusion contact on a diffusion from y1 to y2, with li carried 0.08 um past both ends
proc diff_contact {type x y1 y2} {
    rect $type [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.14}]
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
}

# poly contact and pad, li carried 0.08 um along y (or along x where a neighbour is close in y)
proc poly_contact {x y {li_along y}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$li_along eq "y"} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

# gate of width w ending at y_far, poly from y_poly1 to y_poly2
proc gate {type x w y_far y_poly1 y_poly2} {
    rect poly [expr {$x - 0.075}] $y_poly1 [expr {$x + 0.075}] $y_poly2
    rect $type [expr {$x - 0.075}] [expr {$y_far - $w}] [expr {$x + 0.075}] $y_far
}

proc bitcell {} {
    global c0 g1 c1 g2 c2 g3 c3 g4 c4 c5 g5 c6 g6 c7 c8 g7 g8 c10 g9 g10 c12
    global column_width track_y pad_y gate_pad_y s_line_y diff_far line_x well_left well_right
    global device_count
    incr device_count 10
    set far $diff_far
    set access [expr {$far - 0.55}]
    set pull_down [expr {$far - 0.84}]
    set read [expr {$far - 1.0}]

    # The pull-ups stop 0.045 um short of the far edge, because a poly contact must keep
    # 0.235 um from P diffusion (licon.9 with psdm.5a) where 0.19 um does for N.
    set pull_up_far [expr {$far - 0.045}]
    set pull_up [expr {$pull_up_far - 0.42}]

    # word line tracks across the diffusion
    foreach name {WWL RWL RWLB} {
        rect metal1 0 [expr {$track_y($name) - 0.085}] $column_width [expr {$track_y($name) + 0.085}]
    }

    # write and storage strip: WBL, MAX0, S, MPD0, VSS, MPD1, SB, MAX1, WBLB
    set jog1 [expr {$c1 + 0.145}]
    set jog2 [expr {$c3 - 0.145}]
    rect ndiff [expr {$c0 - 0.145}] $access [expr {$g1 - 0.075}] $far
    rect ndiff [expr {$g1 + 0.075}] $access $jog1 $far
    rect ndiff $jog1 $pull_down [expr {$g2 - 0.075}] $far
    rect ndiff [expr {$g2 + 0.075}] $pull_down [expr {$g3 - 0.075}] $far
    rect ndiff [expr {$g3 + 0.075}] $pull_down $jog2 $far
    rect ndiff $jog2 $access [expr {$g4 - 0.075}] $far
    rect ndiff [expr {$g4 + 0.075}] $access [expr {$c4 + 0.145}] $far
    gate nfet $g1 0.55 $far $pad_y [expr {$far + 0.13}]
    gate nfet $g4 0.55 $far $pad_y [expr {$far + 0.13}]
    gate nfet $g2 0.84 $far [expr {$pull_down - 0.13}] $gate_pad_y
    gate nfet $g3 0.84 $far [expr {$pull_down - 0.13}] $gate_pad_y
    foreach x [list $c0 $c1 $c3 $c4] {
        diff_contact ndiffc $x $access $far
    }
    diff_contact ndiffc $c2 $pull_down $far

    # pull-ups: SB, MPU1, VDD, MPU0, S
    rect nwell $well_left 0 $well_right [expr {$far + 0.785}]
    rect pdiff [expr {$c5 - 0.145}] $pull_up [expr {$g5 - 0.075}] $pull_up_far
    rect pdiff [expr {$g5 + 0.075}] $pull_up [expr {$g6 - 0.075}] $pull_up_far
    rect pdiff [expr {$g6 + 0.075}] $pull_up [expr {$c7 + 0.145}] $pull_up_far
    gate pfethvt $g5 0.42 $pull_up_far [expr {$pull_up - 0.13}] $gate_pad_y
    gate pfethvt $g6 0.42 $pull_up_far [expr {$pull_up - 0.13}] $gate_pad_y
    foreach x [list $c5 $c6 $c7] {
        diff_contact pdiffc $x $pull_up $pull_up_far
    }

    # read stacks: LBL, MRW, X, MRD, VSS, MRDB, XB, MRWB, LBL_B
    rect ndiff [expr {$c8 - 0.145}] $read [expr {$g7 - 0.075}] $far
    rect ndiff [expr {$g7 + 0.075}] $read [expr {$g8 - 0.075}] $far
    rect ndiff [expr {$g8 + 0.075}] $read [expr {$g9 - 0.075}] $far
    rect ndiff [expr {$g9 + 0.075}] $read [expr {$g10 - 0.075}] $far
    rect ndiff [expr {$g10 + 0.075}] $read [expr {$c12 + 0.145}] $far
    gate nfet $g7 1.0 $far $pad_y [expr {$far + 0.13}]
    gate nfet $g10 1.0 $far $pad_y [expr {$far + 0.13}]
    gate nfet $g8 1.0 $far [expr {$read - 0.13}] $gate_pad_y
    gate nfet $g9 1.0 $far [expr {$read - 0.13}] $gate_pad_y
    foreach x [list $c8 $c10 $c12] {
        diff_contact ndiffc $x $read $far
    }

    # word line gates, strapped in li to their tracks
    foreach {x name} [list $g1 WWL $g4 WWL $g7 RWL $g10 RWLB] {
        poly_contact $x $pad_y
        rect locali [expr {$x - 0.085}] $pad_y [expr {$x + 0.085}] $track_y($name)
        mcon $x $track_y($name)
    }

    # S: storage node, pull-up drain, and the gates of MPD1, MPU1 and both read stacks
    rect poly [expr {$g8 - 0.075}] [expr {$gate_pad_y - 0.165}] [expr {$g9 + 0.075}] [expr {$gate_pad_y + 0.165}]
    rect polycont [expr {$c10 - 0.085}] [expr {$gate_pad_y - 0.085}] [expr {$c10 + 0.085}] [expr {$gate_pad_y + 0.085}]
    foreach x [list $g3 $g5] {
        poly_contact $x $gate_pad_y
    }
    foreach x [list $c1 $c7] {
        rect locali [expr {$x - 0.085}] [expr {$far - 0.5}] [expr {$x + 0.085}] [expr {$s_line_y + 0.085}]
    }
    foreach x [list $g3 $g5 $c10] {
        rect locali [expr {$x - 0.085}] [expr {$gate_pad_y - 0.165}] [expr {$x + 0.085}] [expr {$s_line_y + 0.085}]
    }
    rect locali [expr {$c1 - 0.085}] [expr {$s_line_y - 0.085}] [expr {$c10 + 0.085}] [expr {$s_line_y + 0.085}]

    # SB: storage node, pull-up drain, and the gates of MPD0 and MPU0, on metal1
    foreach x [list $g2 $g6] {
        poly_contact $x $gate_pad_y x
        mcon $x $gate_pad_y
    }
    foreach x [list $c3 $c5] {
        rect locali [expr {$x - 0.085}] [expr {$far - 0.5}] [expr {$x + 0.085}] [expr {$gate_pad_y + 0.085}]
        mcon $x $gate_pad_y
    }
    rect metal1 [expr {$g2 - 0.145}] [expr {$gate_pad_y - 0.115}] [expr {$g6 + 0.145}] [expr {$gate_pad_y + 0.115}]

    # VSS contacts in li up to the tap row
    rect locali [expr {$c2 - 0.085}] 0 [expr {$c2 + 0.085}] [expr {$far - 0.5}]
    rect locali [expr {$c10 - 0.085}] 0 [expr {$c10 + 0.085}] [expr {$far - 0.5}]

    # VDD contact up to its own well tap and across to the VDD line
    rect locali [expr {$c6 - 0.085}] [expr {$pad_y - 0.085}] [expr {$c6 + 0.085}] [expr {$far - 0.3}]
    rect nsubdiff [expr {$c6 + 0.17}] [expr {$pad_y - 0.145}] [expr {$c6 + 0.58}] [expr {$pad_y + 0.145}]
    rect nsubdiffcont [expr {$c6 + 0.29}] [expr {$pad_y - 0.085}] [expr {$c6 + 0.46}] [expr {$pad_y + 0.085}]
    rect locali [expr {$c6 - 0.085}] [expr {$pad_y - 0.085}] [expr {$c6 + 0.54}] [expr {$pad_y + 0.085}]
    mcon $c6 $pad_y
    rect metal1 [expr {$line_x(VDD) - 0.13}] [expr {$pad_y - 0.115}] [expr {$c6 + 0.145}] [expr {$pad_y + 0.115}]
    via1 $line_x(VDD) $pad_y

    # write bit lines at the tap side, local bit lines at the far side
    foreach {x name} [list $c0 WBL $c4 WBLB] {
        rect locali [expr {$x - 0.085}] [expr {$pad_y - 0.085}] [expr {$x + 0.085}] [expr {$far - 0.5}]
        mcon $x $pad_y
        rect metal1 [expr {min($x, $line_x($name)) - 0.13}] [expr {$pad_y - 0.115}] [expr {max($x, $line_x($name)) + 0.13}] [expr {$pad_y + 0.115}]
        via1 $line_x($name) $pad_y
    }
    foreach {x name} [list $c8 LBL $c12 LBL_B] {
        rect locali [expr {$x - 0.085}] [expr {$far - 0.5}] [expr {$x + 0.085}] [expr {$gate_pad_y + 0.085}]
        mcon $x $gate_pad_y
        rect metal1 [expr {min($x, $line_x($name)) - 0.13}] [expr {$gate_pad_y - 0.115}] [expr {max($x, $line_x($name)) + 0.13}] [expr {$gate_pad_y + 0.115}]
        via1 $line_x($name) $gate_pad_y
    }
}

# Substrate tap row of a cell pair on VSS, centred on y = 0 and broken around the well column.
# It is only 0.32 um tall so that the word line gate contacts keep 0.235 um from it.
proc cell_tap_row {} {
    global column_width line_x well_left well_right
    foreach {left right} [list 0.14 [expr {$well_left - 0.2}] [expr {$well_right + 0.2}] [expr {$column_width - 0.14}]] {
        rect psubdiff $left -0.16 $right 0.16
        rect psubdiffcont [expr {$left + 0.16}] -0.085 [expr {$right - 0.16}] 0.085
        rect mcon [expr {$left + 0.16}] -0.085 [expr {$right - 0.16}] 0.085
    }
    rect locali 0.2 -0.1 [expr {$column_width - 0.2}] 0.1
    rect metal1 0 -0.12 $column_width 0.12
    via1 $line_x(VSS) 0 x
}

# Substrate tap row on VSS, centred on y = 0
proc tap_row {} {
    global column_width line_x
    rect psubdiff 0.14 -0.2 [expr {$column_width - 0.14}] 0.2
    rect psubdiffcont 0.3 -0.085 [expr {$column_width - 0.3}] 0.085
    rect locali 0.2 -0.1 [expr {$column_width - 0.2}] 0.1
    rect mcon 0.3 -0.085 [expr {$column_width - 0.3}] 0.085
    rect metal1 0 -0.17 $column_width 0.17
    via1 $line_x(VSS) 0
}

# Well tap row on VDD, centred on y = 0, for a well from x_left to x_right
proc well_row {x_left x_right} {
    global column_width line_x
    rect nwell $x_left -0.38 $x_right 0.38
    rect nsubdiff [expr {$x_left + 0.18}] -0.2 [expr {$x_right - 0.18}] 0.2
    rect nsubdiffcont [expr {$x_left + 0.3}] -0.085 [expr {$x_right - 0.3}] 0.085
    rect locali [expr {$x_left + 0.22}] -0.1 [expr {$x_right - 0.22}] 0.1
    rect mcon [expr {$x_left + 0.3}] -0.085 [expr {$x_right - 0.3}] 0.085
    rect metal1 0 -0.17 $column_width 0.17
    via1 $line_x(VDD) 0
}

# One half of a port's keeper strip: curkey_lbl and one side of that port's NAND2, from
# the strip's n-tap row (y = 0) downward. The upper half is placed as drawn, the lower one
# mirrored. Tracks and straps are given in column x, the devices in the group's own x.
# The NAND2 pull-ups grow downward from the PMOS row, and every row below them drops with
# them, so the strip grows in height and keeps the column pitch.
set pull_up_w 2.0
set drop [expr {$pull_up_w - 1.0}]
set strip_half [expr {6.37 + $drop}]
array set strap_x {T 1.2 TB 1.65 PREB 2.8}
array set strip_track [list TB -0.44 T [expr {-4.985 - $drop}] PREB [expr {-5.445 - $drop}]]

proc keeper_half {stack} {
    global x1 x2 x3 x4 x5 x6 column_width line_x strap_x strip_track origin_x pull_up_w drop
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_hvt
    set left [expr {-$origin_x}]
    set right [expr {$column_width - $origin_x}]

    # PMOS row, tops level at -1.8: precharge, inverter, gate PMOS, hold PMOS, keeper, NAND2 pull-up
    device $pfet 0.84 0.15 $x1 -2.22 bottom
    device $pfet 0.42 0.15 $x2 -2.01 both
    device $pfet 0.42 0.15 $x3 -2.01 top
    device $pfet 0.42 0.3 $x4 -2.01 bottom
    device $pfet 0.42 0.15 $x5 -2.01 bottom
    device $pfet $pull_up_w 0.15 $x6 [expr {-1.8 - $pull_up_w / 2}] both
    rect nwell $left 0 $right [expr {-3.2 - $drop}]

    # NMOS row, tops level at -3.8 - drop: inverter, gate NMOS, NAND2 stack device
    set n_row [expr {-$drop}]
    device $nfet 0.42 0.15 $x2 [expr {$n_row - 4.01}] top
    device $nfet 0.42 0.15 $x3 [expr {$n_row - 4.01}] bottom
    device $nfet 1.0 0.15 $x6 [expr {$n_row - 4.3}] top

    # TB track, its gate reached in li under the line track
    rect metal1 $left -0.525 $right -0.355
    rect locali [expr {$x3 - 0.085}] -1.61 [expr {$x3 + 0.085}] -0.44
    mcon $x3 -0.44
    rect metal1 [expr {$x3 - 0.145}] -1.64 [expr {$x3 + 0.145}] -1.35
    via1 [expr {$strap_x(TB) + $left}] $strip_track(TB) x

    # VDD shield between TB and the line track: TB falls as the keepers return, and its
    # coupling alone took 70 mV off a line that must stay high
    rect metal1 $left -0.85 $right -0.71
    mcon [expr {$x1 + 0.22}] -0.78

    # local bit line track: precharge, keeper, inverter and NAND2 gates, cell column wire
    rect metal1 0.365 -1.205 6.55 -1.035
    rect metal1 [expr {$x1 - 0.335}] -1.8 [expr {$x1 - 0.105}] -1.035
    rect metal1 [expr {$x2 - 0.07}] -1.64 [expr {$x2 + 0.07}] -1.035
    rect metal1 [expr {$x5 + 0.105}] -1.8 [expr {$x5 + 0.335}] -1.035
    rect metal1 [expr {$x6 - 0.145}] -1.64 [expr {$x6 + 0.145}] -1.035
    via1 $line_x(LBL) -1.12 x

    # VDD bridges, each in li up to the n-tap row
    rect metal1 [expr {$x1 + 0.105}] -2.15 [expr {$x2 - 0.105}] -1.85
    rect locali [expr {$x1 + 0.135}] -1.78 [expr {$x1 + 0.305}] 0
    rect metal1 [expr {$x4 + 0.18}] -2.15 [expr {$x5 - 0.105}] -1.85
    rect locali [expr {$x5 - 0.305}] -1.78 [expr {$x5 - 0.135}] 0
    rect locali [expr {$x6 + 0.135}] -2.5 [expr {$x6 + 0.505}] -1.78
    rect locali [expr {$x6 + 0.335}] -1.78 [expr {$x6 + 0.505}] 0

    # inverter gates, then its output OUT down to the NMOS
    rect metal1 [expr {$x2 - 0.145}] [expr {$n_row - 3.64}] [expr {$x2 + 0.145}] -2.38
    rect metal1 [expr {$x2 + 0.105}] -2.15 [expr {$x3 - 0.105}] -1.85
    rect metal1 [expr {$x2 + 0.105}] [expr {$n_row - 4.15}] [expr {$x3 - 0.105}] [expr {$n_row - 3.85}]
    rect metal1 2.28 [expr {$n_row - 4.15}] 2.42 -1.85

    # keeper gate P: transmission gate and hold PMOS, across to the keeper in li
    rect metal1 [expr {$x3 + 0.105}] -2.22 [expr {$x4 - 0.18}] -1.85
    rect metal1 3.38 [expr {$n_row - 4.15}] 3.52 -1.85
    rect metal1 [expr {$x3 + 0.105}] [expr {$n_row - 4.15}] 3.52 [expr {$n_row - 3.85}]
    mcon 3.45 -2.975
    rect locali 3.365 -3.06 [expr {$x5 + 0.085}] -2.89
    rect locali [expr {$x5 - 0.085}] -3.06 [expr {$x5 + 0.085}] -2.41
    rect metal1 [expr {$x5 - 0.145}] -2.67 [expr {$x5 + 0.145}] -2.38

    # NAND2 side: gates joined, pull-up and stack to GBL, stack node N down the strip
    rect metal1 [expr {$x6 - 0.145}] [expr {$n_row - 3.64}] [expr {$x6 + 0.145}] [expr {$n_row - 2.96}]
    rect poly [expr {$x6 - 0.165}] [expr {$n_row - 3.4}] [expr {$x6 + 0.165}] [expr {$n_row - 3.2}]
    via1 5.98 -2.22
    via1 $line_x(LBL) [expr {$n_row - 4.3}]
    if {$stack eq "upper"} {
        via1 5.98 [expr {$n_row - 4.3}]
    } else {
        rect locali [expr {$x6 - 0.305}] [expr {$n_row - 5.9}] [expr {$x6 - 0.135}] [expr {$n_row - 4.7}]
    }

    # T track: gate NMOS below, hold PMOS through the NMOS row
    rect metal1 $left [expr {$n_row - 5.11}] $right [expr {$n_row - 4.94}]
    rect metal1 [expr {$x3 - 0.145}] [expr {$n_row - 4.94}] [expr {$x3 + 0.145}] [expr {$n_row - 4.38}]
    rect metal1 [expr {$x4 - 0.07}] [expr {$n_row - 4.94}] [expr {$x4 + 0.07}] -2.61
    via1 [expr {$strap_x(T) + $left}] $strip_track(T) x

    # PREB track, the precharge gate reached in li under T
    rect metal1 $left [expr {$n_row - 5.59}] $right [expr {$n_row - 5.3}]
    rect metal1 [expr {$x1 - 0.07}] [expr {$n_row - 4.65}] [expr {$x1 + 0.07}] -3.03
    mcon $x1 [expr {$n_row - 4.65}]
    rect locali [expr {$x1 - 0.085}] [expr {$n_row - 5.445}] [expr {$x1 + 0.085}] [expr {$n_row - 4.65}]
    mcon $x1 [expr {$n_row - 5.445}]
    via1 [expr {$strap_x(PREB) + $left}] $strip_track(PREB) x

    # inverter VSS in li down to the tap row
    rect locali [expr {$x2 - 0.305}] [expr {$n_row - 5.9}] [expr {$x2 - 0.135}] [expr {$n_row - 4.2}]
}

# One port's keeper strip from its bottom n-tap row up: both keeper halves, the NAND2 and
# its output onto metal3 down to the bottom edge. Port B's devices sit 2.2 um to the right,
# so its local bit lines and NAND2 wire come out on the LBL_B line.
proc keeper_strip {bottom shift gbl_x} {
    global strip_half column_width line_x strap_x strip_track drop
    set top [expr {$bottom + 2 * $strip_half}]
    set middle [expr {$bottom + $strip_half}]

    place 0 $bottom 1
    well_row 0 $column_width
    place 0 [expr {$middle - 0.47}] 1
    tap_row
    place 0 [expr {$middle + 0.47}] 1
    tap_row
    place 0 $top 1
    well_row 0 $column_width
    place $shift $top 1
    keeper_half upper
    place $shift $bottom -1
    keeper_half lower

    # NAND2 output across the strip middle, then down on metal3 over the cells
    place $shift 0 1
    rect metal2 5.88 [expr {$bottom + 2.22}] 6.08 [expr {$top - 2.22}]
    via1 5.98 $middle
    place 0 0 1
    rect metal1 [expr {$gbl_x - 0.13}] [expr {$middle - 0.16}] [expr {$shift + 6.11}] [expr {$middle + 0.16}]
    via1 $gbl_x $middle
    rect metal2 [expr {$gbl_x - 0.185}] [expr {$middle - 0.16}] [expr {$gbl_x + 0.185}] [expr {$middle + 0.16}]
    rect via2 [expr {$gbl_x - 0.14}] [expr {$middle - 0.14}] [expr {$gbl_x + 0.14}] [expr {$middle + 0.14}]
    rect metal3 [expr {$gbl_x - 0.25}] [expr {$middle - 0.25}] [expr {$gbl_x + 0.25}] [expr {$middle + 0.25}]
    rect metal3 [expr {$gbl_x - 0.15}] 0 [expr {$gbl_x + 0.15}] $middle

    # stack node N across the strip
    set line [expr {$shift + $line_x(LBL)}]
    rect metal2 [expr {$line - 0.1}] [expr {$bottom + 4.3 + $drop}] [expr {$line + 0.1}] [expr {$top - 4.3 - $drop}]

    # straps joining the two copies of T, TB and PREB
    foreach name {T TB PREB} {
        set low [expr {$bottom - $strip_track($name)}]
        set high [expr {$top + $strip_track($name)}]
        rect metal2 [expr {$strap_x($name) - 0.1}] $low [expr {$strap_x($name) + 0.1}] $high
    }
}

# Column, bottom up: words 15 to 8, port B's strip, port A's strip, words 7 to 0. Cells
# are mirrored in pairs about their shared tap row, and each segment keeps 0.2 um from its
# strip so that the S lines of its end cells clear the strip's well row.
set segment_height [expr {8 * $cell_height}]
set strip_gap 0.2
set strip_bottom [expr {$segment_height + $strip_gap}]
set strip_middle [expr {$strip_bottom + 2 * $strip_half}]
set strip_top [expr {$strip_middle + 2 * $strip_half}]
set segment0_bottom [expr {$strip_top + $strip_gap}]
set column_height [expr {$segment0_bottom + $segment_height}]

proc cell_pair {tap} {
    place 0 $tap 1
    cell_tap_row
    bitcell
    place 0 $tap -1
    bitcell
}

for {set pair 0} {$pair < 4} {incr pair} {
    cell_pair [expr {(2 * $pair + 1) * $cell_height}]
    cell_pair [expr {$segment0_bottom + (2 * $pair + 1) * $cell_height}]
}

# word w: tap row y and the side its cell lies on
proc word_place {word} {
    global cell_height segment0_bottom
    if {$word < 8} {
        set pair [expr {3 - $word / 2}]
        set tap [expr {$segment0_bottom + (2 * $pair + 1) * $cell_height}]
    } else {
        set pair [expr {(15 - $word) / 2}]
        set tap [expr {(2 * $pair + 1) * $cell_height}]
    }
    return [list $tap [expr {$word % 2 ? -1 : 1}]]
}

keeper_strip $strip_middle 0 $line_x(GBL)
keeper_strip $strip_bottom 2.2 $line_x(GBL_B)

# local bit lines, each from its segment's far end to its own port's strip
place 0 0 1
foreach {name low high} [list \
        LBL [expr {$strip_top - 1.12}] $column_height \
        LBL 0 [expr {$strip_middle + 1.12}] \
        LBL_B [expr {$strip_middle - 1.12}] $column_height \
        LBL_B 0 [expr {$strip_bottom + 1.12}]] {
    rect metal2 [expr {$line_x($name) - 0.1}] $low [expr {$line_x($name) + 0.1}] $high
}

# bit lines and supplies along the column
foreach name {WBL WBLB VDD VSS} {
    rect metal2 [expr {$line_x($name) - 0.1}] 0 [expr {$line_x($name) + 0.1}] $column_height
}

# One flat cell under the schematic's name, ports labelled on metal in the schematic's order
select top cell
flatten curkey_column
load curkey_column
set port_index 0

proc pin {name layer x1 y1 x2 y2 {port true}} {
    global port_index
    place 0 0 1
    box [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2]
    label $name c $layer
    if {$port} {
        incr port_index
        port make $port_index
    }
}

foreach prefix {RWL RWLB WWL} {
    for {set word 0} {$word < 16} {incr word} {
        lassign [word_place $word] tap side
        set y [expr {$tap + $side * $track_y($prefix)}]
        pin $prefix$word metal1 0 [expr {$y - 0.05}] 0.2 [expr {$y + 0.05}]
    }
}
pin WBL metal2 [expr {$line_x(WBL) - 0.1}] 0 [expr {$line_x(WBL) + 0.1}] 0.2
pin WBLB metal2 [expr {$line_x(WBLB) - 0.1}] 0 [expr {$line_x(WBLB) + 0.1}] 0.2
foreach {suffix strip} [list "" $strip_top _B $strip_middle] {
    foreach name {PREB T TB} {
        set y [expr {$strip + $strip_track($name)}]
        pin $name$suffix metal1 0 [expr {$y - 0.05}] 0.2 [expr {$y + 0.05}]
    }
}
foreach name {GBL GBL_B} {
    pin $name metal3 [expr {$line_x($name) - 0.15}] 0 [expr {$line_x($name) + 0.15}] 0.3
}
pin VDD metal2 [expr {$line_x(VDD) - 0.1}] 0 [expr {$line_x(VDD) + 0.1}] 0.2
pin VSS metal2 [expr {$line_x(VSS) - 0.1}] 0 [expr {$line_x(VSS) + 0.1}] 0.2

# local bit lines, named for probes
foreach {name line} {LBL0 LBL LBL1 LBL LBL_B0 LBL_B LBL_B1 LBL_B} {
    set x $line_x($line)
    if {[string index $name end] eq "0"} {
        pin $name metal2 [expr {$x - 0.1}] [expr {$column_height - 0.2}] [expr {$x + 0.1}] $column_height false
    } else {
        pin $name metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2 false
    }
}

gds write build/layout/curkey_column.gds
puts "curkey_column: $device_count devices, [format %.2f $column_width] by [format %.2f $column_height] um"
quit -noprompt
