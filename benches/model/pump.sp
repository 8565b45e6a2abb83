* model_pump: pump legs and preset drive at three temperatures or the corner's own
.include header.spice
.include cells.spice
* blocks_temps.spice gives either all three temperatures or the corner's own alone.
.include blocks_temps.spice
.csparam temps_all_cs={temps_all}
.csparam temp_own_cs={temp_own}

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
* The pump takes its unit current from the bias block, as in the loop. The bias outputs that no
* pump uses are held by diode-connected loads.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PUMP ON HELD LEVELS
* The selector sel runs 0 to 17 in a DC sweep: leg floor(sel/3) alone, UP for the first of its three
* values, DN for the second, idle for the third. The preset inputs and the held vctrl are set by the
* control section.
vsel sel 0 0
bi5 icp5 0 v = {vdd}*(abs(floor((v(sel) + 0.5)/3) - 5) < 0.5 ? 1 : 0)
bi4 icp4 0 v = {vdd}*(abs(floor((v(sel) + 0.5)/3) - 4) < 0.5 ? 1 : 0)
bi3 icp3 0 v = {vdd}*(abs(floor((v(sel) + 0.5)/3) - 3) < 0.5 ? 1 : 0)
bi2 icp2 0 v = {vdd}*(abs(floor((v(sel) + 0.5)/3) - 2) < 0.5 ? 1 : 0)
bi1 icp1 0 v = {vdd}*(abs(floor((v(sel) + 0.5)/3) - 1) < 0.5 ? 1 : 0)
bi0 icp0 0 v = {vdd}*(abs(floor((v(sel) + 0.5)/3) - 0) < 0.5 ? 1 : 0)
bup up 0 v = {vdd}*(abs(v(sel) - 3*floor((v(sel) + 0.5)/3)) < 0.5 ? 1 : 0)
bupb upb 0 v = {vdd} - v(up)
bdn dn 0 v = {vdd}*(abs(v(sel) - 3*floor((v(sel) + 0.5)/3) - 1) < 0.5 ? 1 : 0)
bdnb dnb 0 v = {vdd} - v(dn)
ven pump_en 0 {vdd}
vpre preset 0 0
vs1 preset_sel1 0 0
vs0 preset_sel0 0 0
vv vctrl 0 0.9
xpump vdd 0 up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset preset_sel1
+ preset_sel0 pump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let tap = 0
let low = 0
let high = 0

foreach celsius -40 27 125
  if temps_all_cs > 0 or temp_own_cs = $celsius
    option temp=$celsius

    * LEG CURRENTS
    dc vsel 0 17 1 vv 0.4 1.4 0.5
    let selector = v(sel)
    let vctrl_v = v(vctrl)
    let current_a = i(vv)
    let temp_c = current_a*0 + $celsius
    wrdata pump_legs.txt selector vctrl_v current_a temp_c
    destroy all

    * PRESET DRIVE
    * Two held points 40 mV apart around each tap give its voltage and the output resistance.
    alter ven dc = 0
    alter vpre dc = vdd_level
    alter vsel dc = 2
    let tap = 1
    while tap < 4
      alter vs0 dc = 0
      alter vs1 dc = 0
      if tap = 1
        alter vs0 dc = vdd_level
      end
      if tap = 3
        alter vs1 dc = vdd_level
      end
      let low = vdd_level*(tap + 1)/6 - 0.02
      let high = low + 0.04
      dc vv $&low $&high 0.04
      let vctrl_v = v(vctrl)
      let current_a = i(vv)
      let temp_c = current_a*0 + $celsius
      let tap_n = current_a*0 + tap
      wrdata pump_preset.txt vctrl_v current_a temp_c tap_n
      destroy all
      let tap = tap + 1
    end
    alter vpre dc = 0
    alter vs0 dc = 0
    alter vs1 dc = 0
    alter ven dc = vdd_level
  end
end
rusage totcputime
.endc
.end
