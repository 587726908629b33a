# curkey_column: sixteen 8T cells, two local bit lines with forced keepers, NAND2 global driver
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

# Grid
set pitch 1.1
set column_width 6.9
for {set k 1} {$k <= 6} {incr k} {
    set x$k [expr {0.7 + ($k - 1) * $pitch}]
}
set cell_height 4.06

# Column wires on metal2
array set line_x {WBL 0.48 VDD 2.35 GBL 3.3 WBLB 4.22 VSS 4.88 LBL 6.42}

# Bit cell from its tap row (y = 0) up to its n-tap row (y = cell_height). The NMOS row
# sits on the tap side with its diffusion tops level at 1.62, the two pull-ups above it.
proc bitcell {} {
    global x1 x2 x3 x4 x5 x6 column_width line_x
    set top 1.62
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_hvt

    # devices
    device $nfet 0.55 0.15 $x1 [expr {$top - 0.275}] bottom
    device $nfet 0.84 0.15 $x2 [expr {$top - 0.42}] top
    device $nfet 0.84 0.15 $x3 [expr {$top - 0.42}] top
    device $nfet 0.55 0.15 $x4 [expr {$top - 0.275}] bottom
    device $nfet 1.0 0.15 $x5 [expr {$top - 0.5}] top
    device $nfet 1.0 0.15 $x6 [expr {$top - 0.5}] top
    device $pfet 0.42 0.15 $x2 3.23 bottom
    device $pfet 0.42 0.15 $x3 3.23 bottom

    # write word line, gates of both access devices
    rect metal1 0 0.31 $column_width 0.48
    foreach x [list $x1 $x4] {
        rect metal1 [expr {$x - 0.145}] 0.31 [expr {$x + 0.145}] 0.91
    }

    # read word line at the n-tap side
    rect metal1 0 3.58 $column_width 3.75
    rect metal1 [expr {$x6 - 0.07}] 1.78 [expr {$x6 + 0.07}] 3.75

    # S: access/pull-down bridge, up to the pull-up, across to the other inverter's gates
    rect metal1 [expr {$x1 + 0.105}] 1.17 [expr {$x2 - 0.105}] 1.62
    rect metal1 1.18 1.17 1.32 3.44
    rect metal1 1.18 3.02 [expr {$x2 - 0.105}] 3.44
    mcon 1.25 2.235
    rect locali 1.165 2.15 [expr {$x3 + 0.085}] 2.32
    rect locali [expr {$x3 - 0.085}] 1.81 [expr {$x3 + 0.085}] 2.83
    rect locali [expr {$x3 - 0.085}] 1.81 [expr {$x5 + 0.085}] 1.98
    rect metal1 [expr {$x3 - 0.145}] 1.78 [expr {$x3 + 0.145}] 2.07
    rect metal1 [expr {$x3 - 0.145}] 2.57 [expr {$x3 + 0.145}] 2.86
    rect metal1 [expr {$x5 - 0.145}] 1.78 [expr {$x5 + 0.145}] 2.07

    # SB: pull-down/access bridge, up to the pull-up, across to the first inverter's gates
    rect metal1 [expr {$x3 + 0.105}] 1.17 [expr {$x4 - 0.105}] 1.62
    rect metal1 3.38 1.17 3.52 3.44
    rect metal1 [expr {$x3 + 0.105}] 3.02 3.52 3.44
    rect metal1 [expr {$x2 - 0.145}] 1.78 [expr {$x2 + 0.145}] 2.86
    rect metal1 [expr {$x2 - 0.145}] 2.25 3.52 2.39

    # read stack node X
    rect metal1 [expr {$x5 + 0.105}] 0.9 [expr {$x6 - 0.105}] 1.4

    # VSS of the pull-downs and the read stack, in li down to the tap row
    rect locali [expr {$x2 + 0.135}] 0 [expr {$x3 - 0.135}] 0.85
    rect locali [expr {$x5 - 0.305}] 0 [expr {$x5 - 0.135}] 0.7

    # VDD bridge of the pull-ups
    rect metal1 [expr {$x2 + 0.105}] 3.02 [expr {$x3 - 0.105}] 3.44
    via1 $line_x(VDD) 3.23

    # bit lines and local bit line
    via1 $line_x(WBL) 1.345
    via1 $line_x(WBLB) 1.345
    via1 $line_x(LBL) 1.12

    # well of the pull-ups, joined to the n-tap row
    rect nwell 1.255 2.52 3.445 4.06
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

# One half of the keeper strip: curkey_lbl and one side of the NAND2, from the strip's
# n-tap row (y = 0) downward. The upper half is placed as drawn, the lower one mirrored.
set strip_half 6.37
array set strap_x {T 1.2 TB 1.65 PREB 2.8}
array set strip_track {TB -0.44 T -4.985 PREB -5.445}

proc keeper_half {stack} {
    global x1 x2 x3 x4 x5 x6 column_width line_x strap_x strip_track
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_hvt

    # PMOS row, tops level at -1.8: precharge, inverter, gate PMOS, hold PMOS, keeper, NAND2 pull-up
    device $pfet 0.84 0.15 $x1 -2.22 bottom
    device $pfet 0.42 0.15 $x2 -2.01 both
    device $pfet 0.42 0.15 $x3 -2.01 top
    device $pfet 0.42 0.3 $x4 -2.01 bottom
    device $pfet 0.42 0.15 $x5 -2.01 bottom
    device $pfet 1.0 0.15 $x6 -2.3 both
    rect nwell 0 0 $column_width -3.2

    # NMOS row, tops level at -3.8: inverter, gate NMOS, NAND2 stack device
    device $nfet 0.42 0.15 $x2 -4.01 top
    device $nfet 0.42 0.15 $x3 -4.01 bottom
    device $nfet 1.0 0.15 $x6 -4.3 top

    # TB track, its gate reached in li under the line track
    rect metal1 0 -0.525 $column_width -0.355
    rect locali [expr {$x3 - 0.085}] -1.61 [expr {$x3 + 0.085}] -0.44
    mcon $x3 -0.44
    rect metal1 [expr {$x3 - 0.145}] -1.64 [expr {$x3 + 0.145}] -1.35
    via1 $strap_x(TB) $strip_track(TB) x

    # VDD shield between TB and the line track: TB falls as the keepers return, and its
    # coupling alone took 70 mV off a line that must stay high
    rect metal1 0 -0.85 $column_width -0.71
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
    rect metal1 [expr {$x2 - 0.145}] -3.64 [expr {$x2 + 0.145}] -2.38
    rect metal1 [expr {$x2 + 0.105}] -2.15 [expr {$x3 - 0.105}] -1.85
    rect metal1 [expr {$x2 + 0.105}] -4.15 [expr {$x3 - 0.105}] -3.85
    rect metal1 2.28 -4.15 2.42 -1.85

    # keeper gate P: transmission gate and hold PMOS, across to the keeper in li
    rect metal1 [expr {$x3 + 0.105}] -2.22 [expr {$x4 - 0.18}] -1.85
    rect metal1 3.38 -4.15 3.52 -1.85
    rect metal1 [expr {$x3 + 0.105}] -4.15 3.52 -3.85
    mcon 3.45 -2.975
    rect locali 3.365 -3.06 [expr {$x5 + 0.085}] -2.89
    rect locali [expr {$x5 - 0.085}] -3.06 [expr {$x5 + 0.085}] -2.41
    rect metal1 [expr {$x5 - 0.145}] -2.67 [expr {$x5 + 0.145}] -2.38

    # NAND2 side: gates joined, pull-up and stack to GBL, stack node N down the strip
    rect metal1 [expr {$x6 - 0.145}] -3.64 [expr {$x6 + 0.145}] -2.96
    rect poly [expr {$x6 - 0.165}] -3.4 [expr {$x6 + 0.165}] -3.2
    via1 5.98 -2.22
    via1 $line_x(LBL) -4.3
    if {$stack eq "upper"} {
        via1 5.98 -4.3
    } else {
        rect locali [expr {$x6 - 0.305}] -5.9 [expr {$x6 - 0.135}] -4.7
    }

    # T track: gate NMOS below, hold PMOS through the NMOS row
    rect metal1 0 -5.11 $column_width -4.94
    rect metal1 [expr {$x3 - 0.145}] -4.94 [expr {$x3 + 0.145}] -4.38
    rect metal1 [expr {$x4 - 0.07}] -4.94 [expr {$x4 + 0.07}] -2.61
    via1 $strap_x(T) $strip_track(T) x

    # PREB track, the precharge gate reached in li under T
    rect metal1 0 -5.59 $column_width -5.3
    rect metal1 [expr {$x1 - 0.07}] -4.65 [expr {$x1 + 0.07}] -3.03
    mcon $x1 -4.65
    rect locali [expr {$x1 - 0.085}] -5.445 [expr {$x1 + 0.085}] -4.65
    mcon $x1 -5.445
    via1 $strap_x(PREB) $strip_track(PREB) x

    # inverter VSS in li down to the tap row
    rect locali [expr {$x2 - 0.305}] -5.9 [expr {$x2 - 0.135}] -4.2
}

# Column, bottom up: words 15 to 8, the keeper strip, words 7 to 0. Cells are mirrored in
# pairs about their shared tap row, and segment 0 mirrors segment 1 about the strip.
set segment_height [expr {8 * $cell_height}]
set strip_bottom $segment_height
set strip_top [expr {$strip_bottom + 2 * $strip_half}]
set column_height [expr {$strip_top + $segment_height}]
# one mirrored pair about its tap row, and the well row at its other side
proc cell_pair {tap well} {
    place 0 $tap 1
    tap_row
    place 0 $tap -1
    bitcell
    place 0 $tap 1
    bitcell
    place 0 $well 1
    well_row 1.255 3.445
}

for {set pair 0} {$pair < 4} {incr pair} {
    cell_pair [expr {(2 * $pair + 1) * $cell_height}] [expr {2 * $pair * $cell_height}]
    cell_pair [expr {$strip_top + (2 * $pair + 1) * $cell_height}] [expr {$strip_top + (2 * $pair + 2) * $cell_height}]
}

# word w: tap row y and the side its cell lies on
proc word_place {word} {
    global cell_height strip_top
    if {$word < 8} {
        set pair [expr {(7 - $word) / 2}]
        set tap [expr {$strip_top + (2 * $pair + 1) * $cell_height}]
    } else {
        set pair [expr {(15 - $word) / 2}]
        set tap [expr {(2 * $pair + 1) * $cell_height}]
    }
    return [list $tap [expr {$word % 2 ? -1 : 1}]]
}

place 0 $strip_bottom 1
well_row 0 $column_width
place 0 [expr {$strip_bottom + $strip_half - 0.47}] 1
tap_row
place 0 [expr {$strip_top - $strip_half + 0.47}] 1
tap_row
place 0 $strip_top 1
well_row 0 $column_width
keeper_half upper
place 0 $strip_bottom -1
keeper_half lower

# GBL from the NAND2 pull-ups to the bottom edge. It runs on metal3 through segment 1,
# because on metal2 between VDD and WBLB its 10 fF put the NAND2 stage over budget at ss_cold.
place 0 0 1
set strip_middle [expr {$strip_bottom + $strip_half}]
rect metal2 5.88 [expr {$strip_bottom + 2.22}] 6.08 [expr {$strip_top - 2.22}]
rect metal1 3.17 [expr {$strip_middle - 0.16}] 6.11 [expr {$strip_middle + 0.16}]
via1 5.98 $strip_middle
via1 $line_x(GBL) $strip_middle
rect metal2 [expr {$line_x(GBL) - 0.185}] [expr {$strip_middle - 0.16}] [expr {$line_x(GBL) + 0.185}] [expr {$strip_middle + 0.16}]
rect via2 [expr {$line_x(GBL) - 0.14}] [expr {$strip_middle - 0.14}] [expr {$line_x(GBL) + 0.14}] [expr {$strip_middle + 0.14}]
rect metal3 [expr {$line_x(GBL) - 0.25}] [expr {$strip_middle - 0.25}] [expr {$line_x(GBL) + 0.25}] [expr {$strip_middle + 0.25}]
rect metal3 [expr {$line_x(GBL) - 0.15}] 0 [expr {$line_x(GBL) + 0.15}] $strip_middle

# stack node N across the strip
rect metal2 6.32 [expr {$strip_bottom + 4.3}] 6.52 [expr {$strip_top - 4.3}]

# local bit lines, each from its segment's far end to the strip
rect metal2 6.32 0 6.52 [expr {$strip_bottom + 1.12}]
rect metal2 6.32 [expr {$strip_top - 1.12}] 6.52 $column_height

# bit lines and supplies along the column
foreach name {WBL WBLB VDD VSS} {
    rect metal2 [expr {$line_x($name) - 0.1}] 0 [expr {$line_x($name) + 0.1}] $column_height
}

# straps joining the two copies of T, TB and PREB
foreach name {T TB PREB} {
    set low [expr {$strip_bottom - $strip_track($name)}]
    set high [expr {$strip_top + $strip_track($name)}]
    rect metal2 [expr {$strap_x($name) - 0.1}] $low [expr {$strap_x($name) + 0.1}] $high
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

for {set word 0} {$word < 16} {incr word} {
    lassign [word_place $word] tap side
    set y [expr {$tap + $side * 3.665}]
    pin RWL$word metal1 0 [expr {$y - 0.05}] 0.2 [expr {$y + 0.05}]
}
for {set word 0} {$word < 16} {incr word} {
    lassign [word_place $word] tap side
    set y [expr {$tap + $side * 0.395}]
    pin WWL$word metal1 0 [expr {$y - 0.05}] 0.2 [expr {$y + 0.05}]
}
pin WBL metal2 [expr {$line_x(WBL) - 0.1}] 0 [expr {$line_x(WBL) + 0.1}] 0.2
pin WBLB metal2 [expr {$line_x(WBLB) - 0.1}] 0 [expr {$line_x(WBLB) + 0.1}] 0.2
foreach name {PREB T TB} {
    set y [expr {$strip_top + $strip_track($name)}]
    pin $name metal1 0 [expr {$y - 0.05}] 0.2 [expr {$y + 0.05}]
}
pin GBL metal3 [expr {$line_x(GBL) - 0.15}] 0 [expr {$line_x(GBL) + 0.15}] 0.3
pin VDD metal2 [expr {$line_x(VDD) - 0.1}] 0 [expr {$line_x(VDD) + 0.1}] 0.2
pin VSS metal2 [expr {$line_x(VSS) - 0.1}] 0 [expr {$line_x(VSS) + 0.1}] 0.2

# local bit lines, named for probes
pin LBL0 metal2 6.32 [expr {$column_height - 0.2}] 6.52 $column_height false
pin LBL1 metal2 6.32 0 6.52 0.2 false

gds write build/layout/curkey_column.gds
puts "curkey_column: $device_count devices, [format %.2f $column_width] by [format %.2f $column_height] um"
quit -noprompt
