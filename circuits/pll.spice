.subckt pll vdd vss ref pd tap_pre bank4 bank3 bank2 bank1 bank0 icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset
+ preset_sel1 preset_sel0 clk_adc fb vctrl lo hi

* SUPPLY FEEDS
* A 0 V source in each block's feed, so that the benches can read its supply current.
vfeed_bias vdd vdd_bias 0
vfeed_core vdd vdd_core 0
vfeed_buffer vdd vdd_buffer 0
vfeed_divider vdd vdd_divider 0
vfeed_pfd vdd vdd_pfd 0
vfeed_pump vdd vdd_pump 0
vfeed_comparator vdd vdd_comparator 0

* BIAS
xbias vdd_bias vss pd i_vco i_cp i_amp i_buf i_cmp i_tap bias

* OSCILLATOR AND BUFFER
xvco vdd_core vss vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
xbuf vdd_buffer vss outp outn i_buf clk_adc clk_div cml2cmos
xdiv vdd_divider vss clk_div fb divider

* PHASE DETECTOR, PUMP, FILTER
xpfd vdd_pfd vss ref fb up upb dn dnb pfd
xpump vdd_pump vss up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset preset_sel1
+ preset_sel0 pump
xlpf vctrl vss lpf
xcmp vdd_comparator vss vctrl i_cmp lo hi wincmp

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
