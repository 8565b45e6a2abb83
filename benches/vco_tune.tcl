source [file join [pwd] benches/run.tcl]

set seconds [spice benches/vco_tune.sp vco_tune.log]
measure meas.tune tune.tsv oxide.tsv tank.txt taps.tsv tune_temps.tsv bank.tsv
puts [format "cpu_s = %.1f" $seconds]
