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
foreach name {v_lock_v c_tank_pf code icp} {
    if {![info exists point($name)]} {
        puts stderr "meas.spur gave no $name"
        exit 1
    }
}
set line ".param v_lock=$point(v_lock_v) c_tank=$point(c_tank_pf)e-12"
dict for {name value} [code_bits $point(code) $point(icp)] {
    append line " $name=$value"
}
set stream [open operating.spice w]
puts $stream $line
close $stream

# LOCKED PUMP, QUIET AND WITH SUPPLY RIPPLE
set seconds [expr {$seconds + [spice benches/pump_spur.sp pump_spur.log]}]
measure meas.spur spur gain.tsv pump_lock.txt pump_vctrl.txt

# OSCILLATOR, TAPS AND BUFFER WITH SUPPLY RIPPLE
set seconds [expr {$seconds + [spice benches/pump_supply.sp pump_supply.log]}]
measure meas.supply gain.tsv pump_lock.txt pump_vctrl.txt supply_lock.txt supply_vctrl.txt \
    supply_quiet.txt supply_ripple.txt $env(SIGNOFF_VDD)
puts [format "cpu_s = %.1f" $seconds]
