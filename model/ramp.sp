* Behavioural loop locked on a fixed code while the temperature ramps over 165 C and back
.include model_run.spice
.include loop_model.sp
.param ref_level=0.5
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
* A 100 MHz crystal with 50 ps edges, built of the oscillator model so that a time point falls just after
* each rising edge.
.model crystal osc osc_cold_0=1e-16 osc_room_0=1e-16 osc_hot_0=1e-16 vdd={vdd} sharpness=100 lead=2p
+ steps=1
ncrystal refsrc crystal_f crystal_ctl temp 0 0 0 0 0 crystal
vcrystal crystal_ctl 0 0.9
rref refsrc ref 200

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
