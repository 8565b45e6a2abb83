# RTL BENCH UNDER ICARUS
# Builds one bench of tests/rtl against every file of rtl/ into the output folder and runs it; returns the log's
# text. The output folder is the script's first argument, else the signoff run folder. Any failure exits.
proc icarus_bench {name seconds} {
    global argc argv env
    set root [pwd]
    if {$argc >= 1} {
        set out [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set out $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh [info script] OUT_FOLDER"
        exit 2
    }
    file mkdir $out

    set bench [file join $root tests rtl $name.sv]
    set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
    if {![file exists $bench] || [llength $sources] == 0} {
        puts stderr "missing $bench or RTL sources"
        exit 1
    }

    # BUILD
    set image [file join $out $name.vvp]
    file delete -force $image
    set build_log [file join $out iverilog_$name.log]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image $bench {*}$sources >& $build_log}]
            || ![file exists $image]} {
        puts stderr "iverilog failed: see $build_log"
        exit 1
    }

    # RUN
    # The bench stops itself at a fixed simulated time; the time-out only catches a hung simulator.
    set log [file join $out $name.log]
    if {[catch {exec timeout $seconds vvp -n $image > $log 2>@1}]} {
        puts stderr "vvp failed or timed out: see $log"
        exit 1
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    return [list $log $text]
}
