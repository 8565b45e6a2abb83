# Cells left from an earlier run would be loaded and painted over, so the folder starts empty.
set out [file join [pwd] build layout]
file delete -force $out
file mkdir $out
cd $out
drc off

# HELPERS
# Coordinates are microns, snapped to the 5 nm grid.

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

# DEVICES
# The kit's own parameterised cells, one per size. Resistors are drawn without guard rings, because
# Magic adds every p+ tap on vss to the source area of one varactor, which would put a false p+ to
# n-well junction on vctrl. The switch and select rings tie the substrate.

set cap_unit [device cap_mim_m3_1 w 5.8 l 5.8]
set cap_fixed [device cap_mim_m3_1 w 21 l 21]
set cap_couple [device cap_mim_m3_1 w 26 l 26]
set cap_tap [device cap_mim_m3_1 w 70 l 70]
set cap_park [device cap_mim_m3_1 w 30 l 30]
set switch [device nfet_01v8 w 9 l 0.15]
set select_p [device pfet_01v8 w 0.42 l 0.15]
set select_n [device nfet_01v8 w 0.42 l 0.15]
set varactor [device pfet_01v8 w 5 l 0.5 botc 0 viagt 100]
set res_leg [device res_high_po_0p35 w 0.35 l 50 guard 0]
set res_gate [device res_high_po_0p69 w 0.69 l 3.0 guard 0]
set res_ladder(3) [device res_high_po_2p85 w 2.85 l 4.78 guard 0]
set res_ladder(2) [device res_high_po_2p85 w 2.85 l 2.58 guard 0]
set res_ladder(1) [device res_high_po_2p85 w 2.85 l 3.68 guard 0]
set res_ladder(0) $res_ladder(1)

# BANK UNIT
# Switch in the middle, turned so that its drain strip faces c_p and its source strip c_n.

load tank_bank_unit
place $switch 0 0 90
place $cap_unit 0 4.4
place $cap_unit 0 -4.4

rect metal1 -4.5 0.105 4.5 1.5
rect metal1 -4.5 -1.5 4.5 -0.105
foreach y {1.1 -1.1} {
    rect metal2 -3.6 [expr {$y - 0.3}] 3.6 [expr {$y + 0.3}]
    rect metal3 -3.6 [expr {$y - 0.3}] 3.6 [expr {$y + 0.3}]
    rect via1 -3.5 [expr {$y - 0.2}] 3.5 [expr {$y + 0.2}]
    rect via2 -3.5 [expr {$y - 0.2}] 3.5 [expr {$y + 0.2}]
}

# top plates reach the outp and outn buses on metal4
rect metal4 -3.0 7.0 1.5 8.6
rect metal4 -3.0 -8.6 1.5 -7.0
save tank_bank_unit

# VARACTOR UNIT
# Source and drain on vss below, gate bar and the vctrl well tap above, all abutting in a row.

load tank_varactor_unit
place $varactor 0 0
rect metal1 -0.51 -4.2 -0.28 -2.6
rect metal1 0.28 -4.2 0.51 -2.6
rect metal1 -1.3 -4.6 1.3 -3.9
rect metal1 -1.3 2.525 1.3 2.755
rect metal1 -1.3 3.04 1.3 3.27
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

# BUS LEVELS
set outp_bus {8.0 9.6}
set outn_bus {-9.6 -8.0}
set vss_bus -80.0
set park_bus -83.0
set vdd_bus -86.0
set bus_end 650

# SWITCHED BANK
# Each bit is a slot with its bias column, followed by its units at a 12 um pitch.

set pitch 12.0
set index 0
foreach bit {0 1 2 3 4} {
    set slot($bit) [expr {6 + $pitch * $index}]
    incr index
    set first($bit) [expr {6 + $pitch * $index}]
    for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
        place tank_bank_unit [expr {6 + $pitch * $index}] 0
        incr index
    }
    set last($bit) [expr {6 + $pitch * ($index - 1)}]
}
set bank_end [expr {$pitch * $index}]

rect metal4 0 [lindex $outp_bus 0] 570 [lindex $outp_bus 1]
rect metal4 0 [lindex $outn_bus 0] 570 [lindex $outn_bus 1]

# BIAS COLUMNS
# Each 200 um bias resistor is four 50 um legs in series under its bit, joined alternately at the
# top and bottom so that both of its ends come out at the bottom.
set leg_y -40.0
set leg_top [expr {$leg_y + 26.0}]
set leg_bottom [expr {$leg_y - 26.0}]
set select_y -76.0
foreach bit {0 1 2 3 4} {
    set xs $slot($bit)
    set x_gate [expr {$xs - 3.25}]
    set x_p [expr {$xs + 3.0}]
    set x_n [expr {$xs + 5.5}]
    set x_select [expr {$xs + 4.25}]

    # switch nodes and gate along the bit
    rect metal1 [expr {$x_p - 0.4}] 0.7 [expr {$last($bit) + 4.5}] 1.5
    rect metal1 [expr {$x_n - 0.3}] -1.5 [expr {$last($bit) + 4.5}] -0.7
    rect metal1 [expr {$xs - 3.6}] -0.2 [expr {$first($bit) - 4.66}] 0.2
    for {set x $first($bit)} {$x < $last($bit)} {set x [expr {$x + $pitch}]} {
        rect metal1 [expr {$x + 4.66}] -0.145 [expr {$x + $pitch - 4.66}] 0.145
    }
    rect metal1 [expr {$last($bit) + 4.66}] -0.3 [expr {$last($bit) + 4.89}] 0.3
    pin bank$bit metal1 [expr {$xs - 3.6}] -0.2 [expr {$xs - 2.9}] 0.2
    via via1 $x_gate 0
    via via1 $x_p 1.1
    via via1 $x_n -1.1

    # resistor legs, r_p ending on the first and r_n on the last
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
    foreach x [list $x_p $x_n] y [list 1.1 -1.1] {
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

# SERVICE BUSES
foreach y [list $vss_bus $park_bus $vdd_bus] {
    rect metal3 0 [expr {$y - 0.75}] $bus_end [expr {$y + 0.75}]
}
pin vss metal3 0 [expr {$vss_bus - 0.75}] 2 [expr {$vss_bus + 0.75}]
pin vdd metal3 0 [expr {$vdd_bus - 0.75}] 2 [expr {$vdd_bus + 0.75}]
pin outp metal4 0 [lindex $outp_bus 0] 2 [lindex $outp_bus 1]
pin outn metal4 0 [lindex $outn_bus 0] 2 [lindex $outn_bus 1]

# FIXED CAPACITANCE
# Above the outp bus, its bottom plate jumps over that bus to outn on metal5.

place $cap_fixed 448 23
rect metal4 440 9.0 452 13.0
rect metal4 458.93 14.0 461.2 17.0
via via4 460.2 15.5
rect metal5 459.4 -9.6 461.0 16.3
via via4 460.2 -8.8

# VARACTOR
# Coupling capacitors sit against the buses (section c nearest the bank), the rows beyond them,
# p rows above and n rows below.

set row_x 470.0
set row_pitch 2.6
array set units {a 46 b 20 c 24}
array set couple_x {c 490 b 522 a 554}
array set row_y {a 44 b 53 c 62}
array set tap_x {a 606 b 608 c 610}
set gate_res_x 600.0
set vss_x 464.75
set vctrl_x 466.75

foreach section {a b c} {
    set cx $couple_x($section)
    set count $units($section)
    set row_end [expr {$row_x + $row_pitch * ($count - 1)}]

    # gate via in the gap nearest the coupling capacitor's right side
    set k [expr {int(round(($cx + 9.0 - $row_x - 1.3) / $row_pitch))}]
    if {$k > $count - 2} {
        set k [expr {$count - 2}]
    }
    set x_gate_via [expr {$row_x + $row_pitch * $k + 1.3}]

    foreach sign {1 -1} {
        set y [expr {$sign * $row_y($section)}]
        set cy [expr {$sign * 23.8}]
        place $cap_couple $cx $cy
        if {$sign > 0} {
            rect metal4 [expr {$cx - 10}] 9.0 [expr {$cx + 8}] 11.2
        } else {
            rect metal4 [expr {$cx - 10}] -11.2 [expr {$cx + 8}] -9.0
        }

        for {set i 0} {$i < $count} {incr i} {
            place tank_varactor_unit [expr {$row_x + $row_pitch * $i}] $y
        }
        rect nwell [expr {$row_x - 1.23}] [expr {$y - 3.42}] [expr {$row_end + 1.23}] [expr {$y + 3.42}]

        # coupling capacitor bottom plate up or down to the gate bar
        set y_gate [expr {$y + 2.64}]
        set plate_edge [expr {$cy + $sign * 12.7}]
        if {$sign > 0} {
            rect metal3 [expr {$x_gate_via - 0.3}] $plate_edge [expr {$x_gate_via + 0.3}] $y_gate
        } else {
            rect metal3 [expr {$x_gate_via - 0.3}] $y_gate [expr {$x_gate_via + 0.3}] $plate_edge
        }
        stack $x_gate_via $y_gate 1 3

        # gate resistor from the gate bar to its tap
        place $res_gate $gate_res_x $y
        rect metal1 [expr {$row_end + 1.3}] [expr {$y + 2.525}] [expr {$gate_res_x + 0.295}] [expr {$y + 2.755}]
        rect metal1 [expr {$gate_res_x - 0.295}] [expr {$y - 2.7}] [expr {$tap_x($section) + 0.25}] [expr {$y - 2.2}]
        via via1 $tap_x($section) [expr {$y - 2.45}]

        # vss and vctrl of the row to the verticals on its left
        rect metal1 [expr {$vss_x - 0.25}] [expr {$y - 4.6}] [expr {$row_x - 1.3}] [expr {$y - 3.9}]
        via via1 $vss_x [expr {$y - 4.25}]
        rect metal1 [expr {$vctrl_x - 0.25}] [expr {$y + 3.04}] [expr {$row_x - 1.3}] [expr {$y + 3.27}]
        via via1 $vctrl_x [expr {$y + 3.155}]
    }
}
rect metal2 [expr {$vss_x - 0.25}] $vss_bus [expr {$vss_x + 0.25}] 62
stack $vss_x $vss_bus 2 3
rect metal2 [expr {$vctrl_x - 0.25}] -59 [expr {$vctrl_x + 0.25}] 65.5
pin vctrl metal2 [expr {$vctrl_x - 0.25}] -1 [expr {$vctrl_x + 0.25}] 1

# GATE BIAS LADDER
# One column right of the tap verticals: vdd, tap_c, tap_b, tap_a, vss from the top.

set ladder_x 625.0
array set ladder_y {3 26 2 14 1 1 0 -12}
array set ladder_l {3 4.78 2 2.58 1 3.68 0 3.68}
foreach step {3 2 1 0} {
    place $res_ladder($step) $ladder_x $ladder_y($step)
    set head($step) [expr {$ladder_l($step) / 2.0 + 1.0}]
}
set x_vdd 643.0
set x_vss 640.0
foreach {upper lower section y_link} {3 2 c 19.25 2 1 b 7.75 1 0 a -5.25} {
    set y_from [expr {$ladder_y($lower) + $head($lower)}]
    set y_to [expr {$ladder_y($upper) - $head($upper)}]
    rect metal1 [expr {$ladder_x - 1.0}] $y_from [expr {$ladder_x + 1.0}] $y_to
    rect metal1 [expr {$tap_x($section) - 0.25}] [expr {$y_link - 0.25}] $ladder_x [expr {$y_link + 0.25}]
    via via1 $tap_x($section) $y_link
}
set y_top [expr {$ladder_y(3) + $head(3)}]
rect metal1 $ladder_x [expr {$y_top - 0.4}] [expr {$x_vdd + 0.25}] [expr {$y_top + 0.4}]
via via1 $x_vdd $y_top
set y_bottom [expr {$ladder_y(0) - $head(0)}]
rect metal1 $ladder_x [expr {$y_bottom - 0.4}] [expr {$x_vss + 0.25}] [expr {$y_bottom + 0.4}]
via via1 $x_vss $y_bottom
rect metal2 [expr {$x_vdd - 0.25}] $vdd_bus [expr {$x_vdd + 0.25}] $y_top
rect metal2 [expr {$x_vss - 0.25}] $vss_bus [expr {$x_vss + 0.25}] $y_bottom
stack $x_vdd $vdd_bus 2 3
stack $x_vss $vss_bus 2 3

# TAP DECOUPLING
# The capacitors sit under the bank with their bottom plates on the vss bus. Each tap vertical
# turns onto its own metal3 line below the buses, and a metal4 drop rises to the top plate.

array set tap_cap_x {a 285 b 362 c 185}
array set tap_line_y {a -92 b -94 c -96}
set tap_cap_y -45.5
foreach section {a b c} {
    set x $tap_x($section)
    set y $tap_line_y($section)
    set cx $tap_cap_x($section)
    place $cap_tap $cx $tap_cap_y
    rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 64.0
    via via2 $x $y
    rect metal3 $cx [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    via via3 $cx $y
    rect metal4 [expr {$cx - 0.5}] $y [expr {$cx + 0.5}] [expr {$tap_cap_y - 34.5}]
}

# PARK LEVEL
# Each park resistor is two 50 um legs joined at the top, so that both ends meet the buses.

set park_leg_y -45.0
set park_top [expr {$park_leg_y + 26.0}]
set park_bottom [expr {$park_leg_y - 26.0}]
foreach x {440 442.5 445 447.5} bus [list $vdd_bus $park_bus $park_bus $vss_bus] {
    place $res_leg $x $park_leg_y
    rect metal1 [expr {$x - 0.15}] $bus [expr {$x + 0.15}] $park_bottom
    stack $x $bus 1 3
}
rect metal1 439.875 [expr {$park_top - 0.5}] 442.625 [expr {$park_top + 0.5}]
rect metal1 444.875 [expr {$park_top - 0.5}] 447.625 [expr {$park_top + 0.5}]

set park_cap_x 416.0
set park_cap_y -30.0
place $cap_park $park_cap_x $park_cap_y
rect metal3 [expr {$park_cap_x - 4}] $vss_bus [expr {$park_cap_x + 4}] [expr {$park_cap_y - 15.0}]
rect metal4 [expr {$park_cap_x - 14}] $park_bus [expr {$park_cap_x - 12}] [expr {$park_cap_y - 14.5}]
via via3 [expr {$park_cap_x - 13}] $park_bus

# OUTPUT
cellname delete (UNNAMED)
select top cell
writeall force
gds write tank.gds
quit -noprompt
