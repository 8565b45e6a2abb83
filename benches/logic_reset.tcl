source [file join [pwd] benches/icarus.tcl]

lassign [icarus_bench pll_ctrl_reset_tb 60] log text
set lines [regexp -all -inline -line {^unknown_outputs = \d+$} $text]
if {[llength $lines] != 1} {
    puts stderr "expected one unknown_outputs line in $log"
    exit 1
}
puts [lindex $lines 0]
