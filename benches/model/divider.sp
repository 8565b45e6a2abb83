* model_divider: divider delay of the chosen code at vctrl 0.9 V, at three temperatures or the corner's own
.include header.spice
.include cells.spice
.include osc_code.spice
.include circuits/vco.spice
.include circuits/divider.spice
* blocks_temps.spice gives either all three temperatures or the corner's own alone.
.include blocks_temps.spice
.csparam temps_all_cs={temps_all}
.csparam temp_own_cs={temp_own}

.option method=trap
.csparam code_ref={code}
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CHOSEN CODE
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}

* VCTRL AT THE MIDDLE OF THE LOCKED WINDOW
* The delay rises by 1 to 3.5 % from 0.4 to 1.4 V, and its value at 0.9 V lies within 0.3 % of the
* window's mean.
vctrl vctrl 0 0.9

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
set appendwrite
save outp outn clk_div xdiv.ck2 xdiv.ck4 xdiv.ck8 fb

* 32 NS AT EACH TEMPERATURE
* The feedback edges are read from 10 ns, after which the delay is within 0.2 % of its settled value.
foreach celsius -40 27 125
  if temps_all_cs > 0 or temp_own_cs = $celsius
    option temp=$celsius
    tran 10p 32n 4n 10p
    let vd = v(outp) - v(outn)
    let ck1 = v(clk_div)
    let ck2 = v(xdiv.ck2)
    let ck4 = v(xdiv.ck4)
    let ck8 = v(xdiv.ck8)
    let ck24 = v(fb)
    let temp_c = vd*0 + $celsius
    let code_n = vd*0 + code_ref
    let supply_v = vd*0 + vdd_level
    wrdata divider_edges.txt vd ck1 ck2 ck4 ck8 ck24 temp_c code_n supply_v
    destroy all
  end
end
rusage totcputime
.endc
.end
