source [file join [pwd] benches/run.tcl]

file delete -force search.tsv sweep.tsv sweep_taps.tsv
set seconds [spice benches/vco_temp.sp vco_temp.log]
measure meas.temp search.tsv sweep.tsv sweep_taps.tsv
puts [format "cpu_s = %.1f" $seconds]
