source [file join [pwd] benches/run.tcl]

set seconds [spice benches/vco_fm.sp vco_fm.log]
measure meas.fm fm.txt
puts [format "cpu_s = %.1f" $seconds]
