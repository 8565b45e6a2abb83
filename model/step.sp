* Behavioural loop from a fixed code and icp, vctrl and C1 preset, reference 0.5 ns behind the feedback clock
.include model_run.spice
.include loop_model.sp
.param ref_level=0.5
.csparam tstep_cs={tstep}
.csparam tmax_cs={tmax}
.csparam tstop_cs={tstop}
.csparam tref_cs={tref}
.option method=trap

* CODES AND CONTROLS
vtemp temp 0 {temp_c}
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
* The pump is released 1 ns after the first reference edge of the step.
ven pump_en 0 pulse(0 1 {tref > 0 ? tref + 1n : 1} 10p 10p 1 2)
aen [pump_en] [pump_en_d] enable_bridge
.model enable_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* REFERENCE
* A 100 MHz crystal with 50 ps edges, built of the oscillator model so that a time point falls just after
* each rising edge, and read at its midpoint. Its phase at time zero puts a rising edge at tref. The cold
* start and the ramp use an ideal clock in the event domain, but this run keeps the crystal. Its settling
* time and static offset follow the time points next to the pump's 10 ps edges, which the crystal's own
* time points refine, and they move by several percent without them.
.model crystal osc osc_cold_0=1e-16 osc_room_0=1e-16 osc_hot_0=1e-16 vdd={vdd} sharpness=100 lead=2p
+ steps=1
ncrystal refsrc crystal_f crystal_ctl temp 0 0 0 0 0 crystal phase0={ceil(tref*1e8) - tref*1e8}
vcrystal crystal_ctl 0 0.9
rref refsrc ref 200
aref [ref] [ref_d] ref_bridge
.model ref_bridge adc_bridge(in_low={ref_level*vdd} in_high={ref_level*vdd} rise_delay=1p fall_delay=1p)

.ic v(vctrl)={vctrl_start} v(mid)={c1_start}

.control
* The models are built into the run folder and loaded before the netlist is read.
pre_osdi osc.osdi
pre_osdi lpf.osdi
set num_threads=1
set tstep_v = "$&tstep_cs"
set tmax_v = "$&tmax_cs"
set tstop_v = "$&tstop_cs"
set tref_v = "$&tref_cs"

* FIRST FEEDBACK EDGE
* With tref at zero the run covers only the free-running feedback edges, from which tref is set.
if $tref_v = 0
  save vctrl
  tran $tstep_v 45n 0 $tmax_v
  eprvcd -t 1e-15 fb_d > step_first.vcd
  quit 0
end

save vctrl
tran $tstep_v $tstop_v 0 $tmax_v
eprvcd -t 1e-15 ref_d fb_d > step.vcd
* The loop bench's ten-cycle check reads vctrl at its own times.
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(vctrl)

* VCTRL
* Averaged over each reference cycle from the first reference edge of the step.
let count = floor(($tstop_v - $tref_v) / 10e-9) - 1
echo "" > vctrl.txt
let k = 0
while k < count
  let vctrl_v = -1
  let from = $tref_v + k * 10e-9
  let to = from + 10e-9
  meas tran vctrl_v avg v(vctrl) from=$&from to=$&to
  print vctrl_v >> vctrl.txt
  let k = k + 1
end
rusage all
.endc
.end
