source [file join [pwd] benches/run.tcl]

set seconds [spice benches/vco_tune.sp vco_tune.log]
measure meas.tune tune.tsv oxide.tsv tank.txt
puts [format "cpu_s = %.1f" $seconds]
