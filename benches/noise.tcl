source [file join [pwd] benches/run.tcl]

set corner $env(SIGNOFF_CORNER)
if {$corner ne "tt"} {
    puts stderr "the noise estimate is set up for tt only, not $corner"
    exit 1
}
puts "ESTIMATE: every figure below comes from simulated sensitivities and .noise densities, not from a noise transient (ngspice's devices are silent in transient)"
puts "ASSUMED: the reference at -130 dBc/Hz at 10 kHz, falling 20 dB a decade to a -150 dBc/Hz floor"

set cpu [dict create]
proc part {name deck log} {
    global cpu
    set seconds [spice $deck $log]
    if {[dict exists $cpu $name]} {
        set seconds [expr {$seconds + [dict get $cpu $name]}]
    }
    dict set cpu $name $seconds
}

# Figures of a Python step as a dict; step passes them through to signoff as well.
proc quiet_step {module args} {
    global root last_output
    if {[catch {exec env PYTHONPATH=$root python3 -m $module {*}$args} output]} {
        puts stderr "$module: $output"
        exit 1
    }
    set last_output $output
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc step {module args} {
    global last_output
    set figures [quiet_step $module {*}$args]
    puts $last_output
    return $figures
}

# BAND SEARCH
# The sequencer's rule on each code it asks for at vdd/2, one short run a code.
close [open noise_codes.txt w]
set asked {}
while 1 {
    set found [quiet_step meas.noise search noise_codes.txt noise_code.spice]
    if {![dict exists $found search_next]} {
        puts $last_output
        break
    }
    set code [dict get $found search_next]
    if {$code in $asked || [llength $asked] > 6} {
        puts stderr "the band search asked again for code $code: see noise_code*.log"
        exit 1
    }
    lappend asked $code
    part search benches/noise_code.sp noise_code_$code.log
}

# LOCKED POINT
# The searched code's curve gives the locked vctrl, gain and capacitance on vctrl, and the trim's icp.
part curve benches/noise_curve.sp noise_curve.log
step meas.noise locked noise_curve.txt noise_code.spice lock.json lock.spice pump_code.spice

# OSCILLATOR SENSITIVITY
step meas.isf locked kicks.spice kicks.tsv
part isf benches/noise_isf.sp noise_isf.log
step meas.isf measure isf_wave.txt kicks.tsv isf.tsv noise_points.spice

# TAIL PATH
# The carrier's pushing by the tail's gate and by current drawn from the tail node at the locked point, then
# the slow noise that reaches the tail through both.
part tail benches/noise_tail_gain.sp noise_tail_gain.log
step meas.noise tail_gain noise_tail_gain.txt tail_gain.spice tail_gain.json
part tail benches/noise_tail.sp noise_tail.log

# VARACTOR TAPS
# The carrier's gain from each tap at the locked point, then the taps' noise through those gains.
part taps benches/noise_taps_gain.sp noise_taps_gain.log
step meas.noise tap_gain noise_taps_gain.txt lock.json taps_gain.spice
part taps benches/noise_taps.sp noise_taps.log
step meas.noise taps . taps_noise.tsv taps_parts.tsv

# DEVICE NOISE, PUMP PULSES AND STEERING NODES
part osc_noise benches/noise_osc.sp noise_osc.log
part pump benches/noise_pump.sp noise_pump.log
part pump benches/noise_steer.sp noise_steer.log
part pump benches/noise_duty.sp noise_duty.log

# BUDGET
step meas.noise budget . $env(SIGNOFF_TEMP) noise_spectra.tsv
set total 0.0
dict for {name seconds} $cpu {
    puts [format "cpu_%s_s = %.1f" $name $seconds]
    set total [expr {$total + $seconds}]
}
puts [format "cpu_s = %.1f" $total]
