source [file join [pwd] benches/run.tcl]

# One step of the block-swap sequence of the loop.
set name [lindex $argv 0]
set seconds [spice benches/swaps/$name.sp $name.log]
measure meas.lock edges.txt levels.txt
puts [format "cpu_s = %.1f" $seconds]
