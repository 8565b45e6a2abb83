* noise_isf: impulse sensitivity of the oscillator at the locked point
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include lock.spice
.include kicks.spice

.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOCKED CODE AND VCTRL
vb4 bank4 0 {bit4*vdd}
vb3 bank3 0 {bit3*vdd}
vb2 bank2 0 {bit2*vdd}
vb1 bank1 0 {bit1*vdd}
vb0 bank0 0 {bit0*vdd}
vctrl vctrl 0 {vlock}

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
* The divider stands as its clock input, as in the tuning bench.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn clk_adc @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xvco.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvco.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xvco.xcore.xmp_in.msky130_fd_pr__pfet_01v8[id] @m.xvco.xcore.xmp_mir.msky130_fd_pr__pfet_01v8[id]
tran $&tstep $&tstop 0 $&tstep

* CORE CURRENT
* The core's supply current for the figure of merit, as the tail and the mirror's two legs. The PMOS
* pair's current is kept beside it as a check on the tail.
let i_tail = @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
let i_pair = @m.xvco.xcore.xmp_p.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xvco.xcore.xmp_n.msky130_fd_pr__pfet_01v8_lvt[id]
let i_mirror = @m.xvco.xcore.xmp_in.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xcore.xmp_mir.msky130_fd_pr__pfet_01v8[id]
wrdata isf_wave.txt v(outp) v(outn) v(clk_adc) i_tail i_pair i_mirror
.endc
.end
