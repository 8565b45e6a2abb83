* Fitted oscillator driven with the vctrl steps of the transistor run in motion, then held
.include model_run.spice
.include motion_vctrl.spice
.csparam tstep_cs={tstep}
.csparam tmax_cs={tmax}
.csparam tstop_cs={tstop}
.csparam vlock_cs={vlock}
.option method=trap

* CODE AND TEMPERATURE
vtemp temp 0 {temp_c}
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}

* OSCILLATOR
* Alone on vctrl, so that the source's current is the model's own capacitance on vctrl.
.model oscillator osc
+ osc_cold_0={osc_cold_0} osc_cold_1={osc_cold_1} osc_cold_2={osc_cold_2} osc_cold_3={osc_cold_3}
+ osc_cold_4={osc_cold_4} osc_cold_5={osc_cold_5} osc_cold_6={osc_cold_6}
+ osc_room_0={osc_room_0} osc_room_1={osc_room_1} osc_room_2={osc_room_2} osc_room_3={osc_room_3}
+ osc_room_4={osc_room_4} osc_room_5={osc_room_5} osc_room_6={osc_room_6}
+ osc_hot_0={osc_hot_0} osc_hot_1={osc_hot_1} osc_hot_2={osc_hot_2} osc_hot_3={osc_hot_3}
+ osc_hot_4={osc_hot_4} osc_hot_5={osc_hot_5} osc_hot_6={osc_hot_6}
+ osc_kb0={osc_kb0} osc_kb1={osc_kb1} osc_kb2={osc_kb2} osc_kb3={osc_kb3} osc_kb4={osc_kb4}
+ osc_code_ref={osc_code_ref} osc_tau_pole={osc_tau_pole} osc_tau_zero={osc_tau_zero}
+ osc_cv0={osc_cv0} osc_cv1={osc_cv1} osc_cv2={osc_cv2} osc_cv3={osc_cv3} osc_cv4={osc_cv4}
+ vdd={vdd} fscale={fscale} steps={steps} lead={lead}
noscillator carrier fout vctrl temp bank4 bank3 bank2 bank1 bank0 oscillator prescale={prescale}

.control
pre_osdi osc.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set tstep_v = "$&tstep_cs"
set tmax_v = "$&tmax_cs"
set tstop_v = "$&tstop_cs"
set vlock_v = "$&vlock_cs"
save fout vctrl vmotion#branch

* STEPPED
tran $tstep_v $tstop_v 0 $tmax_v
let f_hz = v(fout) * 1e9
let vctrl_v = v(vctrl)
let ivctrl = i(vmotion)
wrdata motion_model_steps.txt f_hz vctrl_v ivctrl

* HELD
destroy all
reset
alter @vmotion[pwl] = [ 0 $vlock_v 1 $vlock_v ]
tran $tstep_v $tstop_v 0 $tmax_v
let f_hz = v(fout) * 1e9
let vctrl_v = v(vctrl)
let ivctrl = i(vmotion)
wrdata motion_model_held.txt f_hz vctrl_v ivctrl
rusage all
.endc
.end
