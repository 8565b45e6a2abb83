* noise_curve: tuning curve of the searched code at the corner's temperature
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/divider.spice
.include noise_code.spice

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SEARCHED CODE
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}

* VCTRL STAIRCASE
* 16 ns of start-up at 0.3 V, then 0.4 to 1.4 V in 0.1 V steps of 20 ns with 0.2 ns edges, the
* model bench's staircase over the locked window alone.
vctrl vctrl 0 pwl(0 0.3 16n 0.3 16.2n 0.4 36n 0.4 36.2n 0.5 56n 0.5 56.2n 0.6 76n 0.6 76.2n 0.7 96n
+ 0.7 96.2n 0.8 116n 0.8 116.2n 0.9 136n 0.9 136.2n 1.0 156n 1.0 156.2n 1.1 176n 1.1 176.2n 1.2 196n
+ 1.2 196.2n 1.3 216n 1.3 216.2n 1.4 236n 1.4)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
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
save outp outn vctrl vctrl#branch
tran 8.333p 236n 12n 8.333p
let vd = v(outp) - v(outn)
let vctrl_v = v(vctrl)
let ivctrl = i(vctrl)
let supply_v = vd*0 + vdd_level
wrdata noise_curve.txt vd vctrl_v ivctrl supply_v
.endc
.end
