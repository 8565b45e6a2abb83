* vco_tune: tuning curves of every code over vctrl
.include header.spice
.include cells.spice
.include circuits/vco.spice

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
* The core's tail current comes from the loop's own bias block. The bias outputs that the pump,
* buffer amplifier and comparators use are held by diode-connected PMOS loads.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* VCTRL STAIRCASE
* 4 ns start-up at 0.1 V, then 0.2 to 1.6 V in 0.1 V steps of 9 ns with 0.2 ns edges.
* The gate bias settles with a time constant of 3 to 6 ns, so each point is read over the
* last 1.6 ns of its step.
vctrl vctrl 0 pwl(0 0.1 4n 0.1 4.2n 0.2 13.0n 0.2 13.2n 0.3 22.0n 0.3 22.2n 0.4 31.0n 0.4
+ 31.2n 0.5 40.0n 0.5 40.2n 0.6 49.0n 0.6 49.2n 0.7 58.0n 0.7 58.2n 0.8 67.0n 0.8 67.2n 0.9
+ 76.0n 0.9 76.2n 1.0 85.0n 1.0 85.2n 1.1 94.0n 1.1 94.2n 1.2 103.0n 1.2 103.2n 1.3 112.0n 1.3
+ 112.2n 1.4 121.0n 1.4 121.2n 1.5 130.0n 1.5 130.2n 1.6 139.0n 1.6)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco outp outn vco

* BUFFER AND ADC INPUT
* The divider is stood in for by its clock input, 5 fF, because its toggling stages cost 40 % of the run
* and reach the tank only through the buffer's divider branch.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
let codes = 32
let steps = 15
let freqs = vector(codes*steps)
echo "code	vctrl_v	freq_hz	amp_v	cvctrl_f" > tune.tsv

* OXIDE COLUMNS
* One column for every gate oxide of the core and tank, gate to source, drain and bulk.
* Each figure is the largest |V| over the whole step of a point. Pairs with both ends at DC
* are kept so that a wrong bias shows as well.
set oxide = ( core_n_gd core_np_gs core_nn_gs core_np_gb core_nn_gb core_pp_gs core_pn_gs )
set oxide = ( $oxide core_tail_gd core_tail_gs core_mirror_gs core_mirror_gd core_diode_gs )
set oxide = ( $oxide sec_a_p_gd sec_a_n_gd sec_a_p_gb sec_a_n_gb sec_b_p_gd sec_b_n_gd )
set oxide = ( $oxide sec_b_p_gb sec_b_n_gb sec_c_p_gd sec_c_n_gd sec_c_p_gb sec_c_n_gb )
foreach bit 0 1 2 3 4
  set oxide = ( $oxide bit{$bit}_sw_gd bit{$bit}_sw_gs bit{$bit}_sw_gb bit{$bit}_sel_gd bit{$bit}_sel_gs bit{$bit}_sel_gb )
end
set header = "code vctrl_v"
foreach column $oxide
  set header = "$header $column"
end
echo "$header" > oxide.tsv

save outp outn vctrl vdd vctrl#branch i_vco bank0 bank1 bank2 bank3 bank4
* Tank nodes carry the flat names of the extracted netlist that the benches simulate (xsec_a_gate_p
* for xsec_a.gate_p).
save xvco.xcore.tail xvco.xcore.gate_tail xvco.xcore.diode xvco.xtank.park
save xvco.xtank.xsec_a_gate_p xvco.xtank.xsec_a_gate_n xvco.xtank.xsec_b_gate_p
save xvco.xtank.xsec_b_gate_n xvco.xtank.xsec_c_gate_p xvco.xtank.xsec_c_gate_n
foreach bit 0 1 2 3 4
  save xvco.xtank.xbit{$bit}_sw_p xvco.xtank.xbit{$bit}_sw_n xvco.xtank.xbit{$bit}_bias
end

let code = 0
while code < codes
  let bits = code
  let level = vector(5)
  let bit = 0
  while bit < 5
    let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
    let bits = floor(bits/2)
    let bit = bit + 1
  end

  * Each code starts from a fresh operating point. From the last code's oscillating state the
  * buffer latches can stall the operating point for good (code 12 at ff).
  reset
  alter vb0 dc = level[0]
  alter vb1 dc = level[1]
  alter vb2 dc = level[2]
  alter vb3 dc = level[3]
  alter vb4 dc = level[4]
  tran 4p 140n 0 4p
  let vd = v(outp) - v(outn)

  * OXIDE VOLTAGES
  * Core: cross-coupled NMOS (gate outn, drain outp, source tail), PMOS (source vdd), tail and mirror.
  let core_n_gd = abs(v(outp) - v(outn))
  let core_np_gs = abs(v(outn) - v(xvco.xcore.tail))
  let core_nn_gs = abs(v(outp) - v(xvco.xcore.tail))
  let core_np_gb = abs(v(outn))
  let core_nn_gb = abs(v(outp))
  let core_pp_gs = abs(v(vdd) - v(outn))
  let core_pn_gs = abs(v(vdd) - v(outp))
  let core_tail_gd = abs(v(xvco.xcore.gate_tail) - v(xvco.xcore.tail))
  let core_tail_gs = abs(v(xvco.xcore.gate_tail))
  let core_mirror_gs = abs(v(vdd) - v(i_vco))
  let core_mirror_gd = abs(v(i_vco) - v(xvco.xcore.diode))
  let core_diode_gs = abs(v(xvco.xcore.diode))
  * Varactors: diffusions on vss, well on vctrl.
  let sec_a_p_gd = abs(v(xvco.xtank.xsec_a_gate_p))
  let sec_a_n_gd = abs(v(xvco.xtank.xsec_a_gate_n))
  let sec_a_p_gb = abs(v(xvco.xtank.xsec_a_gate_p) - v(vctrl))
  let sec_a_n_gb = abs(v(xvco.xtank.xsec_a_gate_n) - v(vctrl))
  let sec_b_p_gd = abs(v(xvco.xtank.xsec_b_gate_p))
  let sec_b_n_gd = abs(v(xvco.xtank.xsec_b_gate_n))
  let sec_b_p_gb = abs(v(xvco.xtank.xsec_b_gate_p) - v(vctrl))
  let sec_b_n_gb = abs(v(xvco.xtank.xsec_b_gate_n) - v(vctrl))
  let sec_c_p_gd = abs(v(xvco.xtank.xsec_c_gate_p))
  let sec_c_n_gd = abs(v(xvco.xtank.xsec_c_gate_n))
  let sec_c_p_gb = abs(v(xvco.xtank.xsec_c_gate_p) - v(vctrl))
  let sec_c_n_gb = abs(v(xvco.xtank.xsec_c_gate_n) - v(vctrl))
  * Bank: series switch (drain sw_p, source sw_n, bulk vss) and bias select (source park, bulk vdd).
  foreach bit 0 1 2 3 4
    let bit{$bit}_sw_gd = abs(v(bank{$bit}) - v(xvco.xtank.xbit{$bit}_sw_p))
    let bit{$bit}_sw_gs = abs(v(bank{$bit}) - v(xvco.xtank.xbit{$bit}_sw_n))
    let bit{$bit}_sw_gb = abs(v(bank{$bit}))
    let bit{$bit}_sel_gd = abs(v(bank{$bit}) - v(xvco.xtank.xbit{$bit}_bias))
    let bit{$bit}_sel_gs = abs(v(bank{$bit}) - v(xvco.xtank.park))
    let bit{$bit}_sel_gb = abs(v(bank{$bit}) - v(vdd))
  end

  let step = 0
  while step < steps
    let t_start = 4e-9 + step*9e-9
    let t_end = t_start + 9e-9
    let t_window = t_end - 1.6e-9
    let t_before = t_start - 0.5e-9
    let t_late = t_end - 0.5e-9
    let vctrl_v = 0.2 + 0.1*step

    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=$&t_window
    meas tran t_last when vd=0 rise=4 td=$&t_window
    let freq = 0
    if t_last > t_first
      let freq = 3/(t_last - t_first)
    end
    let freqs[code*steps + step] = freq

    let v_max = 0
    let v_min = 0
    meas tran v_max max vd from=$&t_window to=$&t_end
    meas tran v_min min vd from=$&t_window to=$&t_end
    let amp = (v_max - v_min)/2

    * Integrate between rising crossings so the ripple at twice the carrier cancels.
    let t_q_start = 0
    let t_q_end = 0
    meas tran t_q_start when vd=0 rise=1 td=$&t_before
    meas tran t_q_end when vd=0 rise=1 td=$&t_late
    let charge = 0
    if t_q_end > t_q_start
      meas tran charge integ vctrl#branch from=$&t_q_start to=$&t_q_end
    end
    let cvctrl = -charge/0.1

    echo "$&code	$&vctrl_v	$&freq	$&amp	$&cvctrl" >> tune.tsv

    set row = "$&code $&vctrl_v"
    foreach column $oxide
      let peak = -1
      meas tran peak max $column from=$&t_start to=$&t_end
      set row = "$row $&peak"
    end
    echo "$row" >> oxide.tsv
    let step = step + 1
  end
  destroy all
  let code = code + 1
end

* SUPPLY PUSHING
* Code 16 at vctrl 0.9 V, run twice from the same operating point: once with vdd held and once
* with vdd 50 mV higher from 30 ns. The held run's frequency is subtracted in each window, which
* removes the start-up drift. The fast window lies within half a reference period of the step,
* and the slow one comes after the decoupled taps have followed the supply.
let code = 16
let level = vector(5)
let bits = code
let bit = 0
while bit < 5
  let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
  let bits = floor(bits/2)
  let bit = bit + 1
end
let push_step_v = 0.05
let vdd_high = vdd_level + push_step_v
echo "push_step_v = $&push_step_v" > tank.txt
let run = 0
while run < 2
  reset
  alter vb0 dc = level[0]
  alter vb1 dc = level[1]
  alter vb2 dc = level[2]
  alter vb3 dc = level[3]
  alter vb4 dc = level[4]
  alter @vctrl[pwl] = [ 0 0.9 80n 0.9 ]
  if run eq 0
    alter @vdd[pwl] = [ 0 $&vdd_level 80n $&vdd_level ]
  else
    alter @vdd[pwl] = [ 0 $&vdd_level 30n $&vdd_level 30.2n $&vdd_high 80n $&vdd_high ]
  end
  tran 4p 75n 0 4p
  let vd = v(outp) - v(outn)
  let windows = vector(2)
  let windows[0] = 31e-9
  let windows[1] = 62e-9
  let window = 0
  while window < 2
    let t_from = windows[window]
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=$&t_from
    meas tran t_last when vd=0 rise=11 td=$&t_from
    let freq = 0
    if t_last > t_first
      let freq = 10/(t_last - t_first)
    end
    if window eq 0
      let push_fast_hz = freq
      if run eq 0
        echo "push_hold_fast_hz = $&push_fast_hz" >> tank.txt
      else
        echo "push_step_fast_hz = $&push_fast_hz" >> tank.txt
      end
    else
      let push_slow_hz = freq
      if run eq 0
        echo "push_hold_slow_hz = $&push_slow_hz" >> tank.txt
      else
        echo "push_step_slow_hz = $&push_slow_hz" >> tank.txt
      end
    end
    let window = window + 1
  end
  destroy all
  let run = run + 1
end

* LOCKED POINT
* The code whose frequency at 0.9 V lies nearest 2.4 GHz, and the vctrl that gives 2.4 GHz on it
* by interpolation (0.9 V when the sweep does not cross 2.4 GHz).
let target = 2.4e9
let lock_code = 0
let best_error = 1e99
let code = 0
while code < codes
  let error = abs(freqs[code*steps + 7] - target)
  if error < best_error
    let best_error = error
    let lock_code = code
  end
  let code = code + 1
end
let lock_vctrl = 0.9
let step = 0
while step < steps - 1
  let f_low = freqs[lock_code*steps + step]
  let f_high = freqs[lock_code*steps + step + 1]
  if f_low <= target
    if f_high > target
      let lock_vctrl = 0.2 + 0.1*step + 0.1*(target - f_low)/(f_high - f_low)
    end
  end
  let step = step + 1
end
let bits = lock_code
let bit = 0
while bit < 5
  let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
  let bits = floor(bits/2)
  let bit = bit + 1
end
let level4 = level[4]
let level3 = level[3]
let level2 = level[2]
let level1 = level[1]
let level0 = level[0]
echo "tank_code = $&lock_code" >> tank.txt
echo "tank_vctrl_v = $&lock_vctrl" >> tank.txt

* TANK Q AT 2.4 GHZ
* The tank with its wire load and the coil are driven apart by 1 A differential AC currents at
* the locked point, so the core's negative resistance and the buffer stay out of the figure.
circbyline * tank and coil at the locked point
circbyline .include header.spice
circbyline .include cells.spice
circbyline vdd vdd 0 $&vdd_level
circbyline vctrl vctrl 0 $&lock_vctrl
circbyline vb4 bank4 0 $&level4
circbyline vb3 bank3 0 $&level3
circbyline vb2 bank2 0 $&level2
circbyline vb1 bank1 0 $&level1
circbyline vb0 bank0 0 $&level0
circbyline xtank vdd 0 tank_p tank_n vctrl bank4 bank3 bank2 bank1 bank0 tank
circbyline cw_p tank_p 0 20f
circbyline cw_n tank_n 0 20f
circbyline itank tank_n tank_p dc 0 ac 1
circbyline xcoil coil_p coil_n 0 coil
circbyline icoil coil_n coil_p dc 0 ac 1
circbyline .end
ac lin 1 2.4e9 2.4e9
let tank_g_s = real(1/(v(tank_p) - v(tank_n)))
let tank_b_s = imag(1/(v(tank_p) - v(tank_n)))
let coil_g_s = real(1/(v(coil_p) - v(coil_n)))
let coil_b_s = imag(1/(v(coil_p) - v(coil_n)))
echo "tank_g_s = $&tank_g_s" >> tank.txt
echo "tank_b_s = $&tank_b_s" >> tank.txt
echo "coil_g_s = $&coil_g_s" >> tank.txt
echo "coil_b_s = $&coil_b_s" >> tank.txt
.endc
.end
