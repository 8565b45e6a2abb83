* noise_osc: device noise into the tank at the bias points of one cycle
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include lock.spice
.include noise_points.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOCKED CODE AND VCTRL
vb4 bank4 0 {bit4*vdd}
vb3 bank3 0 {bit3*vdd}
vb2 bank2 0 {bit2*vdd}
vb1 bank1 0 {bit1*vdd}
vb0 bank0 0 {bit0*vdd}
vctrl vctrl 0 {vlock}

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
vpre tap_pre 0 0

* BUFFER AND ADC INPUT
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

* HELD TANK NODES
* The differential short-circuit current (i(vp) - i(vn))/2 is read as a voltage, because .noise
* takes a voltage as its output.
vp outp 0 0.9
vn outn 0 0.9
hdiff idiff 0 poly(2) vp vn 0 0.5 -0.5

* TAIL PROBE
* The tail's current reaches idiff through whichever side of the pair conducts, so its transfer turns
* over between the half-cycles. A small AC run gives its sign at each bias point. .noise ignores it.
itail_probe 0 xvco.xcore.tail dc 0 ac 1

* NOISE INPUT
* .noise needs an input source with an AC value. It stands alone, so that it leaves the AC run alone.
vsource source 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
option numdgt=10
echo "point phase_rad vp_v vn_v tail_v_per_a" > noise_osc.tsv

let count = points
let index = 0
while index < count
  let phase = phase_{$&index}
  let level_p = vp_{$&index}
  let level_n = vn_{$&index}
  alter vp dc = $&level_p
  alter vn dc = $&level_n

  * TAIL SIGN
  ac lin 1 1e4 1e4
  let tail = real(v(idiff))
  echo "$&index $&phase $&level_p $&level_n $&tail" >> noise_osc.tsv
  destroy all

  * EVERY DEVICE'S SHARE, 7.6 KHZ TO THE CARRIER
  * Two points a decade, placed so that the last is 2.4 GHz, where the white part is read. The
  * coil's loss shows there as its parallel resistance.
  noise v(idiff) vsource dec 2 7.58946638e3 2.5e9 1
  setplot previous
  write noise_osc_{$&index}.raw
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
