* cml2cmos testbench
.include header.spice
.include cells.spice
.include circuits/divider.spice
.option method=trap
.param fin=2.4e9 amp=0.6 rsrc=150

* SUPPLIES
Vsup vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* TANK AS SOURCE
Vp srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
Vn srcn 0 sin({vdd/2} {amp} {fin} 0 0 180)
Rp srcp inp {rsrc}
Rn srcn inn {rsrc}

* BIAS BLOCK SINK
Iref vdd iref 10u
Xm1 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm2 i_buf iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEVICE UNDER TEST
Xdut vbuf 0 inp inn i_buf clk_adc clk_div cml2cmos

* ADC INPUT AND WIRE
Cadc clk_adc 0 150f
Cwire clk_adc 0 20f

* DIVIDER AS LOAD
Xdiv vdd 0 clk_div fb divider
Xp3 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn3 fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.control
let vs = @vsup[dc]
let th = vs/2
let freq = 2.4e9
let per = 1/freq
let tmax = per/100
let tstop = 5e-9 + 22*per
tran $&tmax $&tstop 0 $&tmax

* DUTY CYCLE
let t_start = -1
meas tran t_start when v(clk_adc)=$&th rise=1 td=5n
let high_sum = 0
let t_end = -1
let duty_pct = 0
if t_start > 0
  let td_rise = t_start - per/20
  let k = 1
  while k <= 20
    let t_r = -1
    let t_f = -1
    meas tran t_r when v(clk_adc)=$&th rise=$&k td=$&td_rise
    meas tran t_f when v(clk_adc)=$&th fall=$&k td=$&t_start
    if t_r > 0 and t_f > t_r
      let high_sum = high_sum + t_f - t_r
    else
      let high_sum = -1e3
    end
    let k = k + 1
  end
  meas tran t_end when v(clk_adc)=$&th rise=21 td=$&td_rise
  if t_end > t_start and high_sum > 0
    let duty_pct = 100*high_sum/(t_end - t_start)
  end
end

* EDGES, 10 TO 90 PERCENT
let v_lo = 0.1*vs
let v_hi = 0.9*vs
let t_rise = 0
let t_fall = 0
let t_a = -1
let t_b = -1
meas tran t_a when v(clk_adc)=$&v_lo rise=3 td=5n
meas tran t_b when v(clk_adc)=$&v_hi rise=1 td=$&t_a
if t_a > 0 and t_b > t_a
  let t_rise = t_b - t_a
end
let t_a = -1
let t_b = -1
meas tran t_a when v(clk_adc)=$&v_hi fall=3 td=5n
meas tran t_b when v(clk_adc)=$&v_lo fall=1 td=$&t_a
if t_a > 0 and t_b > t_a
  let t_fall = t_b - t_a
end

* SUPPLY POWER
let p_buf = 0
let pdd = -i(vbuf)*vs
if t_end > t_start
  meas tran p_buf avg pdd from=$&t_start to=$&t_end
end

* INPUT CAPACITANCE AT THE FUNDAMENTAL
let c_in = 0
let r_in = 0
if t_end > t_start
  let w = 2*pi*freq
  let i_in = (v(srcp) - v(inp))/150
  let i_cos = i_in*cos(w*time)
  let i_sin = i_in*sin(w*time)
  let v_cos = v(inp)*cos(w*time)
  let v_sin = v(inp)*sin(w*time)
  meas tran a_ic integ i_cos from=$&t_start to=$&t_end
  meas tran a_is integ i_sin from=$&t_start to=$&t_end
  meas tran a_vc integ v_cos from=$&t_start to=$&t_end
  meas tran a_vs integ v_sin from=$&t_start to=$&t_end
  let v_mag2 = a_vc^2 + a_vs^2
  let c_in = (a_ic*a_vs - a_is*a_vc)/v_mag2/w
  let r_in = v_mag2/(a_ic*a_vc + a_is*a_vs)
end

let duty = duty_pct
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let power_mw = p_buf*1e3
let c_in_ff = c_in*1e15
let r_in_kohm = r_in*1e-3
echo "duty_pct = $&duty"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "c_in_ff = $&c_in_ff"
echo "r_in_kohm = $&r_in_kohm"
.endc
.end
