source [file join [pwd] benches/run.tcl]
source [file join $root benches/model_run.tcl]

set results [model_all]

# REPLICA BUFFER MARGIN
# A short AC run of the pump's replica loop at 0.4, 0.9 and 1.4 V, running and in preset.
set seconds [spice benches/pump_replica.sp pump_replica.log]
foreach line [split [read_file pump_replica.log] "\n"] {
    if {[regexp {^\s*(replica_\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
        dict set results $name $value
    }
}
if {![dict exists $results replica_pm_min_deg]} {
    puts stderr "pump_replica.sp printed no replica_pm_min_deg"
    exit 1
}
dict set results replica_cpu_s [format %.1f $seconds]
dict set results cpu_s [format %.1f [expr {[dict get $results cpu_s] + $seconds}]]

dict for {name value} $results {
    puts "$name = $value"
}
