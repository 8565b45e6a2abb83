source [file join [pwd] benches/icarus.tcl]

lassign [icarus_bench pll_ctrl_tb 300] log text

# RESULTS
set passed 0
set failed 0
set figures [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^PASS case } $line]} {
        incr passed
    } elseif {[regexp {^FAIL } $line]} {
        puts $line
        if {[regexp {^FAIL case } $line]} { incr failed }
    } elseif {[regexp {^(rtl_cases|rtl_failures) = (\d+)$} $line -> name value]} {
        if {[dict exists $figures $name]} {
            puts stderr "$name printed twice in $log"
            exit 1
        }
        dict set figures $name $value
    }
}

foreach name {rtl_cases rtl_failures} {
    if {![dict exists $figures $name]} {
        puts stderr "no $name line in $log"
        exit 1
    }
}

# The printed totals must agree with the case lines, so that a garbled log can't pass.
set cases [dict get $figures rtl_cases]
set failures [dict get $figures rtl_failures]
if {$cases == 0 || $cases != $passed + $failed || $failures != $failed} {
    puts stderr "totals disagree with the case lines in $log: $cases cases, $passed passed, $failed failed"
    exit 1
}

puts "rtl_cases = $cases"
puts "rtl_failures = $failures"
