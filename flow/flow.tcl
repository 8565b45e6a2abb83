# The flow's own `make lvs` fails as installed on sky130hd, so this script stops at the final GDS and leaves LVS out.

if {$argc != 1} {
    puts stderr "usage: tclsh flow/flow.tcl BUILD_FOLDER"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file normalize [lindex $argv 0]]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
if {[file exists $build] && [llength [glob -nocomplain -directory $build *]]} {
    puts stderr "$build is not empty: give the flow a clean folder"
    exit 1
}
file mkdir $build

# CLOCK ARRIVAL HELPER
# The SDC takes its port budgets from the mean clock arrival, with the helper that signoff installs.
if {[catch {exec signoff help timing} help] || ![regexp {source\s+(\S+\.tcl)} $help -> helper]
        || ![file exists $helper]} {
    puts stderr "signoff help timing names no clock arrival helper"
    exit 1
}

# CONFIGURATION
# Slow corner 1.60 V and fast corner 1.95 V lie outside the 1.71 to 1.89 V supply. At 1.60 V the cold
# library is the slower one, and at 1.95 V the cold library gives the faster registers.
# Synthesis maps at the typical library, which is about 2.5 times faster than the slow corner, so ABC gets
# 3.5 ns for the 10 ns reference cycle. The kit's full adder takes 0.9 ns a bit at the slow corner, so
# adders are left to ABC as prefix logic rather than mapped to full adder chains.
# Timing is repaired once, after the tree, with the port budgets that follow it. The second repair on
# global-route parasitics is skipped because it costs about two CPU minutes.
# Pin access and detailed routing took most of the flow's time. A free site on either side of every cell
# cuts pin access from 7 to about 3 CPU minutes, and global routing with less of met1 and met2
# (flow/fastroute.tcl) lets the router's first pass leave about 700 markers instead of 1,600, cleared in
# three passes. The metrics reports and the supply drop analysis are left out, because the checks after the
# flow give every figure that is kept.
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {![llength $sources]} {
    puts stderr "no RTL in [file join $root rtl]"
    exit 1
}
set padding [file join $root flow padding.tcl]
set settings [dict create \
    DESIGN_NAME pll_ctrl \
    PLATFORM sky130hd \
    VERILOG_FILES $sources \
    SYNTH_HDL_FRONTEND slang \
    SDC_FILE [file join $root flow pll_ctrl.sdc] \
    CONTROLLER_SDC [file join $root flow pll_ctrl.sdc] \
    SIGNOFF_SDC_TCL $helper \
    ABC_CLOCK_PERIOD_IN_PS 3500 \
    ADDER_MAP_FILE "" \
    CORE_UTILIZATION 40 \
    PLACE_DENSITY 0.65 \
    CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 1 \
    CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1 \
    CORNERS "slow fast" \
    SLOW_LIB_FILES [file join $lib sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    FAST_LIB_FILES [file join $lib sky130_fd_sc_hd__ff_n40C_1v95.lib] \
    TYPICAL_LIB_FILE [file join $lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
    SETUP_SLACK_MARGIN 0.05 \
    HOLD_SLACK_MARGIN 0.1 \
    SKIP_CTS_REPAIR_TIMING 1 \
    SKIP_INCREMENTAL_REPAIR 1 \
    POST_CTS_TCL [file join $root flow post_cts.tcl] \
    PRE_REPAIR_TIMING_POST_PLACE_TCL $padding \
    PRE_DETAIL_PLACE_TCL $padding \
    PRE_CTS_TCL $padding \
    PRE_GLOBAL_ROUTE_TCL $padding \
    FASTROUTE_TCL [file join $root flow fastroute.tcl] \
    SKIP_REPORT_METRICS 1 \
    PWR_NETS_VOLTAGES "" \
    GND_NETS_VOLTAGES ""]

set stream [open [file join $build config.mk] w]
dict for {name value} $settings {
    puts $stream "export $name = $value"
}
close $stream

# FLOW
# Two cores at low priority, from inside the build folder, so that every file the flow writes lands there.
cd $build
# ALLOCATOR
# The router's pin access spends about half its time in the C library's malloc and free, and takes 40 %
# less CPU with jemalloc (Debian's libjemalloc2) loaded ahead of it.
set allocator /usr/lib/x86_64-linux-gnu/libjemalloc.so.2
if {![file exists $allocator]} {
    puts stderr "$allocator is missing: install libjemalloc2"
    exit 1
}

set command [list env LD_PRELOAD=$allocator nice -n 10 /usr/bin/time -f "%e %U %S" -o flow.time \
    make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=config.mk NUM_CORES=2]
if {[catch {exec {*}$command >& flow.log}]} {
    puts stderr "the flow failed: see [file join $build flow.log]"
    exit 1
}

set results [file join $build results sky130hd pll_ctrl base]
foreach name {1_2_yosys.v 6_final.odb 6_final.gds 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        puts stderr "the flow left no $name in $results"
        exit 1
    }
}

set stream [open flow.time]
lassign [split [lindex [split [string trim [read $stream]] "\n"] end]] wall user system
close $stream
puts [format "flow_wall_s = %.1f" $wall]
puts [format "flow_cpu_s = %.1f" [expr {$user + $system}]]
