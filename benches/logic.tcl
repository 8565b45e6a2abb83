source [file join [pwd] benches/run.tcl]
source [file join $root benches/model_run.tcl]
source [file join $root benches/model_blocks.tcl]

# MODEL AT THIS CORNER
# The cold start and the failing calibration run around the model fitted here, never a committed one. Both
# run at the corner's own temperature, so only that temperature is measured.
set seconds [measure_blocks_own]
set model [logic_model_cases model_params_room.spice]

# RTL CASES
# Short windows, stopped clocks, boundaries and coincident edges, against a behavioural oscillator.
# The RTL bench runs from the project's root and writes into this folder.
set here [pwd]
cd $root
set failed [catch {exec /usr/bin/time -f "%U %S" -o [file join $here logic_rtl.time] tclsh benches/logic_rtl.tcl $here} output]
cd $here
if {$failed} {
    puts stderr "logic_rtl: $output"
    exit 1
}
set rtl [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set rtl $name $value
    }
}
foreach name {rtl_cases rtl_failures} {
    if {![dict exists $rtl $name]} {
        puts stderr "logic_rtl printed no $name"
        exit 1
    }
}

puts "model_cases = [dict get $model model_cases]"
puts "model_failures = [dict get $model model_failures]"
puts "rtl_cases = [dict get $rtl rtl_cases]"
puts "rtl_failures = [dict get $rtl rtl_failures]"
puts "cases = [expr {[dict get $model model_cases] + [dict get $rtl rtl_cases]}]"
puts "failures = [expr {[dict get $model model_failures] + [dict get $rtl rtl_failures]}]"
set fields [split [lindex [split [string trim [read_file logic_rtl.time]] "\n"] end]]
set rtl_seconds [expr {[lindex $fields 0] + [lindex $fields 1]}]
puts [format "rtl_cpu_s = %.1f" $rtl_seconds]
puts [format "cpu_s = %.1f" [expr {$seconds + [dict get $model model_cases_cpu_s] + $rtl_seconds}]]
