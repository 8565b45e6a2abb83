source [file join [pwd] benches/run.tcl]

# BANK CODE AT EACH CORNER
# The code nearest 2.4 GHz at vdd/2 in the tuning bench, which the cold start picks, and the vctrl
# where its curve crosses 2.4 GHz, which centres the gain points, both from vco_tune (tune.tsv) on the
# extracted tank. The whole run of the commit that gave the PLL's benches the extracted tank prints the
# same curves.
array set choice {
    tt {12 0.92}
    ss {8 0.93}
    ff {17 0.94}
}
set corner $env(SIGNOFF_CORNER)
if {![info exists choice($corner)]} {
    puts stderr "no bank code is known for corner $corner"
    exit 1
}
lassign $choice($corner) code centre
set stream [open code.spice w]
puts -nonewline $stream ".param vcentre=$centre"
for {set bit 0} {$bit < 5} {incr bit} {
    puts -nonewline $stream " bit$bit=[expr {($code >> $bit) & 1}]"
}
puts $stream ""
close $stream

# OSCILLATOR GAIN AND OPERATING POINT
set seconds [spice benches/pump_vco.sp pump_vco.log]
if {[catch {exec env PYTHONPATH=$root python3 -m meas.spur point gain.tsv $env(SIGNOFF_VDD)} output]} {
    puts stderr "meas.spur: $output"
    exit 1
}
puts $output
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        set point($name) $value
    }
}
foreach name {v_lock_v c_tank_pf icp} {
    if {![info exists point($name)]} {
        puts stderr "meas.spur gave no $name"
        exit 1
    }
}
set icp $point(icp)
set stream [open operating.spice w]
puts -nonewline $stream ".param v_lock=$point(v_lock_v) c_tank=$point(c_tank_pf)e-12"
for {set bit 0} {$bit < 6} {incr bit} {
    puts -nonewline $stream " icp$bit=[expr {($icp >> $bit) & 1}]"
}
puts $stream ""
close $stream

# LOCKED PUMP
set seconds [expr {$seconds + [spice benches/pump_spur.sp pump_spur.log]}]
measure meas.spur spur gain.tsv pump_lock.txt pump_vctrl.txt pump_up.txt pump_dn.txt pump_replica.txt
puts [format "code = %d" $code]
puts [format "cpu_s = %.1f" $seconds]
