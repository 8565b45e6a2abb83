# CPU of the whole sign-off run against its budget, from GNU time's "%e %U %S" for each configuration's run.
# The budget holds on the machine that set it, so the run's minutes are scaled by the calibration deck's
# CPU there over its CPU here, timed in the same CI run. Over budget fails, unless the pending list still
# holds whole_run_cpu.

set budget_min 200.0

# CALIBRATION ON THE MACHINE THAT SET THE BUDGET
# Mean user plus system seconds of three runs of benches/calibrate.tcl on the 8-core machine that set the
# budget, with four to five other single-thread simulations running beside them.
set reference_cpu_s 30.1

proc cpu_seconds {path} {
    if {![file readable $path]} {
        puts stderr "budget: no CPU record $path"
        exit 1
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {![regexp {^([0-9]+\.?[0-9]*) ([0-9]+\.?[0-9]*) ([0-9]+\.?[0-9]*)$} [lindex $lines end] -> wall user system]} {
        puts stderr "budget: $path does not end in wall, user and system seconds"
        exit 1
    }
    return [list [expr {$user + $system}] $wall]
}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/budget.tcl PENDING CALIBRATION_TIME_FILE TIME_FILE..."
    exit 2
}
set pending_path [lindex $argv 0]

# SPEED OF THIS MACHINE
lassign [cpu_seconds [lindex $argv 1]] calibration_s
if {$calibration_s < 1.0} {
    puts stderr "budget: calibration record [lindex $argv 1] holds under a second of CPU"
    exit 1
}
set scale [expr {$reference_cpu_s / $calibration_s}]
puts [format "calibration deck: %.1f CPU s here, %.1f s on the budget's machine, scale %.3f" \
          $calibration_s $reference_cpu_s $scale]

# RUNS
set total 0.0
foreach path [lrange $argv 2 end] {
    lassign [cpu_seconds $path] cpu wall
    set total [expr {$total + $cpu}]
    puts [format "CPU of %s: %.1f min (wall %.1f min)" [file tail $path] [expr {$cpu / 60}] [expr {$wall / 60}]]
}
set raw_min [expr {$total / 60}]
set scaled_min [expr {$raw_min * $scale}]
puts [format "CPU of the whole sign-off run: %.1f min here, %.1f min scaled to the budget's machine, budget %.0f min" \
          $raw_min $scaled_min $budget_min]

if {$scaled_min > $budget_min} {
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
