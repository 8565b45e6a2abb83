* Behavioural loop locked on a fixed code while the temperature ramps over 165 C and back
.include model_run.spice
.include loop_model.sp
.csparam tstep_cs={tstep}
.csparam tmax_cs={tmax}
.csparam tstop_cs={tstop}
.csparam start_cs={ramp_start}
.option method=trap

* TEMPERATURE
* Held for the lock, then to the other extreme over ramp_time and back over ramp_time.
vtemp temp 0 pwl(0 {temp_c} {ramp_start} {temp_c} {ramp_start + ramp_time} {temp_far}
+ {ramp_start + 2*ramp_time} {temp_c})

* CODES AND CONTROLS
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}
vi5 icp5 0 {i5}
vi4 icp4 0 {i4}
vi3 icp3 0 {i3}
vi2 icp2 0 {i2}
vi1 icp1 0 {i1}
vi0 icp0 0 {i0}
vpreset preset 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
aen pump_en_d enable_high
.model enable_high d_pullup(load=0)

* REFERENCE
* An ideal 100 MHz clock in the event domain, high from time zero as a crystal started at a quarter cycle,
* with its rising edges at 7.503 ns and every 10 ns after. The clock places no analog time point, because
* a second $bound_step beside the oscillator's makes ngspice reject a quarter of the steps. The start
* bridge reads the top of its ramp, where a time point always falls, so that the clock starts at an exact
* time whatever the step.
vref_start ref_start 0 pwl(0 0 2.5n 0 2.501n {vdd})
aref_start [ref_start] [ref_run] start_bridge
.model start_bridge adc_bridge(in_low={0.999*vdd} in_high={0.999*vdd} rise_delay=1p fall_delay=1p)
aref_ring [~ref_run ref_ring] ref_ring ref_ring
.model ref_ring d_nor(rise_delay=5n fall_delay=5n)
aref_out [ref_ring ~ref_run] ref_d ref_out
.model ref_out d_or(rise_delay=1p fall_delay=1p)

.ic v(vctrl)={vctrl_start} v(mid)={c1_start}

.control
* The models are built into the run folder and loaded before the netlist is read.
pre_osdi osc.osdi
pre_osdi lpf.osdi
set num_threads=1
set tstep_v = "$&tstep_cs"
set tmax_v = "$&tmax_cs"
set tstop_v = "$&tstop_cs"
set start_v = "$&start_cs"
save vctrl
tran $tstep_v $tstop_v 0 $tmax_v
eprvcd -t 1e-15 ref_d fb_d > ramp.vcd
let ramp_start_s = $start_v
let ramp_stop_s = $tstop_v
let vctrl_min_v = -1
let vctrl_max_v = -1
meas tran vctrl_min_v min v(vctrl) from=$start_v to=$tstop_v
meas tran vctrl_max_v max v(vctrl) from=$start_v to=$tstop_v
print ramp_start_s > ramp_window.txt
print ramp_stop_s >> ramp_window.txt
print vctrl_min_v >> ramp_window.txt
print vctrl_max_v >> ramp_window.txt
rusage all
.endc
.end
