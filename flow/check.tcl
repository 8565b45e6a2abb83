# Figures of the routed controller, written as "name = value" lines to $env(CHECK_REPORT). With CHECK_LIBERTY set,
# the session times the layout at that one corner; without it, it counts the layout's own figures.

foreach name {CHECK_ODB CHECK_REPORT} {
    if {![info exists env($name)]} {
        puts stderr "check.tcl: $name is not set"
        exit 1
    }
}
read_db $env(CHECK_ODB)
set block [ord::get_db_block]
set lines {}

if {[info exists env(CHECK_LIBERTY)]} {
    # TIMING AT ONE CORNER
    read_liberty $env(CHECK_LIBERTY)
    read_spef $env(CHECK_SPEF)
    set ::clock_tree_built 1
    source $env(CHECK_SDC)

    lappend lines "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
    lappend lines "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

    # An unclocked register, an input without its delay and an endpoint without a check all count.
    sta::redirect_string_begin
    check_setup -verbose -unconstrained_endpoints -no_input_delay -no_clock
    set setup_text [sta::redirect_string_end]
    puts $setup_text
    set unconstrained 0
    foreach {all count} [regexp -all -inline {There (?:is|are) (\d+) } $setup_text] {
        incr unconstrained $count
    }
    lappend lines "unconstrained = $unconstrained"
} else {
    # LAYOUT
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} {
            puts "unrouted: [$net getName]"
            incr unrouted
        }
    }

    # Fill, decap, taps and antenna diodes are left out: they have no signal pin or are diodes.
    set cells 0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] in {CORE_ANTENNACELL CORE_SPACER CORE_WELLTAP}} continue
        foreach terminal [$master getMTerms] {
            if {[$terminal getSigType] in {SIGNAL CLOCK}} {
                incr cells
                break
            }
        }
    }

    set core [$block getCoreArea]
    set unit [$block getDbUnitsPerMicron]
    set area [expr {double([$core dx]) * [$core dy] / $unit / $unit}]

    lappend lines "antenna_nets = [check_antennas]"
    lappend lines "unrouted_nets = $unrouted"
    lappend lines "core_area_um2 = [format %.1f $area]"
    lappend lines "cells = $cells"
}

set stream [open $env(CHECK_REPORT) w]
puts $stream [join $lines "\n"]
close $stream
