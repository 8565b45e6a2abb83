# Writes doc/crossings.rst from the runs of `make crossings` in build/crossings/.
# Usage: tclsh benches/crossings_doc.tcl RUN_FOLDER > doc/crossings.rst
#        tclsh benches/crossings_doc.tcl RUN_FOLDER --keep OLD_DOC BENCH ... > NEW_DOC
# With --keep only the named benches' sections come from RUN_FOLDER; every other section is copied
# from OLD_DOC as it stands, with the runs that it names.

set corners {ss_cold ff_hot ff_rc_high ss_rc_low}
set about {
    ss_cold    "ss, 1.71 V, -40 °C, res and cap high"
    ff_hot     "ff, 1.71 V, 125 °C, res and cap low"
    ff_rc_high "ff, 1.89 V, -40 °C, res and cap high"
    ss_rc_low  "ss, 1.71 V, 125 °C, res and cap low"
}

# FIGURES KEPT
# Each bench's figures that a crossing can move, with the corners' own values in the README.
set kept {
    block_bias         {i_vco i_cp icp_r ptotal t_up}
    block_wincmp       {lo_up lo_dn hi_up hi_dn lo_margin_a lo_margin_b hi_margin_a hi_margin_b}
    block_pfd          {pfd_reset_s pfd_up_width_s pfd_dn_width_s}
    block_pump         {pump_up_code40_a pump_dn_code40_a pump_mismatch_max_pct replica_track_max_v
                        pump_enable_up_s pump_enable_dn_s pump_enable_up_kick_pct pump_enable_dn_kick_pct}
    block_pfd_pump_lpf {pump_tank_pf pump_up_a pump_dn_a pump_gain_a pump_gain_ratio pump_q0_c
                        pump_static_offset_s}
    pump_replica       {replica_pm_run_0v4_deg replica_pm_run_dn_0v9_deg replica_pm_preset_4pf_0v4_deg}
    block_divider      {f_req_ghz div_ok f_max_ghz power_mw}
    block_buffer       {amp_min_v duty_pct duty_150mv_pct i_bias_ua}
    block_tail_gate    {tail_gate_final_v tail_gate_error_1u28_mv tail_gate_error_3u28_mv tail_gate_error_13u5_mv}
    vco_tune           {f_low_ghz f_high_ghz overlap_min_pct gain_ratio_min gain_ratio_max amp_min_v
                        oxide_max_v oxide_max_code oxide_max_vctrl_v q_total}
    vco_start          {amp_min_v amp_min_code amp_min_vctrl_v amp_min_temp_c amp_min_cold_v amp_min_hot_v
                        start_max_ns not_started}
    vco_temp           {code_cold vctrl_hot_v code_hot vctrl_cold_v vctrl_min_v vctrl_max_v}
}

proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# One run: its exit status and figures, from the log that make keeps and the bench's own output.
proc run_result {folder corner bench} {
    set log [file join $folder $corner.$bench.log]
    if {![file exists $log]} {
        return [list status "not run" figures {}]
    }
    set text [read_file $log]
    if {![regexp {exit=(\d+)} $text -> code]} {
        return [list status "no exit status" figures {}]
    }
    set figures {}
    set output [file join $folder $corner.$bench spec $bench $corner command.log]
    if {[file exists $output]} {
        foreach line [split [read_file $output] "\n"] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    set when [clock format [file mtime $log] -format "%Y-%m-%d %H:%M" -gmt 1]
    if {[regexp {commit=(\S+)} $text -> commit]} {
        append when " on $commit"
    }
    set status [expr {$code == 0 ? "ran $when" : "failed (exit $code) $when"}]
    return [list status $status figures $figures]
}

proc cell {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

# One section of an earlier document, from its title to the next title, and its unfinished runs.
proc old_section {text bench} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines $bench]
    if {$start < 0 || [lindex $lines [expr {$start + 1}]] ne [string repeat - [string length $bench]]} {
        puts stderr "the kept document has no section $bench"
        exit 1
    }
    set end [llength $lines]
    for {set index [expr {$start + 2}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set next [lindex $lines [expr {$index + 1}]]
        if {[string match "Runs that did not finish:*" $line]
                || ($line ne "" && $next eq [string repeat - [string length $line]])} {
            set end $index
            break
        }
    }
    set body [lrange $lines [expr {$start + 2}] [expr {$end - 1}]]
    while {[llength $body] > 0 && [lindex $body 0] eq ""} {
        set body [lrange $body 1 end]
    }
    while {[llength $body] > 0 && [lindex $body end] eq ""} {
        set body [lrange $body 0 end-1]
    }
    set row [lsearch -exact $body "   * - run"]
    if {$row < 0} {
        puts stderr "section $bench of the kept document has no run row"
        exit 1
    }
    set unfinished 0
    foreach line [lrange $body [expr {$row + 1}] [expr {$row + 4}]] {
        if {![string match "     - ran *" $line]} {
            incr unfinished
        }
    }
    return [list $body $unfinished]
}

set usage "usage: tclsh benches/crossings_doc.tcl RUN_FOLDER ?--keep OLD_DOC BENCH ...?"
if {[llength $argv] == 1} {
    set fresh [dict keys $kept]
    set old_text ""
} elseif {[llength $argv] >= 4 && [lindex $argv 1] eq "--keep"} {
    set fresh [lrange $argv 3 end]
    foreach bench $fresh {
        if {![dict exists $kept $bench]} {
            puts stderr "no bench $bench in the document"
            exit 2
        }
    }
    set old_text [read_file [lindex $argv 2]]
} else {
    puts stderr $usage
    exit 2
}
set folder [lindex $argv 0]

puts "Corner crossings"
puts "================"
puts ""
puts "Generated by ``benches/crossings_doc.tcl`` from the runs of ``make crossings`` (schematics with the"
puts "tank's extracted netlist from ``make pex``, each block's shortest bench, configuration"
puts "``benches/crossings.toml``); not edited by hand. A figure missing from a run that ran is one that its"
puts "bench did not print there. Each run gives the time (UTC) its log was written and the commit it ran on"
puts "(``-dirty`` where the tree had changes)."
puts ""
puts ".. list-table:: Crossings"
puts "   :header-rows: 1"
puts ""
puts "   * - Crossing"
puts "     - Process, supply, temperature and passives"
foreach corner $corners {
    puts "   * - $corner"
    puts "     - [dict get $about $corner]"
}

set failures 0
dict for {bench names} $kept {
    puts ""
    puts $bench
    puts [string repeat - [string length $bench]]
    puts ""
    if {[lsearch -exact $fresh $bench] < 0} {
        lassign [old_section $old_text $bench] body unfinished
        puts [join $body "\n"]
        incr failures $unfinished
        continue
    }
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - Figure"
    foreach corner $corners {
        puts "     - $corner"
    }
    set results {}
    foreach corner $corners {
        dict set results $corner [run_result $folder $corner $bench]
    }
    puts "   * - run"
    foreach corner $corners {
        set status [dict get $results $corner status]
        if {![string match "ran *" $status]} {
            incr failures
        }
        puts "     - $status"
    }
    foreach name $names {
        puts "   * - ``$name``"
        foreach corner $corners {
            set figures [dict get $results $corner figures]
            puts "     - [expr {[dict exists $figures $name] ? [cell [dict get $figures $name]] : "none"}]"
        }
    }
}
puts ""
puts "Runs that did not finish: $failures."
