# TWO-RUN FORM OF THE CLOSED-LOOP CHECK
# Procs for the loop bench, called after benches/run.tcl and benches/model_run.tcl in the bench's folder.
# Every figure they return names its run: settle_ for the settling run, check_ for the ten cycles on
# transistors.

proc forms_fail {message} {
    puts stderr "loop_forms: $message"
    exit 1
}

proc forms_codes {stream code icp} {
    if {$code < 0 || $code > 31 || $icp < 1 || $icp > 63} {
        forms_fail "code $code or icp $icp out of range"
    }
    puts $stream ".param [join [lmap bit {4 3 2 1 0} {format "b%d=%d" $bit [expr {($code >> $bit) & 1}]}]]"
    puts $stream ".param [join [lmap bit {5 4 3 2 1 0} {format "i%d=%d" $bit [expr {($icp >> $bit) & 1}]}]]"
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
    set seconds [spice benches/loop_settle.sp loop_settle.log]
    foreach name {edges vctrl levels} {
        file rename -force $name.txt settle_$name.txt
    }
    set lock [model_figures meas.lock settle_edges.txt settle_levels.txt]
    if {![regexp -line {^f_hz\s*=\s*(\S+)} [read_file settle_frequency.txt] -> hertz] || !($hertz > 0)} {
        forms_fail "settle_frequency.txt holds no frequency"
    }

    # The supply current is that of the transistor blocks alone, so it is no power figure of the PLL.
    set figures [dict create]
    foreach {name from} {settle_lock_error_ps lock_error_ps settle_time_ns settle_ns settle_offset_ps offset_ps
            settle_slips slips settle_vctrl_final_v vctrl_final_v settle_blocks_power_mw power_mw} {
        dict set figures $name [dict get $lock $from]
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
proc check_run {code icp vlock lock_offset {phase_error 50e-12} {cycles 10}} {
    global env
    if {![info exists env(SIGNOFF_VDD)]} {
        forms_fail "SIGNOFF_VDD is not set"
    }
    set stream [open check_start.spice w]
    forms_codes $stream $code $icp
    puts $stream ".param vlock=$vlock lock_offset=$lock_offset phase_error=$phase_error cycles=$cycles"
    close $stream

    file delete check_late.txt check_early.txt
    set seconds [spice benches/loop_check.sp loop_check.log]
    set figures [model_figures meas.check check_late.txt check_early.txt $env(SIGNOFF_VDD) $lock_offset $cycles]
    dict set figures check_cpu_s [format %.1f $seconds]
    return $figures
}
