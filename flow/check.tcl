# Figures of the routed controller, written as "name = value" lines to $env(CHECK_REPORT). CHECK_PART names
# the session: slow or fast times the layout at that corner's Liberty alone, power estimates the power at the
# typical Liberty, and layout counts the layout's own figures.

foreach name {CHECK_PART CHECK_ODB CHECK_REPORT} {
    if {![info exists env($name)]} {
        puts stderr "check.tcl: $name is not set"
        exit 1
    }
}
set part $env(CHECK_PART)
if {$part ni {slow fast power layout}} {
    puts stderr "check.tcl: unknown part $part"
    exit 1
}
read_db $env(CHECK_ODB)
set block [ord::get_db_block]
set lines {}

if {$part ne "layout"} {
    foreach name {CHECK_LIBERTY CHECK_SPEF CHECK_SDC} {
        if {![info exists env($name)]} {
            puts stderr "check.tcl: $name is not set"
            exit 1
        }
    }
    read_liberty $env(CHECK_LIBERTY)
    read_spef $env(CHECK_SPEF)
    set ::clock_tree_built 1
    source $env(CHECK_SDC)

    # Every driver of a net must carry the extracted parasitics, or the slack is timed on a guess. The tree's
    # dummy loads and the tie cells' unused outputs drive no net and are left out.
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set annotation [sta::redirect_string_end]
    if {![regexp {unannotated drivers\.\n(.*?)Found (\d+) partially unannotated} $annotation -> listing partial]} {
        puts stderr "check.tcl: no count of unannotated drivers in:\n$annotation"
        exit 1
    }
    set unannotated $partial
    foreach pin [split [string trim $listing] "\n"] {
        set pin [string trim $pin]
        set cut [string last / $pin]
        if {$cut < 0} {
            puts "unannotated: port $pin"
            incr unannotated
            continue
        }
        set instance [$block findInst [string range $pin 0 [expr {$cut - 1}]]]
        if {$instance eq "NULL"} {
            puts stderr "check.tcl: no instance for the unannotated driver $pin"
            exit 1
        }
        set terminal [$instance findITerm [string range $pin [expr {$cut + 1}] end]]
        if {$terminal ne "NULL" && [$terminal getNet] ne "NULL"} {
            puts "unannotated: $pin"
            incr unannotated
        }
    }
    lappend lines "unannotated = $unannotated"
}

if {$part in {slow fast}} {
    # TIMING AT ONE CORNER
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
} elseif {$part eq "power"} {
    # POWER IN LOCK
    # Both clocks run at 100 MHz in lock. The inputs are held and every other net toggles once in ten cycles.
    create_clock -name fb_clk -period 10.0 [get_ports fb_clk]
    set_propagated_clock [all_clocks]
    set_power_activity -global -activity 0.1
    set_power_activity -input -activity 0.0
    sta::redirect_string_begin
    report_power
    set power_text [sta::redirect_string_end]
    puts $power_text
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_text -> total]
            || ![string is double -strict $total]} {
        puts stderr "check.tcl: no total in the power report:\n$power_text"
        exit 1
    }
    lappend lines "power_mw = [format %.4f [expr {$total * 1e3}]]"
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
