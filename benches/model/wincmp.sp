* model_wincmp: comparator trip points and hysteresis at three temperatures or the corner's own
.include header.spice
.include cells.spice
* blocks_temps.spice gives either all three temperatures or the corner's own alone.
.include blocks_temps.spice
.csparam temps_all_cs={temps_all}
.csparam temp_own_cs={temp_own}

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
* Each comparator gets its own bias block and its own ramp.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias_lo vdd 0 pd i_vco_lo i_cp_lo i_amp_lo i_buf_lo i_cmp_lo i_tap_lo bias
xl_vco_lo i_vco_lo i_vco_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cp_lo i_cp_lo i_cp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp_lo i_amp_lo i_amp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf_lo i_buf_lo i_buf_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_hi vdd 0 pd i_vco_hi i_cp_hi i_amp_hi i_buf_hi i_cmp_hi i_tap_hi bias
xl_vco_hi i_vco_hi i_vco_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cp_hi i_cp_hi i_cp_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp_hi i_amp_hi i_amp_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf_hi i_buf_hi i_buf_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SLOW RAMPS
* Each comparator is ramped up and back down over its own fifth of the supply at 2 mV/us, so its
* delay moves a trip by well under a millivolt. A DC sweep does not serve here, because its solver
* lands on either branch inside the hysteresis.
vramp_lo vctrl_lo 0 pwl(0 {0.1*vdd} 5u {0.1*vdd} 185u {0.3*vdd} 190u {0.3*vdd} 370u {0.1*vdd})
vramp_hi vctrl_hi 0 pwl(0 {0.75*vdd} 5u {0.75*vdd} 185u {0.95*vdd} 190u {0.95*vdd} 370u {0.75*vdd})

* COMPARATORS
xcmp_lo vdd 0 vctrl_lo i_cmp_lo lo_lo hi_lo wincmp
xcmp_hi vdd 0 vctrl_hi i_cmp_hi lo_hi hi_hi wincmp
cw_lo_lo lo_lo 0 5f
cw_hi_lo hi_lo 0 5f
cw_lo_hi lo_hi 0 5f
cw_hi_hi hi_hi 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save vctrl_lo vctrl_hi lo_lo hi_hi
foreach celsius -40 27 125
  if temps_all_cs > 0 or temp_own_cs = $celsius
    option temp=$celsius
    tran 100n 370u 0 100n
    let ramp_lo = v(vctrl_lo)
    let lo_v = v(lo_lo)
    let ramp_hi = v(vctrl_hi)
    let hi_v = v(hi_hi)
    let temp_c = lo_v*0 + $celsius
    let supply_v = lo_v*0 + vdd_level
    wrdata wincmp_ramp.txt ramp_lo lo_v ramp_hi hi_v temp_c supply_v
    destroy all
  end
end
rusage totcputime
.endc
.end
