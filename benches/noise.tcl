source [file join [pwd] benches/run.tcl]

# Random jitter at the ADC clock, an ESTIMATE from simulated sensitivities and device noise. ngspice's
# devices are silent in transient, so the oscillator's sensitivity comes from charge kicks in a transient
# and every noise density from .noise at the bias points, and model/loop.py shapes them by the loop.

# LOOP DATA
# The fitted blocks and trims of this corner come from the model bench of the same run, whose folder
# the bench's argument names (for example build/signoff/pll/spec/model).
set corner $env(SIGNOFF_CORNER)
if {$corner ne "tt"} {
    puts stderr "the noise estimate is set up for tt only, not $corner"
    exit 1
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/noise.tcl MODEL_RUN_FOLDER"
    exit 2
}
set model [file join $root [lindex $argv 0] $corner]
foreach name {blocks.json choices.json} {
    if {![file exists [file join $model $name]]} {
        puts stderr "no $name in $model: the model bench must run first"
        exit 1
    }
    file copy -force [file join $model $name] $name
}
measure meas.noise setup blocks.json choices.json lock.spice pump_code.spice

# OSCILLATOR SENSITIVITY
# A kick-free run gives the settled frequency, so that the kicks of the second run fall evenly over
# the cycle.
measure meas.isf quiet kicks.spice
set quiet_cpu [spice benches/noise_isf.sp noise_quiet.log]
file rename -force isf_wave.txt quiet_wave.txt
measure meas.isf schedule quiet_wave.txt kicks.spice kicks.tsv
set isf_cpu [spice benches/noise_isf.sp noise_isf.log]
measure meas.isf measure isf_wave.txt kicks.tsv isf.tsv noise_points.spice

# DEVICE NOISE
set osc_cpu [spice benches/noise_osc.sp noise_osc.log]
set pump_cpu [spice benches/noise_pump.sp noise_pump.log]

# BUDGET
puts "ESTIMATE: every figure below comes from simulated sensitivities and .noise densities, not from a noise transient"
measure meas.noise isf.tsv noise_osc.tsv pump_on.txt pump_off.txt isf_wave.txt blocks.json choices.json
puts [format "cpu_quiet_s = %.1f" $quiet_cpu]
puts [format "cpu_isf_s = %.1f" $isf_cpu]
puts [format "cpu_osc_noise_s = %.1f" $osc_cpu]
puts [format "cpu_pump_noise_s = %.1f" $pump_cpu]
puts [format "cpu_s = %.1f" [expr {$quiet_cpu + $isf_cpu + $osc_cpu + $pump_cpu}]]
