Oscillator, taps and buffer at the locked code with reference-rate ripple on vdd
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include operating.spice
.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd} sin({vdd} 0 100meg 0 0 0)
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE
* The bank bits follow the rippled supply, as the controller's outputs do.
bbank4 bank4 0 v={b4}*v(vdd)
bbank3 bank3 0 v={b3}*v(vdd)
bbank2 bank2 0 v={b2}*v(vdd)
bbank1 bank1 0 v={b1}*v(vdd)
bbank0 bank0 0 v={b0}*v(vdd)

* VCTRL
* The filter is placed on vctrl, so that what the oscillator couples onto vctrl from the supply
* stays in this run. The pump's share comes from the locked pump run. The hold is 1 MOhm, because
* the varactor wells' leakage took vctrl 0.24 V below the locked point through 1 GOhm.
xlpf vctrl 0 lpf
vhold held 0 {v_lock}
rhold held vctrl 1e6
cw_vctrl vctrl 0 50f

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save outp outn clk_adc vctrl vdd

* QUIET AND RIPPLED RUNS
* The same start-up twice, without and with 10 mV at 100 MHz on vdd, so that the carrier's drift
* after the kick cancels between them. 50 steps a carrier cycle, as for every frequency reading.
tran 8p 61n 0 8p
let vd = v(outp) - v(outn)
wrdata supply_quiet.txt vd v(clk_adc) v(vctrl) v(vdd)
destroy all
alter @vdd[sin] = [ $&vdd_level 10m 100meg 0 0 0 ]
tran 8p 61n 0 8p
let vd = v(outp) - v(outn)
wrdata supply_ripple.txt vd v(clk_adc) v(vctrl) v(vdd)
quit 0
.endc
.end
