* PLL settling run: PFD, pump, filter, bias and comparators on transistors, fitted oscillator and divider
.include header.spice
.include cells.spice
.include loop_start.spice
.include settle_model.spice

.param tstep=50p
.param phase_error=0.5n
.csparam vdd_cs={vdd}
.csparam tstep_cs={tstep}
.csparam tmax_cs={tmax}
.csparam tstop_cs={tstop}
.csparam phase_cs={phase_error}
.option method=trap

* SUPPLY AND CONTROL LEVELS
vdd vdd 0 {vdd}
vpd pd 0 0
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}
vi5 icp5 0 {i5*vdd}
vi4 icp4 0 {i4*vdd}
vi3 icp3 0 {i3*vdd}
vi2 icp2 0 {i2*vdd}
vi1 icp1 0 {i1*vdd}
vi0 icp0 0 {i0*vdd}
* The pump is released 1 ns after the first reference edge, which clears the state that the
* phase detector latched from feedback edges before the reference started.
ven pump_en 0 pulse(0 {vdd} 1 50p 50p 1 2)
vpre preset 0 0
vs1 preset_sel1 0 0
vs0 preset_sel0 0 0

* REFERENCE
vrefsrc refsrc 0 pulse(0 {vdd} 1 50p 50p 4.95n 10n)
rref refsrc ref 200

* BIAS
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
* The core's and the buffer's mirror inputs stand in for the behavioural oscillator's bias loads.
xload_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE DETECTOR, PUMP, FILTER, COMPARATORS
xpfd vdd 0 ref fb up upb dn dnb pfd
xpump vdd 0 up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset preset_sel1
+ preset_sel0 pump
xlpf vctrl 0 lpf
xcmp vdd 0 vctrl i_cmp lo hi wincmp

* ESTIMATED WIRE LOADS
cw_vctrl vctrl 0 50f
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* OSCILLATOR
* Fitted at the corner and the temperature of settle_model.spice. The model also puts the tank's
* capacitance on vctrl.
vtemp temp 0 {model_temp}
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
+ vdd={vdd} fscale=1 steps={steps} lead={lead}
noscillator carrier fout vctrl temp bank4 bank3 bank2 bank1 bank0 oscillator prescale={prescale}

* DIVIDER
* The fitted delay runs from the carrier's rising crossing to the feedback edge at vdd/2. The input
* bridge sees the crossing one lead late and adds 1 ps, and the output ramp reaches vdd/2 half an
* edge late, so the divider takes the rest.
acarrier [carrier] [carrier_d] carrier_bridge
.model carrier_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivider carrier_d fb_d divider
.model divider d_fdiv(div_factor={24/prescale} high_cycles={max(floor(12/prescale), 1)} i_count=0
+ rise_delay={max(div_delay - lead - 26p, 1p)} fall_delay={max(div_delay - lead - 26p, 1p)})
afb [fb_d] [fb] fb_dac
.model fb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* START
.ic v(vctrl)={vctrl0} v(xlpf.mid)={vctrl0}

.control
pre_osdi osc.osdi
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
set tmax_v = "$&tmax_cs"
set tstop_v = "$&tstop_cs"
set phase_v = "$&phase_cs"
save ref fb vctrl fout vdd#branch
tran $tstep_v 45n 0 $tmax_v
let first = 0
meas tran first when v(fb)=$vdd_v/2 rise=1 td=20n
if first <= 0
  echo "loop_settle: no feedback edge from 20 to 45 ns"
  quit 1
end
let tref = first + $phase_v
let tpump = tref + 1e-9
set tref_v = "$&tref"
set tpump_v = "$&tpump"
echo "feedback edge $&first s, first reference edge $tref_v s, pump on at $tpump_v s"
* The divider keeps its count from one tran to the next, so the circuit is reset before the
* sources are moved. Without it no feedback edge reaches the phase detector in the second run.
destroy all
reset
alter @vrefsrc[pulse] = [ 0 $vdd_v $tref_v 50p 50p 4.95n 10n ]
alter @ven[pulse] = [ 0 $vdd_v $tpump_v 50p 50p 1 2 ]

* WHOLE RUN
* The run pauses every 200 ns of simulated time to note its progress in settle_progress.txt and resumes
* the same analysis. delete all also clears the save list, which this last run no longer needs.
let mark = 200e-9
echo "" > settle_progress.txt
stop when time > $&mark
tran $tstep_v $tstop_v 0 $tmax_v
while mark < $tstop_v
  echo "$&mark $tstop_v" >> settle_progress.txt
  let mark = mark + 200e-9
  delete all
  if mark < $tstop_v
    stop when time > $&mark
  end
  resume
end

* EDGES
* The same records as the transistor loop's, so that one measurement reads both, with the feedback
* edges also counted from half a period ahead of the first reference edge.
let count = floor(($tstop_v - $tref_v) / 10e-9)
let fb_from = $tref_v - 5e-9
echo "" > edges.txt
let k = 1
while k <= count + 3
  let ref_edge = 0
  let fb_offset = 1
  let fb_edge = 0
  if k <= count
    meas tran ref_edge when v(ref)=$vdd_v/2 rise=$&k
    let from = ref_edge - 5e-9
    meas tran fb_offset trig v(ref) val=$vdd_v/2 rise=$&k targ v(fb) val=$vdd_v/2 rise=1 td=$&from
    print ref_edge >> edges.txt
    print fb_offset >> edges.txt
  end
  meas tran fb_edge when v(fb)=$vdd_v/2 rise=$&k td=$&fb_from
  print fb_edge >> edges.txt
  let k = k + 1
end

* VCTRL
* Averaged over each reference cycle from the first reference edge, as the model's step run writes it.
echo "" > vctrl.txt
let k = 0
while k < count - 1
  let vctrl_v = -1
  let from = $tref_v + k * 10e-9
  let to = from + 10e-9
  meas tran vctrl_v avg v(vctrl) from=$&from to=$&to
  print vctrl_v >> vctrl.txt
  let k = k + 1
end

* LEVELS
* The supply current is that of the transistor blocks alone.
let from = $tstop_v - 200e-9
let vctrl_v = 0
let iavg = 0
let f_hz = 0
meas tran vctrl_v avg v(vctrl) from=$&from to=$tstop_v
meas tran iavg avg i(vdd) from=$&from to=$tstop_v
meas tran f_hz avg v(fout) from=$&from to=$tstop_v
let power_w = -iavg * $vdd_v
let f_hz = f_hz * 1e9
print vctrl_v > levels.txt
print power_w >> levels.txt
print f_hz > settle_frequency.txt
rusage all
.endc
.end
