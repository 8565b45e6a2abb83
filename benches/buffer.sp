Duty cycle of the CML-to-CMOS buffer at the ADC input, untrimmed
.include header.spice
.include cells.spice
.include circuits/divider.spice
.include amplitudes.spice
.option method=trap
.param fin=2.4e9 rsrc=150
.csparam small_v={amp_small} large_v={amp_large}

* SUPPLIES
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vpd pd 0 0

* TANK AS SOURCE
* The amplitude a side is set per run from the oscillator's smallest and largest differential
* amplitude at this corner. 150 ohm a side is the tank's own resistance at Q of 10.
vp srcp 0 sin({vdd/2} {amp_small} {fin} 0 0 0)
vn srcn 0 sin({vdd/2} {amp_small} {fin} 0 0 180)
rp srcp inp {rsrc}
rn srcn inn {rsrc}

* BIAS BLOCK
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BUFFER
xdut vbuf 0 inp inn i_buf clk_adc clk_div cml2cmos

* ADC INPUT AND WIRE
cadc clk_adc 0 150f
cwire clk_adc 0 20f
cw_div clk_div 0 10f

* DIVIDER AS LOAD
xdiv vdd 0 clk_div fb divider
xp3 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* RUN LENGTH
* 4 ns lets the coupling capacitors and the divider settle, then 22 carrier periods are kept.
let vs = @vsup[dc]
let per = 1/2.4e9
let tmax = per/50
let t_keep = 4e-9
let tstop = t_keep + 22*per
echo "vdd_v = $&vs" > duty_setup.txt
echo "period_s = $&per" >> duty_setup.txt
echo "settle_s = $&t_keep" >> duty_setup.txt

* SMALLEST AND LARGEST AMPLITUDE
foreach size small large
  let amp = {$size}_v
  let offset = vs/2
  alter @vp[sin] = [ $&offset $&amp 2.4e9 0 0 0 ]
  alter @vn[sin] = [ $&offset $&amp 2.4e9 0 0 180 ]
  echo "amp_{$size}_v = $&amp" >> duty_setup.txt
  tran $&tmax $&tstop 0 $&tmax
  wrdata duty_{$size}.txt v(clk_adc)
  destroy all
end
quit 0
.endc
.end
