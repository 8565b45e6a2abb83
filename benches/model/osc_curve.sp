* model_osc_curve: tuning curve of the chosen code at three temperatures or the corner's own
.include header.spice
.include cells.spice
.include osc_code.spice
.include circuits/vco.spice
* blocks_temps.spice gives either all three temperatures or the corner's own alone.
.include blocks_temps.spice
.csparam temps_all_cs={temps_all}
.csparam temp_own_cs={temp_own}

.option method=trap
* Gmin stepping is skipped for source stepping where plain Newton fails, as in most code runs at ff.
* It often failed there as well and took four times the iterations or more, for the same point.
.option gminsteps=0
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

* VCTRL STAIRCASE
* 16 ns of start-up at 0.1 V, then 0.2 to 1.6 V in 0.1 V steps of 20 ns with 0.2 ns edges. The
* varactor's gate bias is still settling when a step ends, so one lead-lag is fitted to the whole
* staircase, which gives the settled curve and the gate network's time constants together. Steps of
* 10 ns left the fitted lead-lag undetermined at tt and -40 C with the low-Vt core, whose steps rise
* almost linearly through 10 ns. At 20 ns the fit finds 10.5 ns there.
vctrl vctrl 0 pwl(0 0.1 16n 0.1 16.2n 0.2 36n 0.2 36.2n 0.3 56n 0.3 56.2n 0.4 76n 0.4 76.2n 0.5 96n
+ 0.5 96.2n 0.6 116n 0.6 116.2n 0.7 136n 0.7 136.2n 0.8 156n 0.8 156.2n 0.9 176n 0.9 176.2n 1.0 196n
+ 1.0 196.2n 1.1 216n 1.1 216.2n 1.2 236n 1.2 236.2n 1.3 256n 1.3 256.2n 1.4 276n 1.4 276.2n 1.5
+ 296n 1.5 296.2n 1.6 316n 1.6)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
* The divider is left out, as in the code runs, and its delay is measured by the divider deck.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
echo "code	vctrl_v	vtap_v	tap_b_v	tap_a_v	tap_d_v" > osc_taps.tsv

* STAIRCASE AT EACH TEMPERATURE
* The temperature option moves every device model, the bias block's included. Each tap's operating
* point is written ahead of its readings, which are averaged over the last 4 ns of every step.
foreach celsius -40 27 125
  if temps_all_cs > 0 or temp_own_cs = $celsius
    option temp=$celsius
    op
    echo "$&code_ref	-1	$&v(xvco.vtap)	$&v(xvco.tap_b)	$&v(xvco.xtank.tap_a)	$&v(xvco.xtank.tap_d)" >> osc_taps.tsv
    destroy all
    save outp outn vctrl vctrl#branch xvco.vtap xvco.tap_b xvco.xtank.tap_a xvco.xtank.tap_d
    tran 10p 316n 12n 10p
    let step = 0
    while step < 15
      let t_end = 36e-9 + step*20e-9
      let t_window = t_end - 4e-9
      let level = 0.2 + 0.1*step
      let tap_c_avg = 0
      let tap_b_avg = 0
      let tap_a_avg = 0
      let tap_d_avg = 0
      meas tran tap_c_avg avg v(xvco.vtap) from=$&t_window to=$&t_end
      meas tran tap_b_avg avg v(xvco.tap_b) from=$&t_window to=$&t_end
      meas tran tap_a_avg avg v(xvco.xtank.tap_a) from=$&t_window to=$&t_end
      meas tran tap_d_avg avg v(xvco.xtank.tap_d) from=$&t_window to=$&t_end
      echo "$&code_ref	$&level	$&tap_c_avg	$&tap_b_avg	$&tap_a_avg	$&tap_d_avg" >> osc_taps.tsv
      let step = step + 1
    end
    let vd = v(outp) - v(outn)
    let vctrl_v = v(vctrl)
    let ivctrl = i(vctrl)
    let temp_c = vd*0 + $celsius
    let code_n = vd*0 + code_ref
    let supply_v = vd*0 + vdd_level
    wrdata osc_curve.txt vd vctrl_v ivctrl temp_c code_n supply_v
    destroy all
  end
end
rusage totcputime
.endc
.end
