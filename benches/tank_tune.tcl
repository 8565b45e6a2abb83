source [file join [pwd] benches/run.tcl]

# SCHEMATIC COPY
# The schematic tank is renamed so that it can sit beside the tank of cells.spice, which is the
# extracted one in a signoff run.
set text [read_file [file join $root circuits/tank.spice]]
set stream [open tank_schematic.spice w]
puts $stream [regsub -all {\mtank(_bit|_varactor)?\M} $text {tank_schematic\1}]
close $stream

# MERGED EXTRACTION
# Magic's fingers are merged into one line each with m and mult, as in the netlist that the PLL's
# benches simulate (make pex). ngspice gives the same result in a fraction of the time.
if {[catch {exec tclsh [file join $root layout/merge_parallel.tcl] cells.spice cells_merged.spice} message]} {
    puts stderr "merge_parallel: $message"
    exit 1
}

set seconds [spice benches/tank_tune.sp tank_tune.log]
measure meas.tank_tune tune_extracted.tsv tune_schematic.tsv
puts [format "cpu_s = %.1f" $seconds]
