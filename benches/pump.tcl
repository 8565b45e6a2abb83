source [file join [pwd] benches/run.tcl]

# BAND SEARCH, OSCILLATOR GAIN AND OPERATING POINT
file delete -force search.tsv code.txt gain.tsv
set seconds [spice benches/pump_vco.sp pump_vco.log]
if {[catch {exec env PYTHONPATH=$root python3 -m meas.spur point gain.tsv search.tsv code.txt $env(SIGNOFF_VDD)} output]} {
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
puts [format "cpu_s = %.1f" $seconds]
