# BLOCK MEASUREMENTS FOR THE FITTED MODEL
# Needs benches/run.tcl. Runs in the bench's folder on its header and cells, writes
# model_params_cold.spice, model_params_room.spice, model_params_hot.spice and blocks.json there,
# prints the block figures and returns the CPU seconds of its decks.
proc measure_blocks {} {
    return [measure_blocks_at 1]
}

# The same at the corner's own temperature alone, for the loop bench: writes only that temperature's
# parameter file, in which the oscillator's curve stands for every temperature.
proc measure_blocks_own {} {
    return [measure_blocks_at 0]
}

proc measure_blocks_at {all} {
    global env
    set outputs {osc_codes.txt osc_code.spice osc_curve.txt osc_taps.tsv divider_edges.txt pump_legs.txt pump_preset.txt
        pump_charge.txt lpf_ac.txt wincmp_ramp.txt model_params_cold.spice model_params_room.spice
        model_params_hot.spice blocks.json blocks_temps.spice}
    foreach output $outputs {
        file delete $output
    }
    if {![info exists env(SIGNOFF_TEMP)]} {
        puts stderr "model_blocks: SIGNOFF_TEMP is not set"
        exit 1
    }
    set stream [open blocks_temps.spice w]
    puts $stream ".param temps_all=$all temp_own=[expr {round($env(SIGNOFF_TEMP))}]"
    close $stream

    # CODES, THEN THE CHOSEN CODE'S CURVE
    set total 0.0
    set seconds [spice benches/model/osc_codes.sp model_osc_codes.log]
    puts [format "blocks_osc_codes_cpu_s = %.1f" $seconds]
    set total [expr {$total + $seconds}]
    measure model.fit choose osc_codes.txt osc_code.spice

    # CURVE, DIVIDER, PUMP, FILTER AND COMPARATORS
    foreach deck {osc_curve divider pump pump_charge lpf wincmp} {
        set seconds [spice benches/model/$deck.sp model_$deck.log]
        puts [format "blocks_%s_cpu_s = %.1f" $deck $seconds]
        set total [expr {$total + $seconds}]
    }
    measure meas.taps osc_taps.tsv

    # FIT
    set scope [expr {$all ? {} : {--own}}]
    measure model.fit fit . --corner $env(SIGNOFF_CORNER) --temp $env(SIGNOFF_TEMP) {*}$scope
    puts [format "blocks_cpu_s = %.1f" $total]
    return $total
}

# Run on its own, the file is a bench of its own.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [pwd] benches/run.tcl]
    measure_blocks
}
