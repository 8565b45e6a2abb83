* Oscillator in motion on transistors: vctrl stepped around the locked point, then held, at the locked code
.include header.spice
.include cells.spice
.include motion_start.spice
.include circuits/vco.spice
.include circuits/divider.spice

* The loop's step, as in the fit's oscillator decks.
.param tstep=10p
.csparam tstep_cs={tstep}
.csparam tstop_cs={tstop}
.csparam vlock_cs={vlock}
.option method=trap
* The dynamic nodes of the TSPC dividers float at DC, and the operating point fails at ff without a shunt
* from every node to ground. The precharge switch holds the taps' filter at the reference against it, as
* in the ten-cycle check, and the bench tries the shunts as it does there.
.include check_shunt.spice

* SUPPLY AND BIAS
* The pump's and comparators' mirror inputs stand in for those blocks' bias loads.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOCKED CODE
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}

* VCTRL
* motion_vctrl.spice holds the steps that the model's run takes as well.
.include motion_vctrl.spice

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER, DIVIDER AND ADC INPUT
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
xdiv vdd 0 clk_div fb divider
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tstep_v = "$&tstep_cs"
set tstop_v = "$&tstop_cs"
set vlock_v = "$&vlock_cs"
save outp outn vctrl vmotion#branch fb

* STEPPED
* The transient fallback of the operating point is held to 20 ps, so that a failed one ends at once.
optran 1 1 1 10p 20p 0
tran $tstep_v $tstop_v 0 $tstep_v
let start_split = abs(v(outp)[0] - v(outn)[0])
if start_split > 5e-3
  echo "loop_motion: the tank's operating point is not balanced with this shunt"
  quit 3
end
let vd = v(outp) - v(outn)
let vctrl_v = v(vctrl)
let ivctrl = i(vmotion)
let fb_v = v(fb)
wrdata motion_steps.txt vd vctrl_v ivctrl fb_v

* HELD
* The oscillator's start kicks its tail gate once the precharge has opened, and the gate relaxes over
* 14 us. The same start with vctrl held gives that drift alone, which is taken off the stepped run.
destroy all
reset
alter @vmotion[pwl] = [ 0 $vlock_v 1 $vlock_v ]
tran $tstep_v $tstop_v 0 $tstep_v
let vd = v(outp) - v(outn)
let vctrl_v = v(vctrl)
let ivctrl = i(vmotion)
let fb_v = v(fb)
wrdata motion_held.txt vd vctrl_v ivctrl fb_v
rusage all
.endc
.end
