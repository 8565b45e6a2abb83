* noise_code: one bank code at vdd/2, for the band search
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/divider.spice
.include noise_code.spice

.option method=trap
.csparam code_ref={code}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TRIAL CODE AT VDD/2
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}
vctrl vctrl 0 {vdd/2}

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER, DIVIDER AND ADC INPUT
* The divider loads the buffer as in the loop, so that the search and the locked point are the loop's.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
xdiv vdd 0 clk_div fb divider
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save outp outn vctrl

* SETTLED FREQUENCY
* The frequency still rises for about 60 ns after start-up (11 MHz from 4 to 80 ns at code 11, tt), so
* it is read from 30 to 40 ns, where it is within about 1 MHz of its end, under one count of the search.
tran 8.333p 40n 30n 8.333p
let vd = v(outp) - v(outn)
let vctrl_v = v(vctrl)
let code_n = vd*0 + code_ref
wrdata noise_codes.txt vd vctrl_v code_n
.endc
.end
