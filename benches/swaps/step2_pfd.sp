* PLL loop on behavioural oscillator, divider and pump, with the transistor phase detector and kit loop filter
.include header.spice
.include cells.spice

.param kvco=150e6
.param fcentre=2.4e9
.param vcentre=0.97
.param icp=400u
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

* SUPPLY
vdd vdd 0 {vdd}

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
* The behavioural pump draws no gate current, so each output also carries about 40 fF
* for the gate of its steering switch (w=24 l=0.15).
cg_up up 0 40f
cg_upb upb 0 40f
cg_dn dn 0 40f
cg_dnb dnb 0 40f

* PUMP
* The pump's vctrl switches are gated by upb (PMOS) and dn (NMOS), while up and dnb steer the
* idle current into the replica, so the source and sink follow upb and dn.
bpump 0 vctrl i={icp*(vdd - v(upb) - v(dn))/vdd}

.ic v(vctrl)={vstart} v(xlpf.mid)={vstart} v(phase)=0

.control
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
set tstop_v = "$&tstop_cs"
save ref fb up upb dn dnb vctrl xlpf.mid vdd#branch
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
