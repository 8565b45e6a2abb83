* model_pump_charge: charge on vctrl at zero phase error and the reset overlap, at three temperatures or the corner's own
.include header.spice
.include cells.spice
* blocks_temps.spice gives either all three temperatures or the corner's own alone.
.include blocks_temps.spice
.csparam temps_all_cs={temps_all}
.csparam temp_own_cs={temp_own}

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ALIGNED CLOCKS
* Reference and feedback rise together with 50 ps edges through 200 ohm.
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p {5n-50p} 10n)
vfb fb_s 0 pulse(0 {vdd} 2n 50p 50p {5n-50p} 10n)
rref ref_s ref 200
rfb fb_s fb 200
cw_ref ref 0 10f
cw_fb fb 0 10f

* PHASE DETECTOR AND PUMP AT CODE 40 INTO A HELD VCTRL
xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
vhigh high 0 {vdd}
vlow low 0 0
vq vctrl 0 0.9
xpump vdd 0 up upb dn dnb vctrl i_cp i_amp high low high low low low high low low low pump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save vq#branch ref up dn

* FOUR REFERENCE CYCLES AT EACH TEMPERATURE
* The phase detector's state at the start is whatever its operating point gives, so the charge is
* read on the last cycle and compared with the one before.
foreach celsius -40 27 125
  if temps_all_cs > 0 or temp_own_cs = $celsius
    option temp=$celsius
    tran 10p 32n 0 10p
    let iq = i(vq)
    let ref_v = v(ref)
    let up_v = v(up)
    let dn_v = v(dn)
    let temp_c = iq*0 + $celsius
    let supply_v = iq*0 + vdd_level
    wrdata pump_charge.txt iq ref_v up_v dn_v temp_c supply_v
    destroy all
  end
end
rusage totcputime
.endc
.end
