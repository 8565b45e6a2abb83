# TWO-RUN FORM OF THE CLOSED-LOOP CHECK AND THE OSCILLATOR IN MOTION
# Procs for the loop bench, called after benches/run.tcl and benches/model_run.tcl in the bench's folder.
# Every figure they return names its run: settle_ for the settling run, check_ for the ten cycles on
# transistors and the model's prediction of them, motion_ for the oscillator in motion.

proc forms_fail {message} {
    puts stderr "loop_forms: $message"
    exit 1
}

# PROGRESS
# One ngspice run as `spice` runs it, for a deck that appends "TIME TSTOP" lines to a progress file as
# it goes. Every new line is shown on stderr with the wall time so far.
proc spice_watched {deck log progress label} {
    global root watch
    file delete $progress $log.time
    set started [clock seconds]
    set stream [open $log w]
    set channel [open |[list /usr/bin/time -f "%U %S" -o $log.time ngspice -b [file join $root $deck] 2>@1] r]
    fconfigure $channel -blocking 0
    set watch(done) 0
    set watch(shown) 0
    fileevent $channel readable [list watch_output $channel $stream]
    watch_progress $progress $label $started
    vwait watch(done)
    after cancel $watch(timer)
    watch_report $progress $label $started
    close $stream

    # A pipe closed in blocking mode returns the exit status.
    fconfigure $channel -blocking 1
    if {[catch {close $channel}] || ![file exists $log.time]} {
        puts stderr "$deck failed: see [file join [pwd] $log]"
        exit 1
    }
    set fields [split [lindex [split [string trim [read_file $log.time]] "\n"] end]]
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

proc watch_output {channel stream} {
    global watch
    puts -nonewline $stream [read $channel]
    if {[eof $channel]} {
        set watch(done) 1
    }
}

proc watch_progress {progress label started} {
    global watch
    watch_report $progress $label $started
    set watch(timer) [after 5000 [list watch_progress $progress $label $started]]
}

proc watch_report {progress label started} {
    global watch
    if {![file exists $progress]} {
        return
    }
    # The last piece may be a line still being written.
    set lines [lmap line [lrange [split [read_file $progress] "\n"] 0 end-1] {
        if {[llength $line] != 2} continue
        set line
    }]
    foreach line [lrange $lines $watch(shown) end] {
        lassign $line reached stop
        puts stderr [format "loop: %s at %.0f of %.0f ns, %.1f min" $label [expr {$reached * 1e9}] \
            [expr {$stop * 1e9}] [expr {([clock seconds] - $started) / 60.0}]]
    }
    set watch(shown) [llength $lines]
}

proc forms_codes {stream code icp} {
    if {$code < 0 || $code > 31 || $icp < 1 || $icp > 63} {
        forms_fail "code $code or icp $icp out of range"
    }
    set line ".param"
    dict for {name value} [code_bits $code $icp] {
        append line " $name=$value"
    }
    puts $stream $line
}

proc settle_run {params code icp vctrl0 tstop} {
    global root
    if {![file exists $params]} {
        forms_fail "no parameter file $params"
    }
    if {[catch {exec openvaf [file join $root model osc.va] -o osc.osdi >& openvaf_settle.log}]} {
        forms_fail "openvaf osc.va failed: see [file join [pwd] openvaf_settle.log]"
    }

    set stream [open loop_start.spice w]
    forms_codes $stream $code $icp
    puts $stream ".param vctrl0=$vctrl0 tstop=$tstop"
    close $stream
    # The oscillator is resolved after the third /2 stage and XSPICE divides by 3 from there, as in the
    # model. A time point every nanosecond at most keeps the pump's replica loop resolved.
    set stream [open settle_model.spice w]
    puts $stream ".include $params"
    puts $stream ".param prescale=8 steps=2 lead=0.5p tmax=1n"
    close $stream

    foreach name {edges.txt vctrl.txt levels.txt settle_frequency.txt} {
        file delete $name
    }
    set seconds [spice_watched benches/loop_settle.sp loop_settle.log settle_progress.txt "settling run"]
    foreach name {edges vctrl levels} {
        file rename -force $name.txt settle_$name.txt
    }
    set lock [model_figures meas.lock settle_edges.txt settle_levels.txt]
    if {![regexp -line {^f_hz\s*=\s*(\S+)} [read_file settle_frequency.txt] -> hertz] || !($hertz > 0)} {
        forms_fail "settle_frequency.txt holds no frequency"
    }

    # The supply current is that of the transistor blocks alone, so it is no power figure of the PLL.
    # A judged window that still drifts gives no lock figure (design review, U1).
    set figures [dict create]
    foreach {name from} {settle_window_settled window_settled settle_time_ns settle_ns settle_offset_ps offset_ps
            settle_slips slips settle_vctrl_final_v vctrl_final_v settle_blocks_power_mw power_mw} {
        dict set figures $name [dict get $lock $from]
    }
    foreach {name from} {settle_lock_error_ps lock_error_ps settle_drift_ps drift_ps} {
        if {[dict exists $lock $from]} {
            dict set figures $name [dict get $lock $from]
        }
    }
    if {[dict exists $lock drift_ps] && [dict get $lock window_settled] != 1} {
        puts stderr "loop_forms: the settling run's judged window still drifts ([dict get $lock drift_ps] ps from\
            its first five offsets to its last five), so it gives no lock figure"
    }
    dict set figures settle_f_final_mhz [format %.6g [expr {$hertz / 1e6}]]
    dict set figures settle_cpu_s [format %.1f $seconds]
    return $figures
}

# TEN CYCLES ON TRANSISTORS
# The whole transistor deck with vctrl and C1 at vlock, run twice from the same start: the reference is
# placed where the locked offset (lock_offset, s, feedback after reference) puts it, phase_error (s) late
# in one run and early in the other. The first reference edge runs with the pump off and the next cycles
# are judged.
# SHUNT FOR THE OPERATING POINT
# One run of a deck that includes check_shunt.spice and quits with code 3 where the shunt gives a wrong
# start. The shunts are tried from the highest, and the CPU seconds of every try are counted. Whether a
# shunt converges does not follow its value, so the list steps by about three.
proc shunted_run {deck stem vlock} {
    global root
    set seconds 0
    foreach shunt {1e10 3e9 1e9 3e8 1e8} {
        set stream [open check_shunt.spice w]
        puts $stream ".option rshunt=$shunt"
        close $stream
        set code 0
        if {[catch {exec /usr/bin/time -f "%U %S" -o $stem.log.time \
                ngspice -b [file join $root $deck] >& ${stem}_$shunt.log}]} {
            set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        }
        set fields [split [lindex [split [string trim [read_file $stem.log.time]] "\n"] end]]
        set seconds [expr {$seconds + [lindex $fields 0] + [lindex $fields 1]}]
        if {$code == 0} {
            file copy -force ${stem}_$shunt.log $stem.log
            return [list $seconds $shunt]
        }
        if {$code != 3} {
            forms_fail "$deck failed: see [file join [pwd] ${stem}_$shunt.log]"
        }
        puts stderr "loop: no start at vctrl $vlock with a shunt of $shunt ohm in $deck"
    }
    forms_fail "$deck found no operating point at vctrl $vlock with any shunt"
}

proc check_run {params code icp vlock lock_offset {phase_error 50e-12} {cycles 10}} {
    global env
    if {![info exists env(SIGNOFF_VDD)]} {
        forms_fail "SIGNOFF_VDD is not set"
    }
    set stream [open check_start.spice w]
    forms_codes $stream $code $icp
    puts $stream ".param vlock=$vlock lock_offset=$lock_offset phase_error=$phase_error cycles=$cycles"
    close $stream

    file delete check_late.txt check_early.txt check_supply.txt
    lassign [shunted_run benches/loop_check.sp loop_check $vlock] seconds shunt
    set model [check_model $params $code $icp $vlock $lock_offset $phase_error $cycles]
    set figures [model_figures meas.check check_late.txt check_early.txt $env(SIGNOFF_VDD) $lock_offset $cycles \
        check_model_late.txt check_model_early.txt {*}[dict get $model refs]]
    set figures [dict merge $figures [model_figures meas.lock supply check_supply.txt $env(SIGNOFF_VDD)]]
    dict set figures check_shunt_ohm $shunt
    dict set figures check_model_cpu_s [format %.1f [dict get $model cpu_s]]
    dict set figures check_cpu_s [format %.1f [expr {$seconds + [dict get $model cpu_s]}]]
    return $figures
}

# The same ten cycles on the model: its step run from vlock, the reference placed as in the transistor runs
# against the model's own first feedback edge. Leaves check_model_late.txt and check_model_early.txt.
proc check_model {params code icp vlock lock_offset phase_error cycles} {
    set temp [model_param $params model_temp]
    set values [dict merge [code_bits $code $icp] [dict create temp_c $temp vctrl_start $vlock c1_start $vlock \
        tstep 50p tstop 45n tref 0]]
    model_settings $params $values
    set seconds [model_spice step.sp check_model_first.log]
    set first [dict get [model_figures meas.step first step_first.vcd 20e-9] first_fb_s]
    set refs {}
    foreach {name sign} {late 1 early -1} {
        set tref [expr {$first - $lock_offset + $sign * $phase_error}]
        dict set values tref $tref
        dict set values tstop [expr {$tref + $cycles * 10e-9 + 4e-9}]
        model_settings $params $values
        file delete step_wave.txt
        set seconds [expr {$seconds + [model_spice step.sp check_model_$name.log]}]
        file rename -force step_wave.txt check_model_$name.txt
        lappend refs $tref
    }
    return [dict create refs $refs cpu_s $seconds]
}

# OSCILLATOR IN MOTION
# The transistor oscillator with its bias, taps, buffer and divider at the locked code, then the fitted
# oscillator, both driven with the same vctrl: vlock while the oscillator starts, then vlock - step,
# vlock + step, vlock - step and vlock + step, each held for `hold`. The steps after the first are judged.
# A hold of 50 ns also covers the ladder taps' recovery from each step, 15 to 20 ns in a development run at
# ss on the schematic tank, which the model's 20 ns staircase largely misses.
proc motion_run {params code icp vlock {step 0.05} {hold 50e-9} {start 30e-9}} {
    set low [format %.6g [expr {$vlock - $step}]]
    set high [format %.6g [expr {$vlock + $step}]]
    set points [list 0 $vlock]
    set moment $start
    foreach level [list $low $high $low $high] {
        lappend points [format %.6g $moment] [lindex $points end] [format %.6g [expr {$moment + 0.2e-9}]] $level
        set moment [expr {$moment + $hold}]
    }
    set tstop [format %.6g $moment]
    set stream [open motion_vctrl.spice w]
    puts $stream "vmotion vctrl 0 pwl([join $points])"
    close $stream
    set stream [open motion_start.spice w]
    forms_codes $stream $code $icp
    puts $stream ".param vlock=$vlock tstop=$tstop"
    close $stream

    file delete motion_steps.txt motion_held.txt motion_model_steps.txt motion_model_held.txt
    lassign [shunted_run benches/loop_motion.sp loop_motion $vlock] seconds shunt
    # The model runs at the transistors' 10 ps, so that its current on vctrl integrates to its charge between
    # the carrier's crossings as theirs does.
    set temp [model_param $params model_temp]
    model_settings $params [dict merge [code_bits $code $icp] \
        [dict create temp_c $temp vlock $vlock tstop $tstop tstep 10p tmax 10p]]
    set model_seconds [model_spice motion.sp motion_model.log]
    set figures [model_figures meas.motion motion_steps.txt motion_held.txt motion_model_steps.txt \
        motion_model_held.txt]
    dict set figures motion_shunt_ohm $shunt
    dict set figures motion_step_mv [format %.4g [expr {2e3 * $step}]]
    dict set figures motion_cpu_s [format %.1f [expr {$seconds + $model_seconds}]]
    return $figures
}
