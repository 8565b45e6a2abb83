# SHARED GLUE FOR COMMAND BENCHES
# Each bench runs in the folder that signoff gives it and keeps the ngspice logs there.

set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this bench through signoff"
    exit 2
}
cd $env(SIGNOFF_DIR)

# One ngspice run; returns its CPU seconds. A non-zero exit stops the bench.
proc spice {deck log} {
    global root
    if {[catch {exec /usr/bin/time -f "%U %S" -o $log.time ngspice -b [file join $root $deck] >& $log} message]} {
        puts stderr "$deck failed: see [file join [pwd] $log]"
        exit 1
    }
    set fields [split [lindex [split [string trim [read_file $log.time]] "\n"] end]]
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

# Bits of a bank code and a pump current, as the decks' parameters b4 to b0 and i5 to i0.
proc code_bits {code icp} {
    if {$code < 0 || $code > 31 || $icp < 0 || $icp > 63} {
        puts stderr "code $code or icp $icp out of range"
        exit 1
    }
    set bits [dict create]
    foreach bit {4 3 2 1 0} {
        dict set bits b$bit [expr {($code >> $bit) & 1}]
    }
    foreach bit {5 4 3 2 1 0} {
        dict set bits i$bit [expr {($icp >> $bit) & 1}]
    }
    return $bits
}

proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Figures of a Python measurement, passed through to signoff.
proc measure {module args} {
    global root
    if {[catch {exec env PYTHONPATH=$root python3 -m $module {*}$args} output]} {
        puts stderr "$module: $output"
        exit 1
    }
    puts $output
}
