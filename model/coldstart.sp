* Behavioural loop cold start from reset through the controller at production windows
.include model_run.spice
.include loop_model.sp
.csparam tstep_cs={tstep}
.csparam tstop_cs={tstop}
.csparam tmax_cs={tmax}
.csparam half_vdd_cs={vdd/2}
.csparam tap_ref_cs={tap_ref_v}
.option method=trap

vtemp temp 0 {temp_c}

* REFERENCE AND RESET
* An ideal 100 MHz clock in the event domain, high from time zero as a crystal started at a quarter cycle,
* with its rising edges at 7.503 ns and every 10 ns after, and reset released 1 ps before the tenth. The
* clock places no analog time point, because a second $bound_step beside the oscillator's makes ngspice
* reject a quarter of the steps. Each start bridge reads the top of its ramp, where a time point always
* falls, so that both start at exact times whatever the step.
vref_start ref_start 0 pwl(0 0 2.5n 0 2.501n {vdd})
aref_start [ref_start] [ref_run] start_bridge
aref_ring [~ref_run ref_ring] ref_ring ref_ring
.model ref_ring d_nor(rise_delay=5n fall_delay=5n)
aref_out [ref_ring ~ref_run] ref_d ref_out
.model ref_out d_or(rise_delay=1p fall_delay=1p)
vrst rst 0 pwl(0 0 97.5n 0 97.501n {vdd})
arst [rst] [rst_d] start_bridge
.model start_bridge adc_bridge(in_low={0.999*vdd} in_high={0.999*vdd} rise_delay=1p fall_delay=1p)

* CONTROLLER
actrl [rst_d ref_d fb_d cmp_lo_d cmp_hi_d]
+ [bank4_d bank3_d bank2_d bank1_d bank0_d icp5_d icp4_d icp3_d icp2_d icp1_d icp0_d
+ preset_d sel1_d sel0_d pump_en_d pd_d tap_pre_d locked_d lol_d cal_done_d cal_fail_d] controller
.model controller d_cosim simulation="./ctrl_cosim.so" delay=100p
abank [bank4_d bank3_d bank2_d bank1_d bank0_d] [bank4 bank3 bank2 bank1 bank0] bank_dac
.model bank_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
acodes [icp5_d icp4_d icp3_d icp2_d icp1_d icp0_d preset_d sel1_d sel0_d tap_pre_d]
+ [icp5 icp4 icp3 icp2 icp1 icp0 preset sel1 sel0 tap_pre] code_dac
.model code_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

* TAPS' REFERENCE
* The filter ahead of the taps' follower, with the values that the taps' block bench measured at this corner.
* The reference steps on at reset release, and tap_pre shorts the filter resistor.
vtap_on tap_source 0 pwl(0 0 97.5n 0 97.501n {tap_ref_v})
rtap_source tap_source tap_ref {tap_r_source}
rtap_filter tap_ref tap_filt {tap_r_filter}
ctap_filter tap_filt 0 {tap_c_filter}
stap_pre tap_ref tap_filt tap_pre 0 tap_switch
.model tap_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* STATUS COPIES
* The late copies cross half way tafter after lock or failure, where the run stops.
astatus [pump_en_d locked_d cal_done_d cal_fail_d] [pump_en_a locked_a cal_done_a cal_fail_a] code_dac
alate [locked_d cal_fail_d] [locked_late cal_fail_late] late_dac
.model late_dac dac_bridge(out_low=0 out_high=1 t_rise={2*tafter} t_fall=50p)

.ic v(vctrl)=0 v(mid)=0

.control
* The models are built into the run folder and loaded before the netlist is read.
pre_osdi osc.osdi
pre_osdi lpf.osdi
set num_threads=1
set tstep_v = "$&tstep_cs"
set tstop_v = "$&tstop_cs"
set tmax_v = "$&tmax_cs"
save vctrl pump_en_a locked_a cal_done_a cal_fail_a locked_late cal_fail_late bank3 tap_pre tap_filt
stop when v(locked_late) > 0.5
stop when v(cal_fail_late) > 0.5
tran $tstep_v $tstop_v 0 $tmax_v
eprvcd -t 1e-15 bank4_d bank3_d bank2_d bank1_d bank0_d icp5_d icp4_d icp3_d icp2_d icp1_d icp0_d
+ preset_d sel1_d sel0_d pump_en_d tap_pre_d locked_d lol_d cal_done_d cal_fail_d > coldstart.vcd

* RECORDS
* Every figure starts at -1, which a failed measure leaves in place.
let last = length(time) - 1
let end_s = time[last]
let release_s = -1
let cal_done_s = -1
let cal_fail_s = -1
let locked_s = -1
let release_vctrl_v = -1
let final_vctrl_v = -1
meas tran release_s when v(pump_en_a)=0.5 rise=1
meas tran cal_done_s when v(cal_done_a)=0.5 rise=1
meas tran cal_fail_s when v(cal_fail_a)=0.5 rise=1
meas tran locked_s when v(locked_a)=0.5 rise=1
if release_s > 0
  meas tran release_vctrl_v find v(vctrl) at=$&release_s
end
let from = end_s - 200e-9
meas tran final_vctrl_v avg v(vctrl) from=$&from to=$&end_s
print end_s > coldstart.txt
print release_s >> coldstart.txt
print cal_done_s >> coldstart.txt
print cal_fail_s >> coldstart.txt
print locked_s >> coldstart.txt
print release_vctrl_v >> coldstart.txt
print final_vctrl_v >> coldstart.txt

* TAPS AT THE FIRST COUNT
* Bank bit 3 first rises when the first search count is decided, 1032 reference cycles after its enable
* rose (the RTL case tap_precharge holds that latency).
let decision_s = -1
let tap_pre_fall_s = -1
let tap_count_start_s = -1
let tap_error_start = -1
let tap_error_count_max = -1
meas tran tap_pre_fall_s when v(tap_pre)=0.5 fall=1
meas tran decision_s when v(bank3)=$&half_vdd_cs rise=1
if decision_s > 0
  let tap_count_start_s = decision_s - 10.32u
  let tap_count_end_s = tap_count_start_s + 10.24u
  let tap_error = abs(v(tap_filt) / $&tap_ref_cs - 1)
  meas tran tap_error_start find tap_error at=$&tap_count_start_s
  meas tran tap_error_count_max max tap_error from=$&tap_count_start_s to=$&tap_count_end_s
end
print tap_pre_fall_s > coldstart_taps.txt
print tap_count_start_s >> coldstart_taps.txt
print tap_error_start >> coldstart_taps.txt
print tap_error_count_max >> coldstart_taps.txt
rusage all
.endc
.end
