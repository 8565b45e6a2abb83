# Times benches/calibration.sp on this machine for the CPU budget, into the record named on the command line.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/calibrate.tcl TIME_FILE"
    exit 2
}
set record [lindex $argv 0]
set folder build/calibration
file mkdir $folder
file delete $record

# MODELS AT TT
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set header [open $folder/header.spice w]
foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
    puts $header ".param $name=0"
}
foreach name {corner_factor process_mc_factor mismatch_factor} {
    puts $header ".param $name=1"
}
foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet models_bjt
              models_diodes models_resistors models_capacitors} {
    puts $header ".include $kit/continuous/$name.spice"
}
foreach path {corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
              rescap/res_typical__cap_typical__lin.spice} {
    puts $header ".include $kit/$path"
}
puts $header ".temp 27\n.param vdd=1.8\n.param coil_q=11"
close $header

# RUN
set log $folder/calibration.log
if {[catch {exec /usr/bin/time -f "%e %U %S" -o $record ngspice -b benches/calibration.sp >& $log}]} {
    puts stderr "calibration: ngspice failed, see $log"
    exit 1
}

# The run must have oscillated, or its time says nothing about the machine.
set stream [open $log]
set text [read $stream]
close $stream
if {![regexp -line {^calibration_frequency_ghz = ([0-9.]+)$} $text -> frequency]
        || $frequency < 2.0 || $frequency > 3.2} {
    puts stderr "calibration: no oscillation at 2 to 3.2 GHz in $log"
    file delete $record
    exit 1
}
set stream [open $record]
puts [format "calibration deck: %.2f GHz, %s (wall, user, system seconds)" $frequency [string trim [read $stream]]]
close $stream
