source [file join [pwd] benches/run.tcl]

# PRESET
# The code nearest 2.4 GHz at vdd/2, and the vctrl that gives 2.4 GHz on it.
set seconds [spice benches/vco_preset.sp vco_preset.log]
array set preset {}
foreach line [split [read_file preset.txt] "\n"] {
    if {[llength $line] == 2} {
        set preset([lindex $line 0]) [lindex $line 1]
    }
}
if {![info exists preset(code)] || ![info exists preset(vctrl)]} {
    puts stderr "preset.txt holds no code and vctrl"
    exit 1
}
set stream [open preset.spice w]
puts $stream ".param vctrl0=$preset(vctrl)"
foreach bit {4 3 2 1 0} {
    puts $stream ".param b$bit=[expr {($preset(code) >> $bit) & 1}]"
}
close $stream

# UNIT CURRENT TIMES FILTER RESISTOR
# The filter's own resistor line is taken from the netlist under test.
set resistor ""
set inside 0
foreach line [split [read_file $env(SIGNOFF_NETLIST)] "\n"] {
    set words [split [regsub -all {\s+} [string trim [lindex [split $line "$"] 0]] " "]]
    if {[string equal -nocase [lindex $words 0] ".subckt"]} {
        set inside [string equal [lindex $words 1] lpf]
    } elseif {$inside && $resistor eq "" && [lindex $words 4] eq "sky130_fd_pr__res_high_po"} {
        set resistor [join [lrange $words 4 end]]
    }
}
if {$resistor eq ""} {
    puts stderr "no res_high_po line in subcircuit lpf of $env(SIGNOFF_NETLIST)"
    exit 1
}
set stream [open filter_r.spice w]
puts $stream ".subckt filter_r r0 r1 b\nxr r0 r1 b $resistor\n.ends filter_r"
close $stream
set seconds [expr {$seconds + [spice benches/bias_ir.sp bias_ir.log]}]

# CLOSED LOOP
set loop_seconds [spice benches/loop.sp loop.log]
measure meas.lock edges.txt levels.txt
if {![regexp -line {^ir_v\s*=\s*(\S+)} [read_file ir.txt] -> value]} {
    puts stderr "ir.txt holds no ir_v"
    exit 1
}
puts [format "ir_v = %.5g" $value]
puts "preset_code = $preset(code)"
puts "preset_vctrl_v = $preset(vctrl)"
puts [format "cpu_s = %.1f" [expr {$seconds + $loop_seconds}]]
puts [format "loop_cpu_s = %.1f" $loop_seconds]
