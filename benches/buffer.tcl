source [file join [pwd] benches/run.tcl]

# OSCILLATOR AMPLITUDE AT EACH CORNER
# Smallest and largest differential peak amplitude over every code and vctrl 0.4 to 1.4 V in the
# tuning bench (amp_v of tune.tsv) on the extracted tank, halved for one side. The whole run of the
# commit that gave the PLL's benches the extracted tank prints the same curves.
array set differential {
    tt {0.708 1.155}
    ss {0.429 0.954}
    ff {1.027 1.365}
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
