source [file join [pwd] benches/run.tcl]

# OSCILLATOR AMPLITUDE AT EACH CORNER
# Smallest and largest differential peak amplitude over every code and vctrl 0.4 to 1.4 V in the
# tuning bench (amp_v of tune.tsv) of the whole run of commit 8b1fb91, halved for one side.
array set differential {
    tt {0.796 1.257}
    ss {0.481 1.049}
    ff {1.135 1.465}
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
