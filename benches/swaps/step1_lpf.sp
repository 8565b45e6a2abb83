* PLL loop on behavioural oscillator, divider, phase detector and pump, with the kit loop filter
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
bfb fb 0 v={vdd/2*(1 + tanh(20*sin(2*pi*(v(phase) - 0.1))))}

* REFERENCE
vref ref 0 pulse(0 {vdd} {1n+phase_error} 50p 50p 4.95n 10n)

* PHASE DETECTOR
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup one dref lowbit rst dup dupb dff
adn one dfb lowbit rst ddn ddnb dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
aand [dup ddn] rst andgate
.model andgate d_and(rise_delay=200p fall_delay=20p)
aone one high
.model high d_pullup(load=0)
alow lowbit low
.model low d_pulldown(load=0)
ab [dup ddn] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* PUMP
bpump 0 vctrl i={icp*(v(up) - v(dn))/vdd}

.ic v(vctrl)={vstart} v(xlpf.mid)={vstart} v(phase)=0

.control
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
set tstop_v = "$&tstop_cs"
save ref fb vctrl xlpf.mid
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
let power_w = 0
print vctrl_v > levels.txt
print power_w >> levels.txt
rusage all
.endc
.end
