source [file join [pwd] benches/run.tcl]
source [file join $root benches/model_run.tcl]
source [file join $root benches/loop_forms.tcl]

# The whole transistor loop runs at tt. At ss and ff it would take well over 30 CPU minutes, so the two-run
# form stands in there: settling with the oscillator and dividers behavioural, and ten reference cycles on
# transistors alone started in lock.
set whole_corners {tt}
set error 0.005

# MODEL
# Block measurements and fit at the corner's own temperature, and the code and icp from the controller's
# rules on the fitted oscillator. The model bench covers the other temperatures, the cold starts and the loop
# analysis.
puts stderr "loop: block measurements and fit at $env(SIGNOFF_CORNER), $env(SIGNOFF_TEMP) C"
set results [model_own_rules]
set temp [expr {round($env(SIGNOFF_TEMP))}]
set tag [dict get {-40 cold 27 room 125 hot} $temp]
set params model_params_$tag.spice
set code [dict get $results code_$tag]
set icp [dict get $results icp_$tag]

# START
# vctrl and C1 where the calibrated code runs 0.5 % fast, with the reference 0.5 ns behind the feedback.
set start [model_figures meas.step start $params $code $error]
set vstart [dict get $start vctrl_start_v]
puts stderr "loop: model step with code $code and icp $icp from $vstart V"
set step [model_step $params $code $icp $vstart $vstart]
dict set results model_settle_ns [dict get $step settle_ns]
dict set results model_overshoot_pct [dict get $step overshoot_pct]
dict set results model_vctrl_v [dict get $step vctrl_final_v]
dict set results model_step_cpu_s [format %.1f [dict get $step cpu_s]]

# The transistor run is long enough to show a settling of up to 1.5 times the model's and the judged cycles
# after it. Each settling is read against its own run's last offset, so a shorter run would read a slower
# loop on a truncated tail (design review, U1).
set run_ns [dict get $step run_ns]
set tstop [format %.4g [expr {45e-9 + $run_ns * 1e-9}]]
dict set results start_vctrl_v $vstart
dict set results run_ns [format %.1f $run_ns]

if {$env(SIGNOFF_CORNER) in $whole_corners} {
    # WHOLE TRANSISTOR LOOP
    set stream [open loop_start.spice w]
    forms_codes $stream $code $icp
    puts $stream ".param vctrl0=$vstart run=[format %.4g [expr {$run_ns * 1e-9}]]"
    puts $stream ".param fgoal=[dict get $start f_start_hz] kstart=[dict get $start kvco_start_hz_per_v]"
    close $stream
    puts stderr "loop: whole transistor loop, [format %.0f $run_ns] ns from the first reference edge"
    set seconds [spice_watched benches/loop.sp loop.log loop_progress.txt "whole transistor loop"]
    set moved [split [string trim [read_file start.txt]] "\n"]
    if {[llength $moved] != 2 || ![regexp {=\s*(\S+)} [lindex $moved 0] -> free]
        || ![regexp {=\s*(\S+)} [lindex $moved 1] -> vmoved]} {
        puts stderr "loop: start.txt does not hold the free-running frequency and the moved start"
        exit 1
    }
    dict set results start_free_offset_mhz [format %.4g [expr {($free - [dict get $start f_start_hz]) / 1e6}]]
    dict set results start_transistor_vctrl_v [format %.6g $vmoved]
    set lock [model_figures meas.lock edges.txt levels.txt]
    set transistor [model_figures meas.step edges.txt vctrl.txt]
    dict for {name value} $lock {
        dict set results $name $value
    }
    if {[dict exists $lock drift_ps] && [dict get $lock window_settled] != 1} {
        puts stderr "loop: the judged window still drifts ([dict get $lock drift_ps] ps from its first five\
            offsets to its last five), so no lock figure is given"
    }
    dict set results transistor_vctrl_v [dict get $lock vctrl_final_v]
    set results [dict merge $results [model_figures meas.lock supply supply.txt $env(SIGNOFF_VDD)]]
    dict set results loop_cpu_s [format %.1f $seconds]
    dict set results form 1
} else {
    # TWO-RUN FORM
    puts stderr "loop: settling run, [format %.0f [expr {$tstop * 1e9}]] ns"
    set settle [settle_run $params $code $icp $vstart $tstop]
    set transistor [model_figures meas.step settle_edges.txt settle_vctrl.txt]
    puts stderr "loop: ten cycles on transistors from [dict get $settle settle_vctrl_final_v] V"
    set check [check_run $params $code $icp [dict get $settle settle_vctrl_final_v] \
        [dict get $settle settle_offset_ps]e-12]
    set results [dict merge $results $settle $check]
    dict set results transistor_vctrl_v [dict get $check check_vctrl_final_v]
    # The lock figure stands only where the transistor cycles counted right and corrected the right way, by
    # the model's amount within 25 %.
    if {![dict exists $settle settle_lock_error_ps]} {
        puts stderr "loop: the settling run's judged window is unsettled, so no lock figure is given"
    } elseif {[dict get $check check_count_ok] == 1 && [dict get $check check_sign_ok] == 1
            && [dict get $check check_size_ok] == 1} {
        dict set results lock_error_ps [dict get $settle settle_lock_error_ps]
    } else {
        puts stderr "loop: the ten transistor cycles failed their count, sign or size check, so no lock figure is given"
    }
    set seconds [expr {[dict get $settle settle_cpu_s] + [dict get $check check_cpu_s]}]
    dict set results form 2
}

# OSCILLATOR IN MOTION
# Around the vctrl where the loop locked: the whole transistor loop's, or the settling run's in the two-run form.
set vlock [dict get $results [expr {[dict get $results form] == 1 ? "transistor_vctrl_v" : "settle_vctrl_final_v"}]]
puts stderr "loop: oscillator in motion on transistors and on the model, code $code around $vlock V"
set motion [motion_run $params $code $icp $vlock]
set results [dict merge $results $motion]
set seconds [expr {$seconds + [dict get $motion motion_cpu_s]}]

# MODEL AGAINST TRANSISTORS
# In the two-run form the settling and overshoot set against the model's are the settling run's, whose
# oscillator and divider are the model's own, and they are printed under that run's name.
if {[dict get $results form] == 2} {
    puts stderr "loop: two-run form at $env(SIGNOFF_CORNER): settle_mismatch_pct, overshoot_mismatch_pct and\
        lock_error_ps come from the settling run on the fitted oscillator and divider; the transistor oscillator\
        is judged by the ten check_ cycles and the motion_ figures"
}
set against [expr {[dict get $results form] == 1 ? "transistor" : "settle_run"}]
dict set results ${against}_settle_ns [dict get $transistor settle_ns]
dict set results ${against}_overshoot_pct [dict get $transistor overshoot_pct]
set results [dict merge $results [model_figures meas.step mismatch [dict get $step settle_ns] \
    [dict get $transistor settle_ns] [dict get $step overshoot_pct] [dict get $transistor overshoot_pct]]]

dict set results model_cpu_s [dict get $results cpu_s]
dict set results cpu_s [format %.1f [expr {[dict get $results cpu_s] + [dict get $step cpu_s] + $seconds}]]

dict for {name value} $results {
    puts "$name = $value"
}
