.subckt pll vdd vss ref pd bank4 bank3 bank2 bank1 bank0 icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset
+ preset_sel1 preset_sel0 clk_adc fb vctrl lo hi

* BIAS
xbias vdd vss pd i_vco i_cp i_amp i_buf i_cmp bias

* OSCILLATOR AND BUFFER
xvco vdd vss vctrl bank4 bank3 bank2 bank1 bank0 i_vco outp outn vco
xbuf vdd vss outp outn i_buf clk_adc clk_div cml2cmos
xdiv vdd vss clk_div fb divider

* PHASE DETECTOR, PUMP, FILTER
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset preset_sel1
+ preset_sel0 pump
xlpf vctrl vss lpf
xcmp vdd vss vctrl i_cmp lo hi wincmp

* ESTIMATED WIRE LOADS
cw_vctrl vctrl vss 50f
cw_clkdiv clk_div vss 10f
cw_ref ref vss 10f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_adc clk_adc vss 20f
.ends pll
