source [file join [pwd] benches/run.tcl]

# One block bench, with the values it prints passed through as figures.
set name [lindex $argv 0]
set seconds [spice benches/blocks/$name.sp $name.log]
foreach line [split [read_file $name.log] "\n"] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+)\s*$} $line -> figure value]} {
        puts "$figure = $value"
    }
}
puts [format "cpu_s = %.1f" $seconds]
