* PLL loop on behavioural oscillator and divider, with the transistor phase detector, pump, bias and loop filter
.include header.spice
.include cells.spice

.param kvco=150e6
.param fcentre=2.4e9
.param vcentre=0.97
.param ndiv=24
.param vstart=0.97
.param phase_error=0.5n
.param tstop=1.5u
.param tstep=8.333p
.csparam vdd_cs={vdd}
.csparam tstep_cs={tstep}
.csparam tstop_cs={tstop}
.option method=trap

* FILTER
xlpf vctrl 0 lpf
cw_vctrl vctrl 0 50f
* The behavioural oscillator has no varactor, so its 2.5 pF on vctrl (measured at 1 V) is placed here.
cvaractor vctrl 0 2.5p

* OSCILLATOR AND DIVIDER
* Phase in feedback cycles integrates f(vctrl)/N; fb is the sign of its sine and first rises at 1 ns.
bphase 0 phase i={(fcentre + kvco*(v(vctrl) - vcentre))/ndiv}
cphase phase 0 1
rphase phase 0 1e12
* The square has 50 ps edges and the same 200 ohm as the reference, so the phase detector sees
* matched inputs.
bfb fbsrc 0 v={vdd/2*(1 + tanh(70*sin(2*pi*(v(phase) - 0.1))))}
rfb fbsrc fb 200

* SUPPLY AND CONTROL LEVELS
vdd vdd 0 {vdd}
vpd pd 0 0
vi5 icp5 0 {vdd}
vi4 icp4 0 0
vi3 icp3 0 {vdd}
vi2 icp2 0 0
vi1 icp1 0 0
vi0 icp0 0 0
ven pump_en 0 {vdd}
vpre preset 0 0
vs1 preset_sel1 0 0
vs0 preset_sel0 0 0

* REFERENCE
* 50 ps edges through 200 ohm
vrefsrc refsrc 0 pulse(0 {vdd} {1n+phase_error} 50p 50p 4.95n 10n)
rref refsrc ref 200

* PHASE DETECTOR
xpfd vdd 0 ref fb up upb dn dnb pfd
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* BIAS
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
* Outputs of the blocks that are not in this loop, each held by a diode-connected PMOS as its consumer holds it
xload_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PUMP AT CODE 40
xpump vdd 0 up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset preset_sel1
+ preset_sel0 pump

.ic v(vctrl)={vstart} v(xlpf.mid)={vstart} v(phase)=0

.control
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
set tstop_v = "$&tstop_cs"
save ref fb up dn vctrl xlpf.mid xpump.rep i_cp vdd#branch
tran $tstep_v $tstop_v 0 $tstep_v

* EDGES
* print keeps ten digits where echo keeps six, which would round edges to 10 ps.
let count = floor(($tstop_v - 1.5e-9) / 10e-9)
echo "" > edges.txt
let k = 1
while k <= count + 3
  let ref_edge = 0
  let fb_edge = 0
  if k <= count
    meas tran ref_edge when v(ref)=$vdd_v/2 rise=$&k
    print ref_edge >> edges.txt
  end
  meas tran fb_edge when v(fb)=$vdd_v/2 rise=$&k
  print fb_edge >> edges.txt
  let k = k + 1
end

* LEVELS
let from = $tstop_v - 200e-9
let vctrl_v = 0
meas tran vctrl_v avg v(vctrl) from=$&from to=$tstop_v
let iavg = 0
meas tran iavg avg i(vdd) from=$&from to=$tstop_v
let power_w = -iavg * $vdd_v
print vctrl_v > levels.txt
print power_w >> levels.txt
rusage all
.endc
.end
