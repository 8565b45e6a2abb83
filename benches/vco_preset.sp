* vco_preset: code and vctrl for 2.4 GHz at the start of the loop
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include circuits/divider.spice

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY, BIAS AND CODE
* The oscillator sees the loop's own bias block, buffer, divider and ADC load, so that the preset
* lands where the closed loop will lock. The bias outputs that the loop's pump and comparators use
* are held by diode-connected PMOS loads.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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

* BUFFER, DIVIDER AND ADC INPUT
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
xdiv vdd 0 clk_div fb divider
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
save outp outn
let target = 2.4e9
let best_code = 0
let best_error = 1e99

* CODE SEARCH AT VDD/2
* Each point starts from its own operating point, so the gate bias is already settled.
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
  tran 8.3p 6n 0 8.3p
  let vd = v(outp) - v(outn)
  let t_first = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=4n
  meas tran t_last when vd=0 rise=4 td=4n
  let freq = 0
  if t_last > t_first
    let freq = 3/(t_last - t_first)
  end
  echo "code $&code freq $&freq"
  if abs(freq - target) < best_error
    let best_error = abs(freq - target)
    let best_code = code
  end
  destroy all
  let code = code + 1
end

* VCTRL SWEEP ON THE CHOSEN CODE
* The frequency still rises by about 7 MHz over the first 20 ns as the amplitude and tail settle,
* so the sweep reads 10 periods from 14 ns, within 2 to 3 MHz of the settled value.
let bits = best_code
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

let sweep_v = vector(13)
let sweep_f = vector(13)
let point = 0
while point < 13
  let vctrl_v = 0.3 + 0.1*point
  alter vctrl dc = vctrl_v
  tran 8.3p 20n 0 8.3p
  let vd = v(outp) - v(outn)
  let t_first = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=14n
  meas tran t_last when vd=0 rise=11 td=14n
  let freq = 0
  if t_last > t_first
    let freq = 10/(t_last - t_first)
  end
  let sweep_v[point] = vctrl_v
  let sweep_f[point] = freq
  echo "vctrl $&vctrl_v freq $&freq"
  destroy all
  let point = point + 1
end

* INTERPOLATION
* With no crossing inside the sweep, the end nearer to the target is kept.
let preset_vctrl = sweep_v[0]
if sweep_f[12] < target
  let preset_vctrl = sweep_v[12]
end
let point = 0
while point < 12
  let f_low = sweep_f[point]
  let f_high = sweep_f[point + 1]
  if f_low <= target
    if f_high > target
      let preset_vctrl = sweep_v[point] + 0.1*(target - f_low)/(f_high - f_low)
    end
  end
  let point = point + 1
end

let preset_code = best_code
echo "code $&preset_code" > preset.txt
echo "vctrl $&preset_vctrl" >> preset.txt
echo "preset_code = $&preset_code"
echo "preset_vctrl = $&preset_vctrl"
.endc
.end
