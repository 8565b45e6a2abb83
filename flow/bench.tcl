source [file join [pwd] benches run.tcl]

# FLOW
set build [file join [pwd] flow]
if {[catch {exec tclsh [file join $root flow flow.tcl] $build 2>@1} output]} {
    puts stderr "flow: $output"
    exit 1
}
puts $output

# The check sessions take the corners' Liberty and the SDC's helper from the flow's own configuration.
set settings {}
foreach line [split [read_file [file join $build config.mk]] "\n"] {
    if {[regexp {^export (\w+) = (.*)$} $line -> name value]} {
        dict set settings $name $value
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES CONTROLLER_SDC SIGNOFF_SDC_TCL} {
    if {![dict exists $settings $name]} {
        puts stderr "[file join $build config.mk] has no $name"
        exit 1
    }
}

# TIMING AND LAYOUT OF THE ROUTED BLOCK
# One session a corner, each with that corner's Liberty alone, and one for the layout's own figures.
set results [file join $build results sky130hd pll_ctrl base]
set env(CHECK_ODB) [file join $results 6_final.odb]
set env(CHECK_SPEF) [file join $results 6_final.spef]
set env(CHECK_SDC) [dict get $settings CONTROLLER_SDC]
set env(SIGNOFF_SDC_TCL) [dict get $settings SIGNOFF_SDC_TCL]
foreach part {slow fast layout} {
    set env(CHECK_REPORT) [file join $build check_$part.rpt]
    set key [string toupper $part]_LIB_FILES
    if {[dict exists $settings $key]} {
        set env(CHECK_LIBERTY) [dict get $settings $key]
    } else {
        unset -nocomplain env(CHECK_LIBERTY)
    }
    set log [file join $build check_$part.log]
    if {[catch {exec nice -n 10 openroad -no_init -threads 1 -exit [file join $root flow check.tcl] >& $log}]} {
        puts stderr "check of $part failed: see $log"
        exit 1
    }
}

measure meas.flow $build
