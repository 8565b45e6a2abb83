source [file join [pwd] benches/run.tcl]

# OSCILLATOR AMPLITUDE AT EACH CORNER
# Smallest and largest differential peak amplitude of the drawn tank over every code, vctrl 0.2 to
# 1.6 V and both temperature extremes (amp_v of start.tsv in vco_start, which loads the oscillator
# with this buffer), halved for one side. Whole run of ff2f106, extracted tank.
array set differential {
    tt {0.559 1.132}
    ss {0.360 1.015}
    ff {0.733 1.239}
}
set corner $env(SIGNOFF_CORNER)
if {![info exists differential($corner)]} {
    puts stderr "no oscillator amplitude is known for corner $corner"
    exit 1
}
lassign $differential($corner) small large
set stream [open amplitudes.spice w]
puts $stream [format ".param amp_small=%.4f amp_large=%.4f" [expr {$small / 2}] [expr {$large / 2}]]
close $stream

set seconds [spice benches/buffer.sp buffer.log]
measure meas.duty duty_setup.txt duty_small.txt duty_large.txt
puts [format "cpu_s = %.1f" $seconds]
