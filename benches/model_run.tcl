# BEHAVIOURAL LOOP MODEL
# Needs benches/run.tcl (root, spice, read_file). Every proc works in the bench's own folder.

set model_cpu 0.0
set model_temps {cold -40 room 27 hot 125}

# The oscillator's output is resolved after the third /2 stage, which the phase integral carries
# exactly, and XSPICE divides by 3 from there. Two time points a cycle of that output, each just
# past a crossing, resolve every edge of it within `lead`.
set model_resolution {prescale 8 steps 2 lead 0.5p tstep 1n tmax 5n}

proc model_fail {message} {
    puts stderr "model: $message"
    exit 1
}

# One ngspice run of a model deck; its CPU seconds go into the total.
proc model_spice {deck log} {
    global model_cpu
    set seconds [spice model/$deck $log]
    set model_cpu [expr {$model_cpu + $seconds}]
    return $seconds
}

# Python output as a dict of its "name = number" lines.
proc model_figures {module args} {
    global root
    if {[catch {exec env PYTHONPATH=$root python3 -m $module {*}$args} output]} {
        model_fail "$module: $output"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_vdd {} {
    global env
    if {![info exists env(SIGNOFF_VDD)]} {
        model_fail "SIGNOFF_VDD is not set"
    }
    return $env(SIGNOFF_VDD)
}

proc model_param {file name} {
    if {![file exists $file]} {
        model_fail "no parameter file $file"
    }
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" [read_file $file] -> value]} {
        model_fail "$file holds no $name"
    }
    return $value
}

# BUILD
# The oscillator and filter through OpenVAF, the controller through Verilator, all in the run folder.
proc model_build {} {
    global root model_cpu
    foreach name {osc lpf} {
        if {[catch {exec openvaf [file join $root model $name.va] -o $name.osdi >& openvaf_$name.log}]} {
            model_fail "openvaf $name.va failed: see [file join [pwd] openvaf_$name.log]"
        }
    }
    # vlnggen refuses to run beside an inputs.h and can exit 0 after a failed build.
    file delete -force inputs.h ctrl_cosim.so
    set sources [list [file join $root model ctrl_cosim.v] {*}[lsort [glob [file join $root rtl *.sv]]]]
    if {[catch {exec /usr/bin/time -f "%U %S" -o vlnggen.log.time ngspice -b -- vlnggen -sv {*}$sources >& vlnggen.log}]
        || ![file exists ctrl_cosim.so]} {
        model_fail "the controller did not build: see [file join [pwd] vlnggen.log]"
    }
    set fields [split [lindex [split [string trim [read_file vlnggen.log.time]] "\n"] end]]
    set model_cpu [expr {$model_cpu + [lindex $fields 0] + [lindex $fields 1]}]
}

# RUN SETTINGS
# Each deck includes model_run.spice: the parameter file, the supply, the resolution and its own values.
proc model_settings {params values} {
    global model_resolution
    set stream [open model_run.spice w]
    puts $stream ".include $params"
    puts $stream ".param vdd=[model_vdd] fscale=1"
    dict for {name value} [dict merge $model_resolution $values] {
        puts $stream ".param $name=$value"
    }
    close $stream
}

# SCENARIOS
# Every code at the three hold voltages, and the resolved frequency on one code.
proc model_sweep {params temp code} {
    model_settings $params [dict create temp_c $temp check_code $code]
    model_spice sweep.sp sweep.log
    return [model_figures meas.step resolution sweep.vcd fitted.txt]
}

# TAPS' REFERENCE
# The taps' block bench at this corner. Its filter values go into every cold start, and its figures are
# returned for printing.
set model_taps {}

proc model_tapref {} {
    global model_cpu model_taps
    set model_cpu [expr {$model_cpu + [spice benches/blocks/tapref.sp tapref.log]}]
    set figures [dict create]
    foreach line [split [read_file tapref.log] "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set names {ref_final_v vtap_final_v tapref_power_mw follower_pm_deg tap_error_3u28 tap_error_13u5
        tap_r_source_ohm tap_r_filter_ohm tap_c_filter_pf}
    foreach name $names {
        if {![dict exists $figures $name]} {
            model_fail "tapref.sp printed no $name: see [file join [pwd] tapref.log]"
        }
    }
    if {!([dict get $figures tap_r_source_ohm] > 0 && [dict get $figures tap_r_filter_ohm] > 0
            && [dict get $figures tap_c_filter_pf] > 0 && [dict get $figures ref_final_v] > 0)} {
        model_fail "the taps' filter values are not all above zero: see [file join [pwd] tapref.log]"
    }
    set model_taps [dict create tap_ref_v [dict get $figures ref_final_v] \
        tap_r_source [dict get $figures tap_r_source_ohm] tap_r_filter [dict get $figures tap_r_filter_ohm] \
        tap_c_filter [expr {[dict get $figures tap_c_filter_pf] * 1e-12}]]
    set results [dict create]
    foreach {name printed} {ref_final_v tapref_final_v vtap_final_v tapref_top_tap_v tapref_power_mw tapref_power_mw
            follower_pm_deg tapref_follower_pm_deg tap_error_3u28 tapref_error_3u28
            tap_error_13u5 tapref_error_13u5} {
        dict set results $printed [dict get $figures $name]
    }
    return $results
}

# TAIL GATE
# The core's tail gate from power-up at this corner, through the precharge of its filter. Its departures
# are returned for printing.
proc model_tail_gate {} {
    global model_cpu
    set model_cpu [expr {$model_cpu + [spice benches/blocks/tail_gate.sp tail_gate.log]}]
    set results [dict create]
    foreach line [split [read_file tail_gate.log] "\n"] {
        if {[regexp {^\s*(tail_gate_\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set results $name $value
        }
    }
    foreach name {tail_gate_final_v tail_gate_error_1u28_mv tail_gate_error_3u28_mv tail_gate_error_13u5_mv} {
        if {![dict exists $results $name] || [dict get $results $name] < 0} {
            model_fail "tail_gate.sp printed no $name: see [file join [pwd] tail_gate.log]"
        }
    }
    return $results
}

# Cold start from reset; fscale below 1 shifts the oscillator out of reach. Needs model_tapref first.
proc model_coldstart {params temp tag {fscale 1}} {
    global model_taps
    if {![dict size $model_taps]} {
        model_fail "the cold start needs the taps' filter values: run model_tapref first"
    }
    model_settings $params [dict merge $model_taps [dict create temp_c $temp fscale $fscale tstop 320u tafter 2u]]
    set seconds [model_spice coldstart.sp coldstart_$tag.log]
    file rename -force coldstart.txt coldstart_$tag.txt
    file rename -force coldstart.vcd coldstart_$tag.vcd
    file rename -force coldstart_taps.txt coldstart_taps_$tag.txt
    return $seconds
}

# Locked at temp_start, then to temp_far over 20 us and back, on a fixed code and icp.
proc model_ramp {params temp_start temp_far code icp vlock tag} {
    set values [dict merge [code_bits $code $icp] [dict create temp_c $temp_start temp_far $temp_far \
        vctrl_start $vlock c1_start $vlock ramp_start 3u ramp_time 20u tstop 44u]]
    model_settings $params $values
    set seconds [model_spice ramp.sp ramp_$tag.log]
    file rename -force ramp.vcd ramp_$tag.vcd
    file rename -force ramp_window.txt ramp_window_$tag.txt
    return $seconds
}

# Step start: code and icp fixed, vctrl and C1 preset, the reference 0.5 ns behind the feedback clock.
# A first short run finds the feedback edge. Leaves model_edges.txt and model_vctrl.txt, which meas.step
# reads as it reads the transistor loop's.
proc model_step {params_file code icp vctrl_start c1_start} {
    set temp [model_param $params_file model_temp]
    set values [dict merge [code_bits $code $icp] [dict create temp_c $temp vctrl_start $vctrl_start \
        c1_start $c1_start tstep 50p tstop 4u tref 0]]
    model_settings $params_file $values
    set seconds [model_spice step.sp step_first.log]
    set tref [expr {[dict get [model_figures meas.step first step_first.vcd 20e-9] first_fb_s] + 0.5e-9}]
    dict set values tref $tref
    model_settings $params_file $values
    set seconds [expr {$seconds + [model_spice step.sp step.log]}]
    model_figures meas.step edges step.vcd model_edges.txt [expr {$tref - 1e-9}]
    file rename -force vctrl.txt model_vctrl.txt
    set figures [model_figures meas.step model_edges.txt model_vctrl.txt]
    return [dict create settle_ns [dict get $figures settle_ns] overshoot_pct [dict get $figures overshoot_pct] \
        run_ns [dict get $figures run_ns] vctrl_final_v [dict get $figures vctrl_final_v] cpu_s $seconds]
}

# WHOLE MODEL BENCH
# Block measurements and fit, then the model on them. Returns the figures in print order.
proc model_all {} {
    global env root model_cpu
    source [file join $root benches/model_blocks.tcl]
    set model_cpu [expr {$model_cpu + [measure_blocks]}]
    model_build
    if {![info exists env(SIGNOFF_TEMP)]} {
        model_fail "SIGNOFF_TEMP is not set"
    }
    return [model_scenarios [expr {round($env(SIGNOFF_TEMP))}]]
}

# Tag of the corner's own temperature among the parameter files.
proc model_own_tag {} {
    global env model_temps
    if {![info exists env(SIGNOFF_TEMP)]} {
        model_fail "SIGNOFF_TEMP is not set"
    }
    set own [expr {round($env(SIGNOFF_TEMP))}]
    dict for {tag temp} $model_temps {
        if {$temp == $own} {
            return $tag
        }
    }
    model_fail "the corner's temperature $own C has no parameter file"
}

# The oscillator and filter alone, for the decks that run without the controller.
proc model_build_analog {} {
    global root
    foreach name {osc lpf} {
        if {[catch {exec openvaf [file join $root model $name.va] -o $name.osdi >& openvaf_$name.log}]} {
            model_fail "openvaf $name.va failed: see [file join [pwd] openvaf_$name.log]"
        }
    }
}

# Block measurements and fit at the corner's own temperature alone, and the code and icp that the controller's
# rules give on the fitted oscillator at the measured taps, for the loop bench. No cold start is run.
proc model_own_rules {} {
    global env root model_cpu model_temps
    source [file join $root benches/model_blocks.tcl]
    set own_tag [model_own_tag]
    set model_cpu [expr {$model_cpu + [measure_blocks_own]}]
    model_build_analog
    set results [model_figures meas.coldstart rules $own_tag model_params_$own_tag.spice]
    dict set results cpu_s [format %.1f $model_cpu]
    return $results
}

# Cold starts at both extremes and the corner's own temperature, loop equations on their choices, and the
# two ramps, on the parameter files and blocks.json in the run folder.
proc model_scenarios {own} {
    global model_cpu model_temps
    set order {cold hot}
    set own_tag ""
    dict for {tag temp} $model_temps {
        if {$temp == $own} {
            set own_tag $tag
        }
    }
    if {$own_tag eq ""} {
        model_fail "the corner's temperature $own C has no parameter file"
    }
    if {$own_tag ni $order} {
        lappend order $own_tag
    }

    set results [model_sweep model_params_$own_tag.spice $own [model_param model_params_$own_tag.spice osc_code_ref]]
    set results [dict merge $results [model_tapref]]
    set results [dict merge $results [model_tail_gate]]
    set top_tap [dict get $results tapref_top_tap_v]

    set choices {}
    foreach tag $order {
        set temp [dict get $model_temps $tag]
        model_coldstart model_params_$tag.spice $temp $tag
        set lock($tag) [model_figures meas.coldstart lock $tag coldstart_$tag.txt coldstart_$tag.vcd]
        set results [dict merge $results $lock($tag)]
        set results [dict merge $results [model_figures meas.coldstart taps $tag coldstart_taps_$tag.txt \
            model_params_$tag.spice $top_tap]]
        lappend choices $temp coldstart_$tag.txt coldstart_$tag.vcd
    }
    dict set results coldstart_us [dict get $lock($own_tag) coldstart_${own_tag}_us]
    dict set results release_vctrl_v [dict get $lock($own_tag) release_vctrl_${own_tag}_v]

    model_figures meas.coldstart choices choices.json {*}$choices
    set results [dict merge $results [model_figures model.loop blocks.json choices.json loop_table.tsv]]

    set windows {}
    foreach {tag far} {cold 125 hot -40} {
        set start [dict get $model_temps $tag]
        model_ramp model_params_$tag.spice $start $far [dict get $lock($tag) code_$tag] \
            [dict get $lock($tag) icp_$tag] [dict get $lock($tag) locked_vctrl_${tag}_v] $tag
        lappend windows ramp_$tag.vcd ramp_window_$tag.txt
    }
    set results [dict merge $results [model_figures meas.ramp {*}$windows]]
    dict set results cpu_s [format %.1f $model_cpu]
    return $results
}

# LOGIC AGAINST THE MODEL
# A production cold start at tt, whose code and icp must match a sweep of the same model, and one with the
# oscillator shifted out of reach, which must end in cal_fail. The parameters are the project's own set unless
# a file is given, so that the logic bench needs no block measurements.
proc logic_model_cases {{params ""}} {
    global root model_cpu
    if {$params eq ""} {
        set params [file join $root tests cases model_params_room.spice]
    }
    model_build
    model_sweep $params 27 [model_param $params osc_code_ref]
    model_tapref
    model_coldstart $params 27 case_lock
    set shift [model_figures meas.coldstart shift sweep.txt]
    model_coldstart $params 27 case_fail [dict get $shift fscale]
    if {[catch {exec env PYTHONPATH=$root python3 -m meas.coldstart cases sweep.txt coldstart_case_lock.txt \
            coldstart_case_lock.vcd coldstart_case_fail.txt coldstart_case_fail.vcd} output]} {
        model_fail "meas.coldstart cases: $output"
    }
    set stream [open model_cases.txt w]
    puts $stream $output
    close $stream
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {model_cases model_failures} {
        if {![dict exists $figures $name]} {
            model_fail "meas.coldstart cases printed no $name"
        }
    }
    dict set figures model_cases_cpu_s [format %.1f $model_cpu]
    return $figures
}
