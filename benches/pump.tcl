source [file join [pwd] benches/run.tcl]

# BANK CODE AT EACH CORNER
# The code nearest 2.4 GHz at vdd/2 in the tuning bench, which the cold start picks, and the vctrl
# where it locks, which centres the gain points, both from the whole run of commit 8b1fb91. At ss
# codes 13 and 14 lie 10 MHz either side of 2.4 GHz, and the model's cold start at 125 C takes 13.
array set choice {
    tt {18 0.90}
    ss {13 0.80}
    ff {24 0.92}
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
