* cml2cmos testbench
.include header.spice
.include cells.spice
.include circuits/divider.spice
.option method=trap
.param fin=2.4e9 rsrc=150
.csparam source_ohm={rsrc}

* SUPPLIES
Vsup vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vpd pd 0 0

* TANK AS SOURCE
* 150 Ohm a side is the tank's own resistance at Q of 10, 300 Ohm differential.
Vp srcp 0 sin({vdd/2} 0.15 {fin} 0 0 0)
Vn srcn 0 sin({vdd/2} 0.15 {fin} 0 0 180)
Rp srcp inp {rsrc}
Rn srcn inn {rsrc}

* BIAS BLOCK
* The buffer takes its current from the bias block, so the bias's own spread over corners and
* temperature (7.3 uA at slow and cold) reaches the buffer.
Xbias vdd 0 pd i_vco i_cp i_amp i_buf_meter i_cmp i_tap bias
Vmeter i_buf i_buf_meter 0
Xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
set num_threads=1
let vs = @vsup[dc]
let th = vs/2
let v_lo = 0.1*vs
let v_hi = 0.9*vs
let freq = 2.4e9
let per = 1/freq
let tmax = per/100
let t_settle = 5e-9
let tstop = t_settle + 23*per
let periods = 20

let amp_min = -1
let all_above = 1
let duty_small = -1
let duty_large = -1
let power_small = -1
let power_large = -1
let c_in_small = -1
let c_in_large = -1
let i_bias = -1

* AMPLITUDE SWEEP, LARGEST FIRST
* A point counts only if both outputs cross 10 % and 90 % of vdd exactly once a period over a
* 20-period window that starts half a period after an output edge.
foreach amp 0.5 0.3 0.2 0.175 0.15 0.125 0.10
  let vo = const.th
  alter @vp[sin] = [ $&vo $amp $&const.freq 0 0 0 ]
  alter @vn[sin] = [ $&vo $amp $&const.freq 0 0 180 ]
  tran $&const.tmax $&const.tstop 0 $&const.tmax

  let n = length(time)
  let tpoint = time[1,n-1]
  let toggles = 1

  foreach node clk_adc clk_div
    let t_edge = -1
    meas tran t_edge when v($node)=$&const.th rise=1 td=$&const.t_settle
    if t_edge > 0
      let t0 = t_edge + const.per/2
      let t1 = t0 + const.periods*const.per
      let inside = (tpoint gt t0)*(tpoint le t1)
      let high = v($node) gt const.v_hi
      let low = v($node) lt const.v_lo
      let ups = mean(high[1,n-1]*(1-high[0,n-2])*inside)*(n-1)
      let downs = mean(low[1,n-1]*(1-low[0,n-2])*inside)*(n-1)
      if t1 > time[n-1]
        let toggles = 0
      end
      if abs(ups - const.periods) > 0.5
        let toggles = 0
      end
      if abs(downs - const.periods) > 0.5
        let toggles = 0
      end
      echo "amp = $amp V  $node  rises past 90 % = $&ups  falls past 10 % = $&downs"
    else
      let toggles = 0
      echo "amp = $amp V  $node  no edge"
    end
  end
  echo "amp = $amp V  toggles = $&toggles"

  if toggles = 1
    if const.all_above = 1
      let const.amp_min = $amp
    end
  else
    let const.all_above = 0
  end

  * DUTY, POWER AND INPUT CAPACITANCE AT 0.15 AND 0.5 V
  let keep = 0
  if abs($amp - 0.15) < 1e-6
    let keep = 1
  end
  if abs($amp - 0.5) < 1e-6
    let keep = 2
  end
  if keep > 0
    let duty = -1
    let power = -1
    let c_in = -1
    let bias = -1
    let t_start = -1
    meas tran t_start when v(clk_adc)=$&const.th rise=1 td=$&const.t_settle
    if t_start > 0
      let td_rise = t_start - const.per/20
      let high_sum = 0
      let k = 1
      while k <= const.periods
        let t_r = -1
        let t_f = -1
        meas tran t_r when v(clk_adc)=$&const.th rise=$&k td=$&td_rise
        meas tran t_f when v(clk_adc)=$&const.th fall=$&k td=$&t_start
        if t_r > 0 and t_f > t_r
          let high_sum = high_sum + t_f - t_r
        else
          let high_sum = -1e3
        end
        let k = k + 1
      end
      let t_end = -1
      let k_end = const.periods + 1
      meas tran t_end when v(clk_adc)=$&const.th rise=$&k_end td=$&td_rise
      if t_end > t_start and high_sum > 0
        let duty = 100*high_sum/(t_end - t_start)

        let pdd = -i(vbuf)*const.vs
        let p_avg = -1
        meas tran p_avg avg pdd from=$&t_start to=$&t_end
        let power = p_avg*1e3

        let w = 2*pi*const.freq
        let i_in = (v(srcp) - v(inp))/const.source_ohm
        let i_cos = i_in*cos(w*time)
        let i_sin = i_in*sin(w*time)
        let v_cos = v(inp)*cos(w*time)
        let v_sin = v(inp)*sin(w*time)
        meas tran a_ic integ i_cos from=$&t_start to=$&t_end
        meas tran a_is integ i_sin from=$&t_start to=$&t_end
        meas tran a_vc integ v_cos from=$&t_start to=$&t_end
        meas tran a_vs integ v_sin from=$&t_start to=$&t_end
        let c_in = 1e15*(a_ic*a_vs - a_is*a_vc)/(a_vc^2 + a_vs^2)/w

        let i_b = -1
        meas tran i_b avg i(vmeter) from=$&t_start to=$&t_end
        let bias = 1e6*i_b
      end
    end
    if keep = 1
      let const.duty_small = duty
      let const.power_small = power
      let const.c_in_small = c_in
    else
      let const.duty_large = duty
      let const.power_large = power
      let const.c_in_large = c_in
      let const.i_bias = bias
    end
  end
  destroy all
end

* FIGURES
* No figure is printed for a quantity that failed, so that its row or goal fails as missing.
* duty_pct is the one of the two duties that lies further from 50 %.
if amp_min > 0
  echo "amp_min_v = $&amp_min"
else
  echo "no amplitude of the sweep toggles both outputs"
end
if duty_small > 0 and duty_large > 0
  let duty_worst = duty_large
  if abs(duty_small - 50) > abs(duty_large - 50)
    let duty_worst = duty_small
  end
  echo "duty_pct = $&duty_worst"
end
if duty_small > 0
  echo "duty_150mv_pct = $&duty_small"
  echo "power_150mv_mw = $&power_small"
  echo "c_in_150mv_ff = $&c_in_small"
end
if duty_large > 0
  echo "duty_500mv_pct = $&duty_large"
  echo "power_500mv_mw = $&power_large"
  echo "c_in_500mv_ff = $&c_in_large"
  echo "i_bias_ua = $&i_bias"
end
.endc
.end
