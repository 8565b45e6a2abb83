# Cells left from an earlier run would be loaded and painted over, so the folder starts empty.
set out [file join [pwd] build layout]
file delete -force $out
file mkdir $out
cd $out
drc off

# HELPERS
# Coordinates are microns, snapped to the 5 nm grid. The coil's feed is at the origin, outp above the
# x axis and outn below it.

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

array set cut {
    via1 {metal1 metal2 0.3 0.1}
    via2 {metal2 metal3 0.4 0.1}
    via3 {metal3 metal4 0.4 0.1}
    via4 {metal4 metal5 1.2 0.2}
}

# square cut with a pad on each metal
proc via {type x y} {
    global cut
    lassign $cut($type) lower upper size margin
    set half [expr {$size / 2.0}]
    set pad [expr {$half + $margin}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut area with a pad on each metal
proc via_area {type x1 y1 x2 y2} {
    global cut
    lassign $cut($type) lower upper size margin
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# cuts from one metal level up to another
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

proc device {name args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
}

# CUT COUNTS
# Magic fills a contact area with squares (border, size, space from the kit's cifoutput rules); the
# counts below follow the same rule, so the record holds the cuts that reach the GDS.

array set grid {
    licon {0 0.17 0.17}
    mcon {0 0.17 0.19}
    via1 {0.055 0.15 0.17}
    via2 {0.04 0.2 0.2}
    via3 {0.06 0.2 0.2}
    via4 {0.19 0.8 0.8}
}

proc cuts {type length} {
    global grid
    lassign $grid($type) border size space
    return [expr {max(0, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
}

proc cut_area {type x1 y1 x2 y2} {
    return [expr {[cuts $type [expr {abs($x2 - $x1)}]] * [cuts $type [expr {abs($y2 - $y1)}]]}]
}

# BUS RECORD
# build/layout/tank_buses.tsv: the outp and outn straps and the capacitor groups along them, for the
# buses' resistance calculation.

set record [open tank_buses.tsv w]
puts $record "# drawn tank's outp and outn buses: um along x, fF to the virtual ground, cuts and squares"
puts $record "# feed SIDE X | strap SIDE X1 X2 WIDTH LAYERS CUTS | group SIDE NAME X1 X2 COUNT UNIT_CAP_FF STACK"
puts $record "# STACK: LAYER=SQUARES or LAYER=CUTS in series, or LAYER=SQUARES@ENDS for a sheet drawn on along its length"

proc record {args} {
    global record
    puts $record [join $args "\t"]
}

proc fmt {value} {
    return [format "%.3f" $value]
}

# A value given as {SQUARES ENDS} is a sheet drawn on along its length and fed from 1 or 2 ends.
proc stack_text {pairs} {
    set items {}
    foreach {layer value} $pairs {
        lassign $value amount ends
        set text "$layer=[expr {[string is integer $amount] ? $amount : [format %.6g $amount]}]"
        lappend items [expr {$ends eq "" ? $text : "$text@$ends"}]
    }
    return [join $items ","]
}

# Straps are metal4 and metal5, painted and recorded together, outp over the axis and outn its mirror
# image under it. Magic will not stack via4 on a MIM's top-plate contact, so the via4 areas are
# separate rectangles clear of every plate (given here as upper-half boxes for each side).
proc strap {x1 x2 y1 y2 stitches} {
    foreach {side sign} {outp 1 outn -1} {
        rect metal4 $x1 [expr {$sign * $y1}] $x2 [expr {$sign * $y2}]
        rect metal5 $x1 [expr {$sign * $y1}] $x2 [expr {$sign * $y2}]
        set count 0
        foreach box [dict get $stitches $side] {
            lassign $box sx1 sy1 sx2 sy2
            rect via4 $sx1 [expr {$sign * $sy1}] $sx2 [expr {$sign * $sy2}]
            incr count [cut_area via4 $sx1 $sy1 $sx2 $sy2]
        }
        record strap $side [fmt $x1] [fmt $x2] [fmt [expr {$y2 - $y1}]] metal4,metal5 $count
    }
}

# MIM CAPACITORS
# C from the kit's own area and perimeter densities, read off the parameterised cell.
proc mim_ff {cell} {
    array set p [cellname property $cell parameters]
    return [expr {$p(carea) * $p(w) * $p(l) + $p(cperi) * 2 * ($p(w) + $p(l))}]
}

# The kit's cell has its top-plate contact over the whole plate less 0.2 um, and a bottom-plate via3
# column on its right side. Every MIM on a strap is turned so that column faces the x axis, clear of
# the strap, with the top-plate contact starting 0.5 um inside the strap's inner edge.
proc mim_top_cuts {side} {
    set contact [expr {$side - 0.4}]
    return [cut_area via3 0 0 $contact $contact]
}

set strap_inner 2.6
proc mim_y {side} {
    global strap_inner
    return [expr {$strap_inner + $side / 2.0 - 0.93 + 0.5}]
}

# DEVICES
# The kit's own parameterised cells, one per size. Resistors are drawn without guard rings, because
# Magic adds every p+ tap on vss to the source area of one varactor, which would put a false p+ to
# n-well junction on vctrl. The switch and select rings tie the substrate.

set fixed_side 11.7        ;# each half of the fixed MIM, w = l, as in circuits/tank.spice
set unit_side 5.8
set couple_side 26.0
set switch_width 9.0
set switch_gap 0.06        ;# drain's licon column from the gate's edge, in the kit's cell
set varactor_w 5.0
set varactor_l 0.5

# varactor cell's own paths, from the kit's cell
set gate_head 0.235        ;# poly from each gate contact to the gate's end
set gate_strip 5.73        ;# metal2 from the bottom gate contact up to the gate bar
set gate_cuts 3            ;# licon at each gate end, the cell's own and one added each side
set gate_li 1.0            ;# li squares from an added cut to the cell's mcon
set tap_gap 0.63           ;# n-well from the gate's edge to the ring's tap on each side
set tap_column [expr {$varactor_w + 0.87}]        ;# ring's side licon column
set tap_mcon_column [expr {$varactor_w + 0.84}]   ;# ring's side mcon column
set column_rise 0.72       ;# ring's side metal1 from the gate's end to the vctrl strip

set cap_unit [device cap_mim_m3_1 w $unit_side l $unit_side]
set cap_fixed [device cap_mim_m3_1 w $fixed_side l $fixed_side]
set cap_couple [device cap_mim_m3_1 w $couple_side l $couple_side]
set cap_tap [device cap_mim_m3_1 w 70 l 70]
set cap_park [device cap_mim_m3_1 w 30 l 30]
set switch [device nfet_01v8 w $switch_width l 0.15]
set select_p [device pfet_01v8 w 0.42 l 0.15]
set select_n [device nfet_01v8 w 0.42 l 0.15]
set varactor [device pfet_01v8 w $varactor_w l $varactor_l viagt 100 viagl 90 viagr 90]
set res_leg [device res_high_po_0p35 w 0.35 l 50 guard 0]
set res_gate [device res_high_po_0p69 w 0.69 l 3.0 guard 0]

# ladder, xr_ladder_3 (top, from vtap) to xr_ladder_0 (to vss) in circuits/tank.spice
array set ladder_w {3 2.85 2 2.85 1 2.85 0 5.73}
array set ladder_l {3 5.52 2 4.29 1 2.45 0 2.45}
foreach step {3 2 1 0} {
    set width $ladder_w($step)
    set res_ladder($step) [device res_high_po_[string map {. p} [format %.2f $width]] w $width l $ladder_l($step) guard 0]
}

# BANK UNIT
# Switch on the axis, turned so that its drain strip faces c_p and its source strip c_n. The plates
# sit on the straps, and each bottom plate drops to the switch through a two-row via2 and via1 bar.

set unit_y [mim_y $unit_side]
set bar_y 0.85
set bar_half 0.4

load tank_bank_unit
place $switch 0 0 90
place $cap_unit 0 $unit_y 90
place $cap_unit 0 [expr {-$unit_y}] 270

rect metal1 -4.5 0.105 4.5 1.5
rect metal1 -4.5 -1.5 4.5 -0.105
foreach y [list $bar_y [expr {-$bar_y}]] {
    rect metal2 -3.6 [expr {$y - $bar_half - 0.1}] 3.6 [expr {$y + $bar_half + 0.1}]
    rect metal3 -3.6 [expr {$y - $bar_half - 0.1}] 3.6 [expr {$y + $bar_half + 0.1}]
    rect via1 -3.5 [expr {$y - $bar_half}] 3.5 [expr {$y + $bar_half}]
    rect via2 -3.5 [expr {$y - $bar_half}] 3.5 [expr {$y + $bar_half}]
}
save tank_bank_unit

# unit's own path: top-plate contact, bottom plate down to the bar, the bar's cuts, metal1 to the
# drain strip, and the switch's contact strip (mcon and licon over the width less 0.06 um a side)
set plate_width [expr {$unit_side + 0.4}]
set plate_bottom [expr {$unit_y - $unit_side / 2.0 + 0.73}]
set plate_squares [expr {($plate_bottom - $bar_y - $bar_half) / $plate_width + $unit_side / (3 * $plate_width)}]
set strip [expr {$switch_width - 0.12}]
set unit_stack [stack_text [list \
    via3 [mim_top_cuts $unit_side] \
    metal3 $plate_squares \
    via2 [cut_area via2 -3.5 0 3.5 [expr {2 * $bar_half}]] \
    via1 [cut_area via1 -3.5 0 3.5 [expr {2 * $bar_half}]] \
    metal1 [expr {($bar_y - $bar_half - 0.22) / $switch_width}] \
    mcon [expr {[cuts mcon $strip] * [cuts mcon 0.17]}] \
    licon [expr {[cuts licon $strip] * [cuts licon 0.17]}] \
    ndiff [expr {$switch_gap / $switch_width}]]]
set unit_ff [mim_ff $cap_unit]

# VARACTOR UNIT
# Source and drain on vss, gate bar and the vctrl well tap on the other side, all abutting in a row.
# Rows under outn use it as drawn (gate bar towards the axis), rows over outp flipped. The gate is
# contacted at both ends, because the kit's model has no gate resistance and a finger fed from one end
# has four times the poly resistance. The device sits 0.18 um low so that its gate and top contact keep
# the places they had with the top contact alone. The well ring carries metal1 on its sides as well as
# its top, so the tap current leaves the local interconnect at once. The gate bar is therefore metal2.

set varactor_shift -0.18
load tank_varactor_unit
place $varactor 0 $varactor_shift
rect metal1 -0.63 -4.2 -0.40 -2.3
rect metal1 0.40 -4.2 0.63 -2.3
rect metal1 -1.3 -4.6 1.3 -3.9
rect metal1 -1.3 3.04 1.3 3.27
rect metal2 -1.1 2.525 1.1 2.845          ;# short of the unit's edge, clear of the verticals at the row ends

# bottom gate contact up to the gate bar in metal2
rect metal1 -0.23 -3.205 0.23 -2.885
rect metal1 -0.23 2.525 0.23 2.845
rect via1 -0.13 -3.175 0.13 -2.915
rect via1 -0.13 2.555 0.13 2.815
rect metal2 -0.16 -3.205 0.16 2.845

# A gate contact of the kit's cell holds one licon (rcp1, 145 ohm), so a cut is added on each side of it at
# both ends, on a widened poly head and joined in local interconnect. They stay clear of the cell's own
# cut, which Magic cuts separately.
foreach {y1 y2} {2.555 2.725 -3.085 -2.915} {
    set below [expr {$y1 > 0 ? $y1 - 0.05 : $y1 - 0.08}]
    set above [expr {$y1 > 0 ? $y2 + 0.08 : $y2 + 0.05}]
    rect poly -0.505 $below 0.505 $above
    rect locali -0.505 $y1 0.505 $y2
    rect polycont -0.425 $y1 -0.255 $y2
    rect polycont 0.255 $y1 0.425 $y2
}
save tank_varactor_unit

# BIAS SELECT
# mp_bias left, mn_bias right, both turned so drains face up (bias) and sources down.

load tank_select
place $select_p -2 0 90
place $select_n 2 0 90

rect metal1 -2.21 0.105 -1.79 1.6
rect metal1 1.79 0.105 2.21 1.6
rect metal1 -2.21 1.2 2.21 1.6
rect metal1 -1.585 -0.145 1.585 0.145
via via1 0 0

# the unused gate contacts are padded to the minimum metal1 area
rect metal1 -2.645 -0.3 -2.415 0.3
rect metal1 2.415 -0.3 2.645 0.3

rect metal1 -2.21 -1.6 -1.79 -0.105
rect metal1 1.79 -1.6 2.21 -0.105

# well and substrate ties through one contact on each guard ring
rect mcon -3.125 -0.085 -2.955 0.085
rect metal1 -3.2 -1.6 -2.9 0.2
rect mcon 2.955 -0.085 3.125 0.085
rect metal1 2.9 -1.6 3.2 0.2
rect metal1 1.79 -1.6 3.2 -1.2
save tank_select

# TOP CELL
load tank

# FLOORPLAN ALONG X
# Out from the feed on each side: one half of the fixed MIM, the coupling capacitors, a service gap
# for the row verticals, then the bank. Section a and bit 4 go left, sections c and b and bits 3 to 0
# right, so that the two sides carry the same capacitance within one unit.

set pitch 12.0
set plate_gap 1.6          ;# between the bottom plates of neighbouring MIMs
set feed_gap 1.0           ;# each side of the feed
set fixed_plate [expr {$fixed_side + 0.4}]
set couple_plate [expr {$couple_side + 0.4}]

set fixed_x(left) [expr {-$feed_gap - $fixed_plate / 2.0}]
set fixed_x(right) [expr {-$fixed_x(left)}]
set couple_x(a) [expr {-$feed_gap - $fixed_plate - $plate_gap - $couple_plate / 2.0}]
set couple_x(c) [expr {$feed_gap + $fixed_plate + $plate_gap + $couple_plate / 2.0}]
set couple_x(b) [expr {$couple_x(c) + $couple_plate + $plate_gap}]
set wide_left [expr {$couple_x(a) - $couple_plate / 2.0 - 0.6}]
set wide_right [expr {$couple_x(b) + $couple_plate / 2.0 + 0.6}]

# service verticals: diffusions (vss left, tap_d right) and vctrl, then vtap on the right
set service_diff(left) [expr {$wide_left - 1.5}]
set service_vctrl(left) [expr {$wide_left - 0.4}]
set service_diff(right) [expr {$wide_right + 0.4}]
set service_vctrl(right) [expr {$wide_right + 1.5}]
set tap_x(c) [expr {$wide_right + 5.6}]

# bank: bit 4 ends at the left service gap, bit 3 starts after the right one
set bank_edge 4.9
set unit_x(4) [expr {$service_diff(left) - 0.75 - $bank_edge - $pitch * 15}]
set slot_x(4) [expr {$unit_x(4) - $pitch}]
set next [expr {$tap_x(c) + 0.75 + $bank_edge}]
foreach bit {3 2 1 0} {
    set unit_x($bit) $next
    set slot_x($bit) [expr {$next + $pitch * (1 << $bit)}]
    set next [expr {$slot_x($bit) + $pitch}]
}
set left_end [expr {$slot_x(4) - $pitch / 2.0}]
set right_end [expr {$slot_x(0) + $pitch / 2.0}]

# STRAPS
# Wide over the fixed and coupling capacitors, narrower over the bank, where the plates are 5.8 um.
# A row of via4 runs along each strap beyond the plates, and a via4 block sits over the fixed half's
# return next to the feed, where no plate is under the strap.

set couple_y [mim_y $couple_side]
set band 1.6
set bank_band [expr {[mim_y $unit_side] + $unit_side / 2.0 + 0.53 + 0.3}]
set bank_outer [expr {$bank_band + $band + 0.4}]
set wide_band [expr {$couple_y + $couple_side / 2.0 + 0.53 + 0.3}]
set wide_outer [expr {$wide_band + $band + 0.4}]
set block_x [expr {$feed_gap + $fixed_plate + 0.6}]

proc row_of_cuts {x1 x2 y} {
    global band
    return [list [expr {$x1 + 0.4}] $y [expr {$x2 - 0.4}] [expr {$y + $band}]]
}
set block [list 0.4 [expr {$strap_inner + 0.4}] $block_x [expr {$wide_band - 0.8}]]
set left_row [row_of_cuts $wide_left 0 $wide_band]
set right_row [row_of_cuts 0 $wide_right $wide_band]

foreach {x1 x2} [list $left_end $wide_left $wide_right $right_end] {
    set row [row_of_cuts $x1 $x2 $bank_band]
    strap $x1 $x2 $strap_inner $bank_outer [dict create outp [list $row] outn [list $row]]
}
set mirrored [list [expr {-[lindex $block 2]}] [lindex $block 1] [expr {-[lindex $block 0]}] [lindex $block 3]]
strap $wide_left 0 $strap_inner $wide_outer [dict create outp [list $left_row] outn [list $left_row $mirrored]]
strap 0 $wide_right $strap_inner $wide_outer [dict create outp [list $right_row $block] outn [list $right_row]]
set feed_y [expr {($strap_inner + $wide_outer) / 2.0}]
foreach {side sign} {outp 1 outn -1} {
    record feed $side 0.000
    pin $side metal5 -1 [expr {$sign * ($feed_y - 1)}] 1 [expr {$sign * ($feed_y + 1)}]
}

# FIXED CAPACITANCE
# Two halves of opposite orientation: the left one has its top plate on outp, the right one on outn.
# Each bottom plate crosses the axis and rises through a via3 array into the other strap, so the two
# buses are mirror images except that these halves are swapped left to right.

set fixed_y [mim_y $fixed_side]
set fixed_ff [mim_ff $cap_fixed]
set return_depth 4.0
place $cap_fixed $fixed_x(left) $fixed_y 90
place $cap_fixed $fixed_x(right) [expr {-$fixed_y}] 270
foreach {half sign} {left 1 right -1} {
    set x1 [expr {$fixed_x($half) - $fixed_plate / 2.0}]
    set x2 [expr {$fixed_x($half) + $fixed_plate / 2.0}]
    set y_plate [expr {$sign * ($fixed_y - $fixed_side / 2.0 - 0.93)}]
    set y_far [expr {-$sign * ($strap_inner + 0.3 + $return_depth + 0.2)}]
    rect metal3 $x1 $y_plate $x2 $y_far
    set v1 [expr {$strap_inner + 0.3}]
    set v2 [expr {$v1 + $return_depth}]
    rect via3 [expr {$x1 + 0.2}] [expr {-$sign * $v1}] [expr {$x2 - 0.2}] [expr {-$sign * $v2}]
    set return_cuts($half) [cut_area via3 [expr {$x1 + 0.2}] $v1 [expr {$x2 - 0.2}] $v2]
    set return_squares($half) [expr {($fixed_y - $fixed_side / 2.0 + 0.73 + $v1 + $return_depth / 2.0) / $fixed_plate \
        + $fixed_side / (3 * $fixed_plate)}]
}
foreach {side top bottom} {outp left right outn right left} {
    record group $side fixed_top [fmt $fixed_x($top)] [fmt $fixed_x($top)] 1 [fmt [expr {2 * $fixed_ff}]] \
        [stack_text [list via3 [mim_top_cuts $fixed_side]]]
    record group $side fixed_bottom [fmt $fixed_x($bottom)] [fmt $fixed_x($bottom)] 1 [fmt [expr {2 * $fixed_ff}]] \
        [stack_text [list metal3 $return_squares($bottom) via3 $return_cuts($bottom)]]
}

# SWITCHED BANK
# Bit 4 has its slot at its outer end before its units; bits 3 to 0 each end in their own slot. A slot
# holds the drops of sw_p, sw_n and the gate to the bias column below.

set sw_y 1.1
proc bank_bit {bit xs first last} {
    global pitch sw_y
    set x_gate [expr {$xs - 3.25}]
    set x_p [expr {$xs + 3.0}]
    set x_n [expr {$xs + 5.5}]
    for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
        place tank_bank_unit [expr {$first + $pitch * $unit}] 0
    }

    # switch nodes and gate along the bit
    if {$xs < $first} {
        rect metal1 [expr {$x_p - 0.4}] 0.7 [expr {$last + 4.5}] 1.5
        rect metal1 [expr {$x_n - 0.3}] -1.5 [expr {$last + 4.5}] -0.7
        rect metal1 [expr {$xs - 3.6}] -0.2 [expr {$first - 4.66}] 0.2
        rect metal1 [expr {$last + 4.66}] -0.3 [expr {$last + 4.89}] 0.3
    } else {
        rect metal1 [expr {$first - 4.5}] 0.7 [expr {$x_p + 0.4}] 1.5
        rect metal1 [expr {$first - 4.5}] -1.5 [expr {$x_n + 0.3}] -0.7
        rect metal1 [expr {$last + 4.66}] -0.2 [expr {$x_gate + 0.35}] 0.2
        rect metal1 [expr {$first - 4.89}] -0.3 [expr {$first - 4.66}] 0.3
    }
    for {set x $first} {$x < $last} {set x [expr {$x + $pitch}]} {
        rect metal1 [expr {$x + 4.66}] -0.145 [expr {$x + $pitch - 4.66}] 0.145
    }
    pin bank$bit metal1 [expr {$xs - 3.6}] -0.2 [expr {$xs - 2.9}] 0.2
    via via1 $x_gate 0
    via via1 $x_p $sw_y
    via via1 $x_n [expr {-$sw_y}]
}

foreach bit {4 3 2 1 0} {
    set count [expr {1 << $bit}]
    set last_x($bit) [expr {$unit_x($bit) + $pitch * ($count - 1)}]
    bank_bit $bit $slot_x($bit) $unit_x($bit) $last_x($bit)
    foreach side {outp outn} {
        record group $side bit$bit [fmt $unit_x($bit)] [fmt $last_x($bit)] $count [fmt $unit_ff] $unit_stack
    }
}

# VARACTOR ROWS
# Each section is one row over outp and its mirror under outn. Row a lies over bit 4, row b over
# bit 3 and row c over the coupling capacitors, one tier out. The coupling capacitor's bottom plate
# runs into a metal3 rail along the row, which meets the gate bar at every unit boundary, so the gate
# current never runs far along the thin metal1 bar.

set row_pitch 2.6
array set units {a 46 b 20 c 24}
set rail_width 4.0
array set vctrl_extra {1 2.7 2 2.0}   ;# strips stay under 3 um, clear of the wide-metal spacing
set return_width 3.0       ;# metal2 vctrl return right of each row vertical
set extra_return 2.9       ;# further returns along rows a and c, under the wide-metal width
set tier(1) [expr {$unit_y + $unit_side / 2.0 + 0.73 + 1.4}]
set tier(2) [expr {$wide_outer + 0.4}]
array set row_tier {a 1 b 1 c 2}

# first unit and direction of each row: a runs left from the left service gap, b right from the
# right one, c ends at the right service gap
set row_start(a) [expr {$service_diff(left) - 1.55}]
set row_step(a) -1
set row_start(b) [expr {$tap_x(c) + 2.3}]
set row_step(b) 1
set row_start(c) [expr {$service_diff(right) - 1.55}]
set row_step(c) -1

# gate resistor and tap vertical at the far end of a and b, at the service gap for c; a tap vertical
# in the bank sits on a unit boundary
foreach section {a b c} {
    set row_end($section) [expr {$row_start($section) + $row_step($section) * $row_pitch * ($units($section) - 1)}]
}
set tap_x(a) [expr {$unit_x(4) - $pitch / 2.0}]
while {$tap_x(a) + $pitch < $row_end(a) - 5.0} {
    set tap_x(a) [expr {$tap_x(a) + $pitch}]
}
set tap_x(b) [expr {$unit_x(3) + $pitch / 2.0}]
while {$tap_x(b) < $row_end(b) + 5.0} {
    set tap_x(b) [expr {$tap_x(b) + $pitch}]
}
set gate_res_x(a) [expr {$row_end(a) - 3.0}]
set gate_res_x(b) [expr {$row_end(b) + 3.0}]
set gate_res_x(c) [expr {$tap_x(c) - 2.0}]
array set service {a left b right c right}

# Row c's diffusions sit on tap_d, so they take the right service gap's diffusion vertical, and row
# b's, on vss, go on past its tap vertical to a vertical of their own on the next unit boundary.
set diff_x(a) $service_diff(left)
set diff_x(b) [expr {$tap_x(b) + $pitch}]
set diff_x(c) $service_diff(right)

# series value of coupling capacitor and section at mid-range
set varactor_density 8.5
set couple_ff [mim_ff $cap_couple]

# squares of a rail fed at one point with equal loads spread along it
proc rail_squares {feed positions width} {
    set total [llength $positions]
    set squares 0.0
    foreach direction {1 -1} {
        set beyond [lsort -real [lmap x $positions {expr {$direction * ($x - $feed) > 0 ? abs($x - $feed) : [continue]}}]]
        set count [llength $beyond]
        set from 0.0
        foreach distance $beyond {
            set squares [expr {$squares + ($count / double($total)) ** 2 * ($distance - $from) / $width}]
            set from $distance
            incr count -1
        }
    }
    return $squares
}

# Squares of a rail fed at several points of one potential, each unit drawing from its nearest feed,
# and of the plates and cuts behind the feeds, each carrying its own units' current. The cuts are
# given as the whole count that has no more resistance.
proc feed_squares {feeds plates cut_counts positions width} {
    set total [llength $positions]
    foreach feed $feeds {
        set own($feed) {}
    }
    foreach x $positions {
        set best [lindex $feeds 0]
        foreach feed $feeds {
            if {abs($x - $feed) < abs($x - $best)} {
                set best $feed
            }
        }
        lappend own($best) $x
    }
    set rail 0.0
    set plate 0.0
    set inverse 0.0
    foreach feed $feeds squares $plates cuts $cut_counts {
        set share [expr {[llength $own($feed)] / double($total)}]
        if {$share > 0} {
            set rail [expr {$rail + $share ** 2 * [rail_squares $feed $own($feed) $width]}]
            set plate [expr {$plate + $share ** 2 * $squares}]
            set inverse [expr {$inverse + $share ** 2 / $cuts}]
        }
    }
    return [list $rail $plate [expr {int(1.0 / $inverse)}]]
}

foreach section {a b c} {
    set count $units($section)
    set x_low [expr {min($row_start($section), $row_end($section))}]
    set x_high [expr {max($row_start($section), $row_end($section))}]
    set step $row_step($section)
    set cx $couple_x($section)
    set vctrl_x $service_vctrl($service($section))

    set y_gate_p [expr {$tier($row_tier($section)) + 1.7}]
    set y_row_p [expr {$y_gate_p + 2.64}]
    foreach {side sign flip} {outp 1 v outn -1 ""} {
        set y [expr {$sign * $y_row_p}]
        set cy [expr {$sign * $couple_y}]
        # local offsets towards the axis are negative for the flipped rows over outp
        set toward [expr {-$sign}]
        place $cap_couple $cx $cy [expr {$sign > 0 ? 90 : 270}]

        for {set i 0} {$i < $count} {incr i} {
            place tank_varactor_unit [expr {$x_low + $row_pitch * $i}] $y $flip
        }
        rect nwell [expr {$x_low - 1.23}] [expr {$y + $toward * (3.595 + $varactor_shift)}] [expr {$x_high + 1.23}] \
            [expr {$y + $toward * (-3.595 + $varactor_shift)}]

        # rail from the bottom plate along the row, stacks at the unit boundaries
        set y_gate [expr {$y + $toward * 2.64}]
        set rail_near [expr {$sign * $tier($row_tier($section))}]
        set rail_x1 [expr {$x_low - 1.3}]
        set rail_x2 [expr {$x_high + 1.3}]
        if {$section eq "a"} {
            set rail_x2 [expr {$cx - $couple_plate / 2.0 + 0.5}]
        } elseif {$section eq "b"} {
            set rail_x1 [expr {$cx + $couple_plate / 2.0 - 0.5}]
        } else {
            set plate_top [expr {$sign * ($couple_y + $couple_side / 2.0 + 0.93)}]
            rect metal3 [expr {$cx - $couple_plate / 2.0}] [expr {$plate_top - $sign * 0.5}] \
                [expr {$cx + $couple_plate / 2.0}] $rail_near
        }
        rect metal3 $rail_x1 $rail_near $rail_x2 [expr {$rail_near + $sign * $rail_width}]
        for {set i 0} {$i < $count - 1} {incr i} {
            stack [expr {$x_low + $row_pitch * $i + 1.3}] $y_gate 2 3
        }

        # gate resistor from the rail, which runs on to it, to its tap vertical
        set rx $gate_res_x($section)
        place $res_gate $rx $y
        set rail_reach [expr {$rx < $rail_x1 ? $rx - 0.4 : $rx + 0.4}]
        rect metal3 $rail_reach $rail_near [expr {$rx < $rail_x1 ? $rail_x1 : $rail_x2}] \
            [expr {$rail_near + $sign * $rail_width}]
        stack $rx $y_gate 1 3
        set y_tap [expr {$y - $toward * 2.45}]
        rect metal1 [expr {$rx - 0.295}] [expr {$y - $toward * 2.2}] $tap_x($section) [expr {$y - $toward * 2.7}]
        via via1 $tap_x($section) $y_tap

        # diffusions of the row to their vertical
        rect metal1 [expr {$x_high + 1.3}] [expr {$y - $toward * 3.9}] [expr {$diff_x($section) + 0.25}] \
            [expr {$y - $toward * 4.6}]
        via via1 $diff_x($section) [expr {$y - $toward * 4.25}]
        set vertical_top($section) [expr {$y_row_p + 4.6}]
        set return_reach($section) [expr {$y_row_p - 3.04}]

        # vctrl strip widened towards the axis and on to its vertical and the return plate
        set strip_x1 [expr {min($x_low - 1.3, $vctrl_x - 0.25)}]
        set plate_end [expr {$vctrl_x + $return_width}]
        if {$section eq "c"} {
            # row c's gate resistor stands beside its vertical
            set plate_end [expr {min($plate_end, $gate_res_x(c) - 0.6)}]
        }
        set strip_x2 [expr {max($x_high + 1.3, $plate_end)}]
        set strip_inner [expr {$y + $toward * (3.27 + $vctrl_extra($row_tier($section)))}]
        rect metal1 $strip_x1 [expr {$y + $toward * 3.04}] $strip_x2 $strip_inner
        set return_cut($section,$side) [list [expr {$vctrl_x - 0.15}] [expr {$y + $toward * 3.14}] \
            [expr {$plate_end - 0.1}] [expr {$strip_inner - $toward * 0.1}]]
        rect via1 {*}$return_cut($section,$side)
    }

    # More returns across the axis along the long rows, so that each row's strip is fed at several
    # points: row a's on bank unit boundaries, row c's over the capacitors, where metal2 is free.
    set returns($section) {}
    if {$section ne "b"} {
        foreach fraction {0.0 0.333 0.667} {
            set target [expr {$x_low + $fraction * ($x_high - $x_low)}]
            if {$section eq "a"} {
                set target [expr {$unit_x(4) + $pitch * (round(($target - $unit_x(4)) / $pitch - 0.5) + 0.5)}]
            }
            lappend returns($section) $target
        }
    }
    foreach xr $returns($section) {
        # stops at the cuts, clear of the gate bar's via2 pads
        set reach [expr {$return_reach($section) - 0.1}]
        rect metal2 [expr {$xr - $extra_return / 2.0}] [expr {-$reach}] [expr {$xr + $extra_return / 2.0}] $reach
        foreach side {outp outn} {
            lassign $return_cut($section,$side) - y1 - y2
            rect via1 [expr {$xr - $extra_return / 2.0 + 0.1}] $y1 [expr {$xr + $extra_return / 2.0 - 0.1}] $y2
        }
    }

    set area [expr {$count * $varactor_w * $varactor_l}]
    set varactor_ff [expr {$varactor_density * $area}]
    set series_ff [expr {$couple_ff * $varactor_ff / ($couple_ff + $varactor_ff)}]

    # rail fed at the plate's edge (a, b) or over the plate (c); every unit reaches a stack 1.3 um
    # each way along the gate bar
    set positions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend positions [expr {$x_low + $row_pitch * $i}]
    }
    set feed_x [expr {$section eq "a" ? $cx - $couple_plate / 2.0 : ($section eq "b" ? $cx + $couple_plate / 2.0 : $cx)}]

    # vctrl strip fed from its cuts onto the plate, and the plate to the axis, where the two sides'
    # currents meet
    lassign $return_cut($section,outn) cut_x1 cut_y1 cut_x2 cut_y2
    set cut_x [expr {$section eq "b" ? $cut_x2 : $cut_x1}]
    set strip_width [expr {0.23 + $vctrl_extra($row_tier($section))}]
    set plate_mid [expr {(abs($cut_y1) + abs($cut_y2)) / 2.0}]
    set vctrl_plate_squares [expr {$plate_mid / ($return_width + 0.25)}]
    if {$section eq "c"} {
        set narrow [expr {$gate_res_x(c) - 0.6 - ($service_vctrl(right) - 0.25)}]
        set vctrl_plate_squares [expr {($plate_mid - $return_reach(b)) / $narrow + $return_reach(b) / ($return_width + 0.25)}]
    }

    set feeds [list $cut_x {*}$returns($section)]
    set plates [list $vctrl_plate_squares]
    set cut_counts [list [cut_area via1 $cut_x1 $cut_y1 $cut_x2 $cut_y2]]
    foreach xr $returns($section) {
        lappend plates [expr {$plate_mid / $extra_return}]
        lappend cut_counts [cut_area via1 [expr {$xr - $extra_return / 2.0 + 0.1}] $cut_y1 \
            [expr {$xr + $extra_return / 2.0 - 0.1}] $cut_y2]
    }
    set fed [feed_squares $feeds $plates $cut_counts $positions $strip_width]
    set vctrl_cuts [lindex $fed 2]

    # Each finger's gate is fed from three cuts at each end, the bottom ones through a metal2 strip;
    # the well current leaves under the source and drain to the ring's sides, whose metal1 columns
    # rise to the strip.
    set couple_stack [stack_text [list \
        via3 [mim_top_cuts $couple_side] \
        metal3 [rail_squares $feed_x $positions $rail_width] \
        via2 [expr {$count - 1}] \
        metal2 [expr {(1.3 / 0.32 / 2 + $gate_strip / 0.32 / 4) / $count}] \
        via1 [expr {2 * $count}] \
        mcon [expr {2 * $count}] \
        polycont [expr {2 * $gate_cuts * $count}] \
        li [expr {($gate_cuts - 1) * (1.0 / $gate_cuts) ** 2 * $gate_li / 2 / $count}] \
        poly [expr {$gate_head / $varactor_l / 2 / $count}] \
        poly [list [expr {$varactor_w / $varactor_l / $count}] 2] \
        nwell [list [expr {$varactor_l / $varactor_w / $count}] 2] \
        nwell [expr {$tap_gap / $varactor_w / 2 / $count}] \
        licon [expr {2 * [cuts licon $tap_column] * $count}] \
        mcon [expr {2 * [cuts mcon $tap_mcon_column] * $count}] \
        metal1 [list [expr {$varactor_w / 0.23 / 2 / $count}] 1] \
        metal1 [expr {$column_rise / 0.23 / 2 / $count}] \
        metal1 [lindex $fed 0] \
        via1 $vctrl_cuts \
        metal2 [lindex $fed 1]]]
    foreach side {outp outn} {
        record group $side couple_$section [fmt $cx] [fmt $cx] 1 [fmt $series_ff] $couple_stack
    }
}
close $record

# LOWER BAND
# Bias columns, service buses, ladder, park divider and the tap and park capacitors, all under the
# outn rows, away from the straps. Verticals from the rows over outp reach it in metal2 under both
# straps, crossing the axis between bank units. The tap lines run under the buses, vtap's lowest.

set band_top [expr {-$y_row_p - 4.6 - 4.5}]
set leg_y [expr {$band_top - 27.0}]
set leg_top [expr {$leg_y + 26.0}]
set leg_bottom [expr {$leg_y - 26.0}]
set select_y [expr {$leg_bottom - 10.0}]
set vss_bus [expr {$select_y - 4.0}]
set park_bus [expr {$vss_bus - 3.0}]
set vdd_bus [expr {$vss_bus - 6.0}]
set vctrl_line [expr {$vss_bus - 10.0}]
array set tap_line_y [list a [expr {$vss_bus - 12.0}] d [expr {$vss_bus - 14.0}] b [expr {$vss_bus - 16.0}] \
    c [expr {$vss_bus - 18.0}]]
set pin_bottom [expr {$tap_line_y(c) - 2.0}]

# SERVICE BUSES
set bus_right [expr {$slot_x(0) + 14.0}]
foreach y [list $vss_bus $park_bus $vdd_bus] {
    rect metal3 $left_end [expr {$y - 0.75}] $bus_right [expr {$y + 0.75}]
}
pin vss metal3 $left_end [expr {$vss_bus - 0.75}] [expr {$left_end + 2}] [expr {$vss_bus + 0.75}]
pin vdd metal3 $left_end [expr {$vdd_bus - 0.75}] [expr {$left_end + 2}] [expr {$vdd_bus + 0.75}]

# BIAS COLUMNS
# Each 200 um bias resistor is four 50 um legs in series under its slot, joined alternately at the
# top and bottom so that both of its ends come out at the bottom.
foreach bit {4 3 2 1 0} {
    set xs $slot_x($bit)
    set x_gate [expr {$xs - 3.25}]
    set x_p [expr {$xs + 3.0}]
    set x_n [expr {$xs + 5.5}]
    set x_select [expr {$xs + 4.25}]

    set legs {}
    foreach offset {-4.5 -2.0 0.5 3.0 5.5 8.0 10.5 13.0} {
        set x [expr {$xs + $offset}]
        place $res_leg $x $leg_y
        lappend legs $x
    }
    foreach pair {{0 1 top} {1 2 bottom} {2 3 top} {4 5 top} {5 6 bottom} {6 7 top}} {
        lassign $pair left right end
        set y [expr {$end eq "top" ? $leg_top : $leg_bottom}]
        rect metal1 [expr {[lindex $legs $left] - 0.125}] [expr {$y - 0.5}] [expr {[lindex $legs $right] + 0.125}] [expr {$y + 0.5}]
    }
    foreach x [list $x_p $x_n] y [list $sw_y [expr {-$sw_y}]] {
        rect metal2 [expr {$x - 0.25}] $leg_bottom [expr {$x + 0.25}] $y
        via via1 $x $leg_bottom
    }

    # bias node on metal3 over the feet
    set x_first [lindex $legs 0]
    set x_last [lindex $legs end]
    stack $x_first $leg_bottom 1 3
    stack $x_last $leg_bottom 1 3
    rect metal3 [expr {$x_first - 0.3}] [expr {$leg_bottom - 0.3}] [expr {$x_last + 0.3}] [expr {$leg_bottom + 0.3}]
    place tank_select $x_select $select_y
    set y_drain [expr {$select_y + 1.4}]
    stack $x_select $y_drain 1 3
    rect metal3 [expr {$x_select - 0.3}] $y_drain [expr {$x_select + 0.3}] $leg_bottom
    rect metal2 [expr {$x_gate - 0.25}] [expr {$select_y - 0.25}] [expr {$x_gate + 0.25}] 0
    rect metal2 [expr {$x_gate - 0.25}] [expr {$select_y - 0.25}] [expr {$x_select + 0.25}] [expr {$select_y + 0.25}]

    # select sources and wells to the buses
    set x_vdd [expr {$x_select - 3.05}]
    set x_park [expr {$x_select - 2.0}]
    set x_vss [expr {$x_select + 2.5}]
    rect metal1 [expr {$x_vdd - 0.15}] $vdd_bus [expr {$x_vdd + 0.15}] [expr {$select_y - 1.5}]
    rect metal1 [expr {$x_park - 0.21}] $park_bus [expr {$x_park + 0.21}] [expr {$select_y - 1.5}]
    rect metal1 [expr {$x_vss - 0.2}] $vss_bus [expr {$x_vss + 0.2}] [expr {$select_y - 1.5}]
    stack $x_vdd $vdd_bus 1 3
    stack $x_park $park_bus 1 3
    stack $x_vss $vss_bus 1 3
}

# ROW VERTICALS
# The right gap's diffusion vertical is tap_d's and ends on its line.
foreach half {left right} {
    set top [expr {$half eq "left" ? $vertical_top(a) : $vertical_top(c)}]
    set x $service_diff($half)
    set y [expr {$half eq "left" ? $vss_bus : $tap_line_y(d)}]
    rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $top
    via via2 $x $y
    set x $service_vctrl($half)
    rect metal2 [expr {$x - 0.25}] $vctrl_line [expr {$x + 0.25}] $top
    via via2 $x $vctrl_line

    # The differential current of the varactors flows between the outp and outn rows through vctrl,
    # so a wide metal2 plate joins the two rows' strips across the axis.
    if {$half eq "left"} {
        rect metal2 [expr {$x - 0.25}] [expr {-$return_reach(a)}] [expr {$x + $return_width}] $return_reach(a)
    } else {
        rect metal2 [expr {$x - 0.25}] [expr {-$return_reach(b)}] [expr {$x + $return_width}] $return_reach(b)
        rect metal2 [expr {$x - 0.25}] [expr {-$return_reach(c)}] [expr {$gate_res_x(c) - 0.6}] $return_reach(c)
    }
}
set vctrl_x $service_vctrl(left)
rect metal3 $service_vctrl(left) [expr {$vctrl_line - 0.3}] $service_vctrl(right) [expr {$vctrl_line + 0.3}]
pin vctrl metal2 [expr {$vctrl_x - 0.25}] -1 [expr {$vctrl_x + 0.25}] 1

rect metal2 [expr {$diff_x(b) - 0.25}] $vss_bus [expr {$diff_x(b) + 0.25}] $vertical_top(b)
via via2 $diff_x(b) $vss_bus

# GATE BIAS LADDER
# Left of the tap verticals of section a: vtap, tap_b, tap_a, tap_d and vss from the top. The taps'
# follower drives the top and senses tap_b, so both pins sit right under the ladder on the lower edge.
# The vtap feed and the vss return carry the ladder's 0.75 mA and are drawn wide, with cut arrays.

set ladder_x [expr {$slot_x(4) + 30.0}]
set ladder_head 2.16       ;# poly contact beyond the body, in the kit's cell
set ladder_space 3.0       ;# between the contacts of neighbouring resistors
array set ladder_tap [list b [expr {$ladder_x + 5.0}] a [expr {$ladder_x + 7.0}] d [expr {$ladder_x + 9.0}]]
set y [expr {$band_top - 2.0}]
foreach step {3 2 1 0} {
    set reach [expr {$ladder_l($step) / 2.0 + $ladder_head}]
    set ladder_y($step) [expr {$y - $reach}]
    set y [expr {$ladder_y($step) - $reach - $ladder_space}]
    place $res_ladder($step) $ladder_x $ladder_y($step)
    set head($step) [expr {$ladder_l($step) / 2.0 + 1.0}]
}
foreach {upper lower tap} {3 2 b 2 1 a 1 0 d} {
    set y_from [expr {$ladder_y($lower) + $head($lower)}]
    set y_to [expr {$ladder_y($upper) - $head($upper)}]
    set y_link [expr {($y_from + $y_to) / 2.0}]
    rect metal1 [expr {$ladder_x - 1.0}] $y_from [expr {$ladder_x + 1.0}] $y_to
    rect metal1 $ladder_x [expr {$y_link - 0.25}] [expr {$ladder_tap($tap) + 0.25}] [expr {$y_link + 0.25}]
    via via1 $ladder_tap($tap) $y_link
    set y_end [expr {$tap eq "b" ? $pin_bottom : $tap_line_y($tap)}]
    rect metal2 [expr {$ladder_tap($tap) - 0.25}] $y_end [expr {$ladder_tap($tap) + 0.25}] $y_link
    via via2 $ladder_tap($tap) $tap_line_y($tap)
}

set x_vtap [expr {$ladder_x - 3.0}]
set x_vss [expr {$ladder_x - 5.5}]
set y_top [expr {$ladder_y(3) + $head(3)}]
set y_bottom [expr {$ladder_y(0) - $head(0)}]
foreach {x y} [list $x_vtap $y_top $x_vss $y_bottom] {
    rect metal1 [expr {$x - 0.6}] [expr {$y - 0.6}] $ladder_x [expr {$y + 0.6}]
    via_area via1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}
rect metal2 [expr {$x_vtap - 0.5}] $pin_bottom [expr {$x_vtap + 0.5}] $y_top
via_area via2 [expr {$x_vtap - 0.4}] [expr {$tap_line_y(c) - 0.2}] [expr {$x_vtap + 0.4}] [expr {$tap_line_y(c) + 0.2}]
rect metal2 [expr {$x_vss - 0.5}] $vss_bus [expr {$x_vss + 0.5}] $y_bottom
via_area via2 [expr {$x_vss - 0.4}] [expr {$vss_bus - 0.6}] [expr {$x_vss + 0.4}] [expr {$vss_bus + 0.6}]

pin vtap metal2 [expr {$x_vtap - 0.5}] $pin_bottom [expr {$x_vtap + 0.5}] [expr {$pin_bottom + 1.0}]
rect metal2 [expr {$ladder_tap(b) - 0.5}] $pin_bottom [expr {$ladder_tap(b) + 0.5}] [expr {$pin_bottom + 1.0}]
pin tap_b metal2 [expr {$ladder_tap(b) - 0.5}] $pin_bottom [expr {$ladder_tap(b) + 0.5}] [expr {$pin_bottom + 1.0}]

# TAP LINES AND DECOUPLING
# Each tap turns onto its own metal3 line under the buses: vtap (c), tap_b and tap_a from their
# sections' verticals, and tap_d from the right gap's diffusion vertical. The capacitors sit between
# the ladder and the park divider with their bottom plates on the vss bus, and a metal4 drop from
# each top plate meets its line.

set tap_cap_pitch 75.0
set tap_cap_y [expr {$vss_bus + 35.5}]
set tap_cap_x(a) [expr {$tap_x(a) + 41.0}]
set tap_cap_x(b) [expr {$tap_cap_x(a) + $tap_cap_pitch}]
set tap_cap_x(c) [expr {$tap_cap_x(b) + $tap_cap_pitch}]
set tap_cap_x(d) [expr {$tap_cap_x(c) + $tap_cap_pitch}]
array set tap_vertical [list a $tap_x(a) b $tap_x(b) c $tap_x(c) d $diff_x(c)]
array set ladder_end [list a $ladder_tap(a) b $ladder_tap(b) c $x_vtap d $ladder_tap(d)]
foreach tap {a b c d} {
    set y $tap_line_y($tap)
    set cx $tap_cap_x($tap)
    place $cap_tap $cx $tap_cap_y
    set x1 [expr {min($tap_vertical($tap), $cx, $ladder_end($tap))}]
    set x2 [expr {max($tap_vertical($tap), $cx, $ladder_end($tap))}]
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    via via3 $cx $y
    rect metal4 [expr {$cx - 0.5}] $y [expr {$cx + 0.5}] [expr {$tap_cap_y - 34.5}]
}
foreach section {a b c} {
    set x $tap_x($section)
    rect metal2 [expr {$x - 0.25}] $tap_line_y($section) [expr {$x + 0.25}] $vertical_top($section)
    via via2 $x $tap_line_y($section)
}

# PARK LEVEL
# Each park resistor is two 50 um legs joined at the top, so that both ends meet the buses. The legs
# stand beside row b's diffusion vertical and the capacitor between the bias columns of bits 3 and 2,
# clear of the tap capacitors. Its bottom plate is on vss and its top plate drops to the park bus.

set park_leg_x [expr {$diff_x(b) + 4.0}]
foreach offset {0 2.5 5 7.5} bus [list $vdd_bus $park_bus $park_bus $vss_bus] {
    set x [expr {$park_leg_x + $offset}]
    place $res_leg $x $leg_y
    rect metal1 [expr {$x - 0.15}] $bus [expr {$x + 0.15}] $leg_bottom
    stack $x $bus 1 3
}
rect metal1 [expr {$park_leg_x - 0.125}] [expr {$leg_top - 0.5}] [expr {$park_leg_x + 2.625}] [expr {$leg_top + 0.5}]
rect metal1 [expr {$park_leg_x + 4.875}] [expr {$leg_top - 0.5}] [expr {$park_leg_x + 7.625}] [expr {$leg_top + 0.5}]

set park_cap_x [expr {($slot_x(3) + $slot_x(2)) / 2.0 + 4.25}]
set park_cap_y [expr {$leg_y + 5.0}]
place $cap_park $park_cap_x $park_cap_y
rect metal3 [expr {$park_cap_x - 4}] $vss_bus [expr {$park_cap_x + 4}] [expr {$park_cap_y - 15.0}]
rect metal4 [expr {$park_cap_x - 14}] $park_bus [expr {$park_cap_x - 12}] [expr {$park_cap_y - 14.5}]
via via3 [expr {$park_cap_x - 13}] $park_bus

# PARTS RECORD
# build/layout/tank_parts.tsv: the ladder and the tap capacitors, for the layout picture

set parts [open tank_parts.tsv w]
puts $parts "# NAME X1 Y1 X2 Y2, um"
set ladder_box [list [expr {$ladder_x - 3.0}] [expr {$ladder_y(0) - $ladder_l(0) / 2.0 - $ladder_head}] \
    [expr {$ladder_x + 3.0}] [expr {$ladder_y(3) + $ladder_l(3) / 2.0 + $ladder_head}]]
puts $parts [join [list ladder {*}[lmap value $ladder_box {fmt $value}]] "\t"]
foreach tap {a b c d} net {tap_a tap_b vtap tap_d} {
    set cx $tap_cap_x($tap)
    puts $parts [join [list decap_$net [fmt [expr {$cx - 35.0}]] [fmt [expr {$tap_cap_y - 35.0}]] \
        [fmt [expr {$cx + 35.0}]] [fmt [expr {$tap_cap_y + 35.0}]]] "\t"]
}
close $parts

# OUTPUT
cellname delete (UNNAMED)
select top cell
writeall force
gds write tank.gds
quit -noprompt
