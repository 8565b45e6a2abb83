source [file join [pwd] benches run.tcl]

# FLOW
# A folder left by an earlier run in the same place is removed, because the flow takes only a clean one.
set build [file join [pwd] flow]
file delete -force $build
if {[catch {exec tclsh [file join $root flow flow.tcl] $build 2>@1} output]} {
    puts stderr "flow: $output"
    exit 1
}
puts $output
if {![regexp -line {^flow_cpu_s = (\S+)$} $output -> seconds]} {
    puts stderr "flow.tcl printed no flow_cpu_s"
    exit 1
}

# The check sessions take the corners' Liberty and the SDC's helper from the flow's own configuration.
set settings {}
foreach line [split [read_file [file join $build config.mk]] "\n"] {
    if {[regexp {^export (\w+) = (.*)$} $line -> name value]} {
        dict set settings $name $value
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES TYPICAL_LIB_FILE CONTROLLER_SDC SIGNOFF_SDC_TCL} {
    if {![dict exists $settings $name]} {
        puts stderr "[file join $build config.mk] has no $name"
        exit 1
    }
}

# TIMING, POWER AND LAYOUT OF THE ROUTED BLOCK
# One session a corner, each with that corner's Liberty alone, one for power at the typical Liberty, and one
# for the layout's own figures.
set results [file join $build results sky130hd pll_ctrl base]
set env(CHECK_ODB) [file join $results 6_final.odb]
set env(CHECK_SPEF) [file join $results 6_final.spef]
set env(CHECK_SDC) [dict get $settings CONTROLLER_SDC]
set env(SIGNOFF_SDC_TCL) [dict get $settings SIGNOFF_SDC_TCL]
set libraries [dict create slow SLOW_LIB_FILES fast FAST_LIB_FILES power TYPICAL_LIB_FILE]
foreach part {slow fast power layout} {
    set env(CHECK_PART) $part
    set env(CHECK_REPORT) [file join $build check_$part.rpt]
    if {[dict exists $libraries $part]} {
        set env(CHECK_LIBERTY) [dict get $settings [dict get $libraries $part]]
    } else {
        unset -nocomplain env(CHECK_LIBERTY)
    }
    set log [file join $build check_$part.log]
    set time [file join $build check_$part.time]
    set command [list nice -n 10 /usr/bin/time -f "%U %S" -o $time \
        openroad -no_init -threads 1 -exit [file join $root flow check.tcl]]
    if {[catch {exec {*}$command >& $log}]} {
        puts stderr "check of $part failed: see $log"
        exit 1
    }
    set fields [split [lindex [split [string trim [read_file $time]] "\n"] end]]
    set seconds [expr {$seconds + [lindex $fields 0] + [lindex $fields 1]}]
}

measure meas.flow $build
puts [format "cpu_s = %.1f" $seconds]
