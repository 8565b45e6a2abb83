# Series resistance of the tank's outp and outn buses from the geometry that layout/tank.tcl records.
# usage: tclsh layout/bus_resistance.tcl RECORD OUT.spice

if {$argc != 2} {
    puts stderr "usage: tclsh layout/bus_resistance.tcl RECORD OUT.spice"
    exit 2
}
lassign $argv record_path out_path

proc fail {message} {
    puts stderr "bus_resistance: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# LAYERS
# layer -> kind, the kit's resistance parameter, the kit's resistor model that carries its tc1, tc2 and
# tref. Wires can make straps; device sheets (diffusion, poly, well) appear only in a unit's stack.
# licon is the contact to n+ diffusion (rcn): a switch's drain or a varactor's n-well tap. polycont
# is the contact to poly (rcp1).
set layers {
    li       {wire   rl1    sky130_fd_pr__res_generic_l1}
    metal1   {wire   rm1    sky130_fd_pr__res_generic_m1}
    metal2   {wire   rm2    sky130_fd_pr__res_generic_m2}
    metal3   {wire   rm3    sky130_fd_pr__res_generic_m3}
    metal4   {wire   rm4    sky130_fd_pr__res_generic_m4}
    metal5   {wire   rm5    sky130_fd_pr__res_generic_m5}
    ndiff    {device rdn    rndiff}
    nwell    {device rnw    rnwell}
    poly     {device rp1    sky130_fd_pr__res_generic_po}
    licon    {cut    rcn    mrcn}
    polycont {cut    rcp1   mrcp1}
    mcon     {cut    rcl1   mrcl1}
    via1     {cut    rcvia  mrcvia}
    via2     {cut    rcvia2 mrcvia2}
    via3     {cut    rcvia3 mrcvia3}
    via4     {cut    rcvia4 mrcvia4}
}

# A sheet drawn on uniformly along its length, fed from one end or both, has these fractions of its
# end-to-end resistance.
array set distributed [list 1 [expr {1.0 / 3}] 2 [expr {1.0 / 12}]]

set corners {typical high}
set temperatures {-40 27 125}
set tnom 27.0

# KIT VALUES
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
set corner_files [dict create \
    typical [file join $combined rescap res_typical__cap_typical.spice] \
    high [file join $combined rescap res_high__cap_high.spice]]
set models_path [file join $combined continuous models_resistors.spice]

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# A parameter of .param lines and their continuations; one value, or the file is not the one expected.
proc kit_param {text name path} {
    global number
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\.param|\+)} $line]} {
            continue
        }
        foreach {- value} [regexp -all -inline "(?:^|\[\\s+\])$name\\s*=\\s*($number)(?!\[\\w.\])" $line] {
            lappend values $value
        }
    }
    if {[llength [lsort -unique -real $values]] != 1} {
        fail "[llength $values] values of $name in $path"
    }
    return [expr {double([lindex $values 0])}]
}

set models_text [read_file $models_path]
foreach corner $corners {
    set text [read_file [dict get $corner_files $corner]]
    dict for {layer spec} $layers {
        set value [kit_param $text [lindex $spec 1] [dict get $corner_files $corner]]
        if {$value <= 0} {
            fail "[lindex $spec 1] = $value in [dict get $corner_files $corner]"
        }
        set resistance($layer,$corner) $value
    }
}

# The kit has no resistor model for plain poly, only the subcircuit sky130_fd_pr__res_generic_po,
# whose element takes its tc1 and tc2 from the subcircuit's .param line and, having no tnom, ngspice's
# default of 27 C.
dict for {layer spec} $layers {
    set model [lindex $spec 2]
    set lines [regexp -all -inline -line "^\\.model\\s+$model\\s+r\\s.*\$" $models_text]
    set subckt [regexp -all -inline -indices -line "^\\.subckt\\s+$model\\s" $models_text]
    if {[llength $lines] == 0 && [llength $subckt] == 1} {
        set body [string range $models_text [lindex $subckt 0 0] end]
        set lines [regexp -inline -line {^\.param\s.*$} [string range $body 0 [string first ".ends" $body]]]
        set tref 27
    } elseif {[llength $lines] == 1} {
        if {![regexp "\\mtref\\s*=\\s*($number)" [lindex $lines 0] -> tref]} {
            fail "no tref on the model $model in $models_path"
        }
    } else {
        fail "[llength $lines] .model lines for $model in $models_path"
    }
    set line [lindex $lines 0]
    foreach key {tc1 tc2} {
        if {![regexp "\\m$key\\s*=\\s*\\{(\\w+)\\}" $line -> name]} {
            fail "no $key on the model $model in $models_path"
        }
        set coefficient($layer,$key) [kit_param $models_text $name $models_path]
    }
    set reference($layer) [expr {double($tref)}]
}

# Resistance of a layer at a temperature relative to its value at the kit's tref.
proc temperature_factor {layer celsius} {
    global coefficient reference
    set delta [expr {$celsius - $reference($layer)}]
    return [expr {1 + $coefficient($layer,tc1) * $delta + $coefficient($layer,tc2) * $delta * $delta}]
}

proc layer_resistance {layer corner celsius} {
    global resistance
    return [expr {$resistance($layer,$corner) * [temperature_factor $layer $celsius]}]
}

# Sheet resistance of parallel layers of one strap
proc sheet {combination corner celsius} {
    set conductance 0.0
    foreach layer [split $combination ,] {
        set conductance [expr {$conductance + 1.0 / [layer_resistance $layer $corner $celsius]}]
    }
    return [expr {1.0 / $conductance}]
}

# RECORD
set sides {outp outn}
foreach side $sides {
    set straps($side) {}
    set groups($side) {}
}

proc positive {value what line_number} {
    global number
    if {![regexp "^$number\$" $value] || $value <= 0} {
        fail "line $line_number: $what is not a positive number: $value"
    }
}

proc coordinate {value what line_number} {
    global number
    if {![regexp "^$number\$" $value]} {
        fail "line $line_number: $what is not a number: $value"
    }
}

proc check_side {side line_number} {
    if {$side ni {outp outn}} {
        fail "line $line_number: side is not outp or outn: $side"
    }
}

set line_number 0
foreach line [split [read_file $record_path] "\n"] {
    incr line_number
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    switch -- [lindex $fields 0] {
        feed {
            if {[llength $fields] != 3} {
                fail "line $line_number: feed needs SIDE X: $line"
            }
            lassign $fields - side x
            check_side $side $line_number
            coordinate $x X $line_number
            if {[info exists feed($side)]} {
                fail "line $line_number: a second feed for $side"
            }
            set feed($side) [expr {double($x)}]
        }
        strap {
            if {[llength $fields] != 7} {
                fail "line $line_number: strap needs SIDE X1 X2 WIDTH LAYERS CUTS: $line"
            }
            lassign $fields - side x1 x2 width combination cuts
            check_side $side $line_number
            coordinate $x1 X1 $line_number
            coordinate $x2 X2 $line_number
            positive $width WIDTH $line_number
            if {$x2 <= $x1} {
                fail "line $line_number: strap ends at X2 = $x2, not beyond X1 = $x1"
            }
            set names [split $combination ,]
            foreach layer $names {
                if {![dict exists $layers $layer] || [lindex [dict get $layers $layer] 0] ne "wire"} {
                    fail "line $line_number: unknown strap layer $layer"
                }
            }
            if {[llength [lsort -unique $names]] != [llength $names]} {
                fail "line $line_number: a layer given twice: $combination"
            }
            if {![string is digit -strict $cuts]} {
                fail "line $line_number: CUTS is not a count: $cuts"
            }
            lappend straps($side) [list [expr {double($x1)}] [expr {double($x2)}] [expr {double($width)}] \
                [join [lsort $names] ,] $cuts]
        }
        group {
            if {[llength $fields] != 8} {
                fail "line $line_number: group needs SIDE NAME X1 X2 COUNT UNIT_CAP_FF STACK: $line"
            }
            lassign $fields - side name x1 x2 count cap stack
            check_side $side $line_number
            coordinate $x1 X1 $line_number
            coordinate $x2 X2 $line_number
            positive $cap UNIT_CAP_FF $line_number
            if {![string is digit -strict $count] || $count < 1} {
                fail "line $line_number: COUNT is not a positive count: $count"
            }
            if {$x2 < $x1 || ($count == 1 && $x2 != $x1)} {
                fail "line $line_number: units from X1 = $x1 to X2 = $x2 for a count of $count"
            }
            set elements {}
            if {$stack ne "-"} {
                foreach item [split $stack ,] {
                    if {![regexp {^(\w+)=([^@]*)(?:@(.*))?$} $item -> layer value ends]} {
                        fail "line $line_number: stack element is not LAYER=VALUE or LAYER=SQUARES@ENDS: $item"
                    }
                    if {![dict exists $layers $layer]} {
                        fail "line $line_number: unknown stack layer $layer"
                    }
                    positive $value "$layer in the stack" $line_number
                    set kind [lindex [dict get $layers $layer] 0]
                    if {$kind eq "cut" && ![string is digit -strict $value]} {
                        fail "line $line_number: $layer needs a count of cuts: $value"
                    }
                    set factor 1.0
                    if {$ends ne ""} {
                        if {$kind eq "cut"} {
                            fail "line $line_number: cuts are not drawn on along a length: $item"
                        }
                        if {![info exists distributed($ends)]} {
                            fail "line $line_number: a sheet is fed from 1 or 2 ends, not $ends: $item"
                        }
                        set factor $distributed($ends)
                    }
                    lappend elements $layer [expr {$value * $factor}]
                }
            }
            lappend groups($side) [list $name [expr {double($x1)}] [expr {double($x2)}] $count \
                [expr {double($cap)}] $elements]
        }
        default {
            fail "line $line_number: not a feed, strap or group line: $line"
        }
    }
}

foreach side $sides {
    if {![info exists feed($side)]} {
        fail "no feed for $side in $record_path"
    }
    if {[llength $straps($side)] == 0 || [llength $groups($side)] == 0} {
        fail "$side needs at least one strap and one group in $record_path"
    }
    set previous {}
    foreach strap [lsort -real -index 0 $straps($side)] {
        if {$previous ne "" && [lindex $strap 0] < [lindex $previous 1] - 1e-9} {
            fail "$side straps overlap at x = [lindex $strap 0]"
        }
        set previous $strap
    }
}

# UNITS
# Each group's COUNT units sit evenly spaced from X1 to X2, and each draws a current in proportion to
# its capacitance.
proc unit_positions {x1 x2 count} {
    if {$count == 1} {
        return [list $x1]
    }
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [expr {$x1 + ($x2 - $x1) * $index / ($count - 1)}]
    }
    return $positions
}

# Strap stretches on one side of the feed, as distances from the feed
proc reach {side direction} {
    global straps feed
    set stretches {}
    foreach strap $straps($side) {
        lassign $strap x1 x2 width combination
        set near [expr {$direction * ($x1 - $feed($side))}]
        set far [expr {$direction * ($x2 - $feed($side))}]
        if {$near > $far} {
            lassign [list $far $near] near far
        }
        set near [expr {max($near, 0.0)}]
        if {$far > $near} {
            lappend stretches [list $near $far $width $combination]
        }
    }
    return $stretches
}

proc strap_at {stretches distance side} {
    foreach stretch $stretches {
        if {$distance > [lindex $stretch 0] && $distance < [lindex $stretch 1]} {
            return $stretch
        }
    }
    fail "$side has no strap [format %.3f $distance] um from its feed, where units draw current"
}

# COEFFICIENTS
# weight(side,strap,COMBINATION): squares weighted by the square of the fraction of the side's current
# that they carry; weight(side,LAYER): stack squares or inverse cuts weighted the same way. The side's
# equivalent resistance is the sum of each weight times its layer's resistance.
foreach side $sides {
    set units {}
    set total 0.0
    foreach group $groups($side) {
        lassign $group name x1 x2 count cap
        foreach x [unit_positions $x1 $x2 $count] {
            lappend units [list $x $cap $name]
            set total [expr {$total + $cap}]
        }
    }
    set total_current($side) $total

    # strap
    foreach direction {1 -1} {
        set stretches [reach $side $direction]
        set beyond {}
        foreach unit $units {
            set distance [expr {$direction * ([lindex $unit 0] - $feed($side))}]
            if {$distance > 1e-9} {
                lappend beyond [list $distance [lindex $unit 1]]
            }
        }
        set breaks [list 0.0]
        foreach stretch $stretches {
            lappend breaks [lindex $stretch 0] [lindex $stretch 1]
        }
        set current 0.0
        foreach unit $beyond {
            lappend breaks [lindex $unit 0]
            set current [expr {$current + [lindex $unit 1]}]
        }
        set breaks [lsort -real -unique $breaks]
        set beyond [lsort -real -index 0 $beyond]
        set next 0
        for {set index 1} {$index < [llength $breaks] && $next < [llength $beyond]} {incr index} {
            set near [lindex $breaks [expr {$index - 1}]]
            set far [lindex $breaks $index]
            if {$far - $near > 1e-9} {
                lassign [strap_at $stretches [expr {($near + $far) / 2}] $side] - - width combination
                set squares [expr {($far - $near) / $width}]
                set fraction [expr {$current / $total}]
                set key $side,strap,$combination
                if {![info exists weight($key)]} {
                    set weight($key) 0.0
                }
                set weight($key) [expr {$weight($key) + $squares * $fraction * $fraction}]
            }
            while {$next < [llength $beyond] && [lindex $beyond $next 0] <= $far + 1e-9} {
                set current [expr {$current - [lindex $beyond $next 1]}]
                incr next
            }
        }
    }

    # unit stacks
    foreach group $groups($side) {
        lassign $group name x1 x2 count cap elements
        set fraction [expr {$cap / $total}]
        foreach {layer value} $elements {
            set part [expr {[lindex [dict get $layers $layer] 0] eq "cut" ? 1.0 / $value : $value}]
            if {![info exists weight($side,$layer)]} {
                set weight($side,$layer) 0.0
            }
            set weight($side,$layer) [expr {$weight($side,$layer) + $count * $part * $fraction * $fraction}]
        }
    }
}

# Weighted kinds of one side in a fixed order: strap combinations, stack wires, device sheets, stack cuts
proc kinds {side} {
    global weight layers
    set strap_kinds [lsort [lsearch -all -inline -glob [array names weight] $side,strap,*]]
    set stack_kinds {}
    foreach kind {wire device cut} {
        dict for {layer spec} $layers {
            if {[lindex $spec 0] eq $kind && [info exists weight($side,$layer)]} {
                lappend stack_kinds $side,$layer
            }
        }
    }
    return [concat $strap_kinds $stack_kinds]
}

proc kind_resistance {key corner celsius} {
    global weight
    set parts [split $key ,]
    if {[lindex $parts 1] eq "strap"} {
        return [expr {$weight($key) * [sheet [join [lrange $parts 2 end] ,] $corner $celsius]}]
    }
    return [expr {$weight($key) * [layer_resistance [lindex $parts 1] $corner $celsius]}]
}

proc equivalent {side corner celsius} {
    set sum 0.0
    foreach key [kinds $side] {
        set sum [expr {$sum + [kind_resistance $key $corner $celsius]}]
    }
    return $sum
}

proc kind_label {key} {
    global layers
    set parts [split $key ,]
    if {[lindex $parts 1] eq "strap"} {
        return "strap [join [lrange $parts 2 end] ,]"
    }
    set layer [lindex $parts 1]
    return [expr {[lindex [dict get $layers $layer] 0] eq "cut" ? "$layer cuts" : "$layer squares"}]
}

# Resistance from the feed to a point of the strap
proc path_resistance {side x corner celsius} {
    global feed
    set direction [expr {$x >= $feed($side) ? 1 : -1}]
    set distance [expr {abs($x - $feed($side))}]
    set sum 0.0
    foreach stretch [reach $side $direction] {
        lassign $stretch near far width combination
        set length [expr {min($far, $distance) - $near}]
        if {$length > 0} {
            set sum [expr {$sum + $length / $width * [sheet $combination $corner $celsius]}]
        }
    }
    return $sum
}

proc group_resistance {side group corner celsius} {
    global layers
    lassign $group name x1 x2 count cap elements
    set stack 0.0
    foreach {layer value} $elements {
        set unit [layer_resistance $layer $corner $celsius]
        set stack [expr {$stack + ([lindex [dict get $layers $layer] 0] eq "cut" ? $unit / $value : $unit * $value)}]
    }
    set conductance 0.0
    foreach x [unit_positions $x1 $x2 $count] {
        set series [expr {[path_resistance $side $x $corner $celsius] + $stack}]
        if {$series <= 0} {
            return 0.0
        }
        set conductance [expr {$conductance + 1.0 / $series}]
    }
    return [expr {1.0 / $conductance}]
}

# TABLE
puts "Tank buses from $record_path"
puts "licon taken as the kit's rcn (licon to n+ diffusion); tc re-referenced from each model's tref to $tnom C"
puts ""
puts "Straps"
puts [format "%-5s %9s %9s %8s %-16s %6s %8s %9s" side x1_um x2_um w_um layers cuts cuts/um cuts/um2]
foreach side $sides {
    foreach strap [lsort -real -index 0 $straps($side)] {
        lassign $strap x1 x2 width combination cuts
        set length [expr {$x2 - $x1}]
        puts [format "%-5s %9.2f %9.2f %8.2f %-16s %6d %8.3f %9.4f" $side $x1 $x2 $width $combination $cuts \
            [expr {$cuts / $length}] [expr {$cuts / ($length * $width)}]]
    }
}
puts ""
puts "Group series resistance from the feed at 27 C, units in parallel (ohm)"
puts [format "%-5s %-12s %6s %9s %9s %10s %10s" side group count unit_fF total_fF typical high]
foreach side $sides {
    foreach group $groups($side) {
        lassign $group name x1 x2 count cap
        puts [format "%-5s %-12s %6d %9.2f %9.1f %10.6g %10.6g" $side $name $count $cap [expr {$count * $cap}] \
            [group_resistance $side $group typical 27] [group_resistance $side $group high 27]]
    }
}
puts ""
puts "Current-weighted equivalent resistance (ohm)"
puts [format "%-12s %-8s %10s %10s %10s" side metal "-40 C" "27 C" "125 C"]
foreach side [concat $sides differential] {
    foreach corner $corners {
        set row {}
        foreach celsius $temperatures {
            if {$side eq "differential"} {
                lappend row [expr {[equivalent outp $corner $celsius] + [equivalent outn $corner $celsius]}]
            } else {
                lappend row [equivalent $side $corner $celsius]
            }
        }
        puts [format "%-12s %-8s %10.6g %10.6g %10.6g" $side $corner {*}$row]
    }
}
puts ""
puts "Share of each kind at typical metal and 27 C"
foreach side $sides {
    set sum [equivalent $side typical 27]
    foreach key [kinds $side] {
        set part [kind_resistance $key typical 27]
        puts [format "%-5s %-24s %10.6g ohm %6.1f %%" $side [kind_label $key] $part [expr {100 * $part / $sum}]]
    }
}

# SUBCIRCUIT
# Each resistor holds its value at tnom and its tc re-referenced from the kit's tref, so ngspice
# follows the corner's parameter and the run's own temperature.
proc element {name from to layer weight} {
    global coefficient layers reference tnom
    set alpha [expr {$tnom - $reference($layer)}]
    set factor [temperature_factor $layer $tnom]
    set tc1 [expr {($coefficient($layer,tc1) + 2 * $coefficient($layer,tc2) * $alpha) / $factor}]
    set tc2 [expr {$coefficient($layer,tc2) / $factor}]
    set parameter [lindex [dict get $layers $layer] 1]
    return [format "%s %s %s {%.6g*%s} tc1=%.6e tc2=%.6e" $name $from $to [expr {$weight * $factor}] \
        $parameter $tc1 $tc2]
}

set lines {}
lappend lines "* Generated by layout/bus_resistance.tcl from the geometry that layout/tank.tcl records."
lappend lines "* Do not edit by hand: make buses writes it again."
lappend lines ".subckt tank_buses feed_p feed_n pin_p pin_n"
lappend lines "* The capacitance-only extraction of the tank leaves out the series resistance between the coil's"
lappend lines "* feed and its capacitors, so it is carried here: the outp and outn straps, each capacitor's plate,"
lappend lines "* vias and contacts, the bank switches' drain diffusion, the varactors' gate poly, their n-well"
lappend lines "* return to the taps, and the vctrl strips and plates that join the two sides' rows. One series"
lappend lines "* resistor for each kind of element, current-weighted."
foreach side $sides suffix {p n} {
    set keys [kinds $side]
    set node feed_$suffix
    set index 0
    foreach key $keys {
        incr index
        set next [expr {$index == [llength $keys] ? "pin_$suffix" : "bus_${suffix}$index"}]
        set parts [split $key ,]
        if {[lindex $parts 1] eq "strap"} {
            foreach layer [lrange $parts 2 end] {
                lappend lines [element r_$suffix${index}_strap_$layer $node $next $layer $weight($key)]
            }
        } else {
            set layer [lindex $parts 1]
            lappend lines [element r_$suffix${index}_$layer $node $next $layer $weight($key)]
        }
        set node $next
    }
}
lappend lines ".ends tank_buses"

set stream [open $out_path w]
puts $stream [join $lines "\n"]
close $stream
