* PLL on transistors started in lock, ten reference cycles with the reference late, then early
.include header.spice
.include cells.spice
.include check_start.spice
.include circuits/vco.spice
.include circuits/divider.spice
.include circuits/pll.spice

* The loop's step, as in the fit's oscillator decks.
.param tstep=10p
.csparam vdd_cs={vdd}
.csparam tstep_cs={tstep}
.csparam lock_cs={lock_offset}
.csparam error_cs={phase_error}
.csparam cycles_cs={cycles}
.option method=trap
* The dynamic nodes of the TSPC dividers float at DC, so the operating point fails and the start
* levels of vctrl and C1 are lost. A shunt from every node to ground lets it converge, but erratically in
* its value. At ff and -40 C, 10 GOhm failed at one locked vctrl and fell through to a transient operating
* point that ran for over 20 CPU minutes, or to a wrong state once that fallback was cut short, where
* 100 MOhm converged by source stepping. 100 MOhm also moves the bias block's currents by about 1 %, so
* the bench tries the higher shunts first and this deck quits with code 3 on a wrong start.
.include check_shunt.spice
.csparam vlock_cs={vlock}

* SUPPLY AND CONTROL LEVELS
vdd vdd 0 {vdd}
vpd pd 0 0
* The shunt on the taps' filter node pulls the taps' reference low against the filter's megohms (2 % at
* ss with 100 MOhm, where the oscillator then ran 15 MHz fast). The precharge switch holds the filter at
* the reference through the operating point and opens at 1 ns, and the filter holds its level over the run.
vtap_pre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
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

xpll vdd 0 ref pd tap_pre bank4 bank3 bank2 bank1 bank0 icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset
+ preset_sel1 preset_sel0 clk_adc fb vctrl lo hi pll

* ADC CLOCK INPUT
cadc clk_adc 0 150f

* START
* vctrl and C1 at the locked vctrl of the settling run. A balanced tank never leaves its operating
* point, so a 200 ps current pulse into one side starts the oscillator.
.ic v(vctrl)={vlock} v(xpll.xlpf.mid)={vlock}
ikick 0 xpll.outp pulse(0 200u 0 10p 10p 200p)

.control
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
set lock_v = "$&lock_cs"
set error_v = "$&error_cs"
set cycles_v = "$&cycles_cs"
set wr_singlescale
set wr_vecnames
let half = vdd_cs/2
set half_v = "$&half"

* FIRST FEEDBACK EDGE
* The run pauses just past the first feedback edge from 20 ns on. The transient fallback of the operating
* point is held to 20 ps, so that a failed one ends here at once.
optran 1 1 1 10p 20p 0
save fb vctrl xpll.outp xpll.outn
stop when time > 20n when v(fb) < $half_v
tran $tstep_v 45n 0 $tstep_v

* START CHECK
let start_error = abs(v(vctrl)[0] - vlock_cs)
let start_split = abs(v(xpll.outp)[0] - v(xpll.outn)[0])
if start_error > 2e-3
  echo "loop_check: no operating point at the locked vctrl with this shunt"
  quit 3
end
if start_split > 5e-3
  echo "loop_check: the tank's operating point is not balanced with this shunt"
  quit 3
end
delete all
save fb
stop when v(fb) > $half_v
resume
let first = 0
meas tran first when v(fb)=$vdd_v/2 rise=1 td=20n
if first <= 0
  echo "loop_check: no feedback edge from 20 to 45 ns"
  quit 1
end

* REFERENCE ON THE FEEDBACK EDGE
* The reference crosses vdd/2 half an edge after its pulse starts. It is placed where the locked
* offset puts it, moved by the phase error one way and then the other. A single run's vctrl also
* moves with the oscillator's own frequency error at vlock and with the pump's transients, which
* the two runs share, so the correction's sign is read from their difference.
let tlate = first - ($lock_v) + ($error_v) - 25e-12
let tearly = first - ($lock_v) - ($error_v) - 25e-12
let tstop = tlate + $cycles_v * 10e-9 + 4e-9
let pump_late = tlate + 1e-9
let pump_early = tearly + 1e-9
set tlate_v = "$&tlate"
set tearly_v = "$&tearly"
set tstop_v = "$&tstop"
set pump_late_v = "$&pump_late"
set pump_early_v = "$&pump_early"
let late_end = tlate + $cycles_v * 10e-9
let early_end = tearly + $cycles_v * 10e-9
set late_end_v = "$&late_end"
set early_end_v = "$&early_end"
echo "feedback edge $&first s, reference edges from $tlate_v s (late) and $tearly_v s (early)"

* REFERENCE LATE
destroy all
delete all
save ref fb vctrl xpll.clk_div vdd#branch
save v.xpll.vfeed_bias#branch v.xpll.vfeed_core#branch v.xpll.vfeed_buffer#branch v.xpll.vfeed_divider#branch
save v.xpll.vfeed_pfd#branch v.xpll.vfeed_pump#branch v.xpll.vfeed_comparator#branch
alter @vrefsrc[pulse] = [ 0 $vdd_v $tlate_v 50p 50p 4.95n 10n ]
alter @ven[pulse] = [ 0 $vdd_v $pump_late_v 50p 50p 1 2 ]
tran $tstep_v $tstop_v 0 $tstep_v
wrdata check_late.txt v(ref) v(fb) v(xpll.clk_div) v(vctrl)

* SUPPLY BY BLOCK
* Over the ten cycles from the first reference edge, in each run.
echo "" > check_supply.txt
foreach block bias core buffer divider pfd pump comparator
  let i_$block = 0
  meas tran i_$block avg i(v.xpll.vfeed_$block) from=$tlate_v to=$late_end_v
  print i_$block >> check_supply.txt
end
let i_total = 0
meas tran i_total avg i(vdd) from=$tlate_v to=$late_end_v
let i_total = -i_total
print i_total >> check_supply.txt

* REFERENCE EARLY
destroy all
alter @vrefsrc[pulse] = [ 0 $vdd_v $tearly_v 50p 50p 4.95n 10n ]
alter @ven[pulse] = [ 0 $vdd_v $pump_early_v 50p 50p 1 2 ]
tran $tstep_v $tstop_v 0 $tstep_v
wrdata check_early.txt v(ref) v(fb) v(xpll.clk_div) v(vctrl)
foreach block bias core buffer divider pfd pump comparator
  let i_$block = 0
  meas tran i_$block avg i(v.xpll.vfeed_$block) from=$tearly_v to=$early_end_v
  print i_$block >> check_supply.txt
end
let i_total = 0
meas tran i_total avg i(vdd) from=$tearly_v to=$early_end_v
let i_total = -i_total
print i_total >> check_supply.txt
rusage all
.endc
.end
