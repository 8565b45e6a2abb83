* model_osc_codes: every bank code at vdd/2, for the bank weights of the fitted oscillator
.include header.spice
.include cells.spice
.include circuits/vco.spice

.option method=trap
* Gmin stepping is skipped for source stepping where plain Newton fails, as in most code runs at ff.
* It often failed there as well and took four times the iterations or more, for the same point.
.option gminsteps=0
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
* The oscillator sees the loop's own bias block, buffer and ADC load. The bias outputs that the
* pump and comparators use are held by diode-connected loads.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE AND VCTRL
vctrl vctrl 0 {vdd/2}
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
* The divider is left out, because its operating point needs gmin stepping and its devices take more
* than half the transient, while it moves a code's frequency by at most 2 kHz.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save outp outn vctrl

* CODES AT VDD/2
* Each code starts from its own operating point and runs 8 ns at the loop's step. The table keeps
* 4 to 8 ns, and the frequency is read from its later part.
let code = 0
while code < 32
  let bits = code
  let level = vector(5)
  let bit = 0
  while bit < 5
    let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  alter vb0 dc = level[0]
  alter vb1 dc = level[1]
  alter vb2 dc = level[2]
  alter vb3 dc = level[3]
  alter vb4 dc = level[4]
  tran 10p 8n 4n 10p
  let vd = v(outp) - v(outn)
  let vctrl_v = v(vctrl)
  let code_n = vd*0 + code
  wrdata osc_codes.txt vd vctrl_v code_n
  destroy all
  let code = code + 1
end
rusage totcputime
.endc
.end
