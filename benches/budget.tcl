# CPU of the whole sign-off run against its budget, from GNU time's "%e %U %S" for each configuration's run.
# Over budget fails, unless the pending list still holds whole_run_cpu.

set budget_min 200.0
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/budget.tcl PENDING TIME_FILE..."
    exit 2
}
set pending_path [lindex $argv 0]

set total 0.0
foreach path [lrange $argv 1 end] {
    if {![file readable $path]} {
        puts stderr "budget: no CPU record $path"
        exit 1
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> wall user system]} {
        puts stderr "budget: $path does not end in wall, user and system seconds"
        exit 1
    }
    set cpu [expr {$user + $system}]
    set total [expr {$total + $cpu}]
    puts [format "CPU of %s: %.1f min (wall %.1f min)" [file tail $path] [expr {$cpu / 60}] [expr {$wall / 60}]]
}
puts [format "CPU of the whole sign-off run: %.1f min, budget %.0f min" [expr {$total / 60}] $budget_min]

if {$total / 60 > $budget_min} {
    set stream [open $pending_path]
    set pending [read $stream]
    close $stream
    if {[regexp -line {^whole_run_cpu\s} $pending]} {
        puts "over budget, listed as pending (whole_run_cpu)"
    } else {
        puts stderr "budget: over budget and not listed as pending"
        exit 1
    }
}
