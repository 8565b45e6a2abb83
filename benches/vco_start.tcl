source [file join [pwd] benches/run.tcl]

file delete -force start.tsv
set seconds [spice benches/vco_start.sp vco_start.log]
measure meas.start start.tsv
puts [format "cpu_s = %.1f" $seconds]
