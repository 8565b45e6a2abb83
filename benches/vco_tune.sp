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
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* VCTRL
* Replaced for each code by one of the two sweeps of the control section.
vctrl vctrl 0 pwl(0 0.1 4n 0.1)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BANK SETTLING
* The switch nodes, their bias nodes and park settle over several hundred ns, longer than a sweep. The
* oscillator's start lifts the common mode of outp and outn by 20 to 45 mV, and the switch nodes follow it
* through their capacitors. The pull holds each pair's common mode at its operating point, kept on a 1 uF
* capacitor, through the start and the first point, and lets go with the 0.3 V step, once the start is
* over. It acts on the common mode alone, so the carrier's swing on the nodes is not loaded, and the
* read windows after it give the bank's departure.
vbank_settle bank_settle 0 pwl(0 1 13.0n 1 13.2n 0)
rsettle_ref0 settle_ref0 xvco.xtank.xbit0_bias 1g
csettle_ref0 settle_ref0 0 1u
bsettle0_p 0 xvco.xtank.xbit0_sw_p i = v(bank_settle)*0.0005*(v(settle_ref0) - 0.5*(v(xvco.xtank.xbit0_sw_p) + v(xvco.xtank.xbit0_sw_n)))
bsettle0_n 0 xvco.xtank.xbit0_sw_n i = v(bank_settle)*0.0005*(v(settle_ref0) - 0.5*(v(xvco.xtank.xbit0_sw_p) + v(xvco.xtank.xbit0_sw_n)))
rsettle_ref1 settle_ref1 xvco.xtank.xbit1_bias 1g
csettle_ref1 settle_ref1 0 1u
bsettle1_p 0 xvco.xtank.xbit1_sw_p i = v(bank_settle)*0.001*(v(settle_ref1) - 0.5*(v(xvco.xtank.xbit1_sw_p) + v(xvco.xtank.xbit1_sw_n)))
bsettle1_n 0 xvco.xtank.xbit1_sw_n i = v(bank_settle)*0.001*(v(settle_ref1) - 0.5*(v(xvco.xtank.xbit1_sw_p) + v(xvco.xtank.xbit1_sw_n)))
rsettle_ref2 settle_ref2 xvco.xtank.xbit2_bias 1g
csettle_ref2 settle_ref2 0 1u
bsettle2_p 0 xvco.xtank.xbit2_sw_p i = v(bank_settle)*0.002*(v(settle_ref2) - 0.5*(v(xvco.xtank.xbit2_sw_p) + v(xvco.xtank.xbit2_sw_n)))
bsettle2_n 0 xvco.xtank.xbit2_sw_n i = v(bank_settle)*0.002*(v(settle_ref2) - 0.5*(v(xvco.xtank.xbit2_sw_p) + v(xvco.xtank.xbit2_sw_n)))
rsettle_ref3 settle_ref3 xvco.xtank.xbit3_bias 1g
csettle_ref3 settle_ref3 0 1u
bsettle3_p 0 xvco.xtank.xbit3_sw_p i = v(bank_settle)*0.004*(v(settle_ref3) - 0.5*(v(xvco.xtank.xbit3_sw_p) + v(xvco.xtank.xbit3_sw_n)))
bsettle3_n 0 xvco.xtank.xbit3_sw_n i = v(bank_settle)*0.004*(v(settle_ref3) - 0.5*(v(xvco.xtank.xbit3_sw_p) + v(xvco.xtank.xbit3_sw_n)))
rsettle_ref4 settle_ref4 xvco.xtank.xbit4_bias 1g
csettle_ref4 settle_ref4 0 1u
bsettle4_p 0 xvco.xtank.xbit4_sw_p i = v(bank_settle)*0.008*(v(settle_ref4) - 0.5*(v(xvco.xtank.xbit4_sw_p) + v(xvco.xtank.xbit4_sw_n)))
bsettle4_n 0 xvco.xtank.xbit4_sw_n i = v(bank_settle)*0.008*(v(settle_ref4) - 0.5*(v(xvco.xtank.xbit4_sw_p) + v(xvco.xtank.xbit4_sw_n)))

* BUFFER AND ADC INPUT
* The divider is stood in for by its clock input, 5 fF, because its toggling stages cost 40 % of the run
* and reach the tank only through the buffer's divider branch.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
let codes = 32
let steps = 15

* SWEEPS
* Full: 4 ns start-up at 0.1 V, then 0.2 to 1.6 V in 0.1 V steps of 9 ns with 0.2 ns edges. The gate
* bias settles with a time constant of 3 to 6 ns, so each point is read over the last 1.6 ns of its
* step. Ends: the same start and steps at 0.2, 0.3, 0.9, 1.5 and 1.6 V, which give the range, the
* slope at both ends and the frequency at vdd/2 for the choice of code.
* Codes 0, 15, 16 and 31 and the chosen code with its neighbours get the full sweep and the others
* the ends. The ends sweep reads 1.5 V up to 0.15 % low, because the 0.6 V jump before it lifts the
* ladder taps, which narrows an overlap by up to 2.5 points. The smallest overlap is the one between
* codes 15 and 16, where the bank's top bit takes over.
* Steps of 8 ps are 50 a cycle. Frequencies read about 0.1 % below those of 4 ps steps, and the
* largest oxide voltage moves by less than 1 mV.
set full_pwl = ( 0 0.1 4n 0.1 4.2n 0.2 13.0n 0.2 13.2n 0.3 22.0n 0.3 22.2n 0.4 31.0n 0.4 )
set full_pwl = ( $full_pwl 31.2n 0.5 40.0n 0.5 40.2n 0.6 49.0n 0.6 49.2n 0.7 58.0n 0.7 58.2n 0.8 67.0n 0.8 )
set full_pwl = ( $full_pwl 67.2n 0.9 76.0n 0.9 76.2n 1.0 85.0n 1.0 85.2n 1.1 94.0n 1.1 94.2n 1.2 103.0n 1.2 )
set full_pwl = ( $full_pwl 103.2n 1.3 112.0n 1.3 112.2n 1.4 121.0n 1.4 121.2n 1.5 130.0n 1.5 130.2n 1.6 139.0n 1.6 )
set ends_pwl = ( 0 0.1 4n 0.1 4.2n 0.2 13.0n 0.2 13.2n 0.3 22.0n 0.3 22.2n 0.9 31.0n 0.9 )
set ends_pwl = ( $ends_pwl 31.2n 1.5 40.0n 1.5 40.2n 1.6 49.0n 1.6 )
compose full_levels values 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
compose ends_levels values 0.2 0.3 0.9 1.5 1.6

* Frequency at 0.9 V of each code's latest sweep, and every point of the full sweeps.
let f_half = vector(codes)
let full_freqs = vector(codes*steps)
let swept_full = vector(codes)*0

* ORDER
* The full sweep of codes 0, 15, 16 and 31, then that of the code predicted nearest 2.4 GHz at
* 0.9 V and its neighbours, then the ends of every other code, then the chosen code's neighbours
* where they still lack a full sweep.
let queue = vector(64)*0
let queue_full = vector(64)*0
let planned_full = vector(codes)*0
let queued = 0
foreach code 0 15 16 31
  let queue[queued] = $code
  let queue_full[queued] = 1
  let planned_full[$code] = 1
  let queued = queued + 1
end
let predicted = 0

echo "code	vctrl_v	freq_hz	amp_v	cvctrl_f	full_sweep" > tune.tsv
echo "code	vctrl_v	vtap_v	tap_b_v	tap_a_v	tap_d_v" > taps.tsv
set bank = ( bit0_sw_p bit0_sw_n bit1_sw_p bit1_sw_n bit2_sw_p bit2_sw_n bit3_sw_p bit3_sw_n bit4_sw_p bit4_sw_n )
set header = "code vctrl_v"
foreach column $bank
  set header = "$header $column"
end
echo "$header" > bank.tsv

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
save xvco.vtap xvco.tap_b xvco.xtank.tap_a xvco.xtank.tap_d
save xvco.xcore.tail xvco.xcore.gate_tail xvco.xcore.diode xvco.xtank.park
save xvco.xtank.xsec_a_gate_p xvco.xtank.xsec_a_gate_n xvco.xtank.xsec_b_gate_p
save xvco.xtank.xsec_b_gate_n xvco.xtank.xsec_c_gate_p xvco.xtank.xsec_c_gate_n
foreach bit 0 1 2 3 4
  save xvco.xtank.xbit{$bit}_sw_p xvco.xtank.xbit{$bit}_sw_n xvco.xtank.xbit{$bit}_bias
end

let job = 0
while job < queued
  let code = queue[job]
  let full = queue_full[job]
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
  if full
    alter @vctrl[pwl] = [ $full_pwl ]
    let levels = full_levels
    tran 8p 140n 0 8p
  else
    alter @vctrl[pwl] = [ $ends_pwl ]
    let levels = ends_levels
    tran 8p 50n 0 8p
  end
  let vd = v(outp) - v(outn)

  * BANK NODES
  * Each sweep starts from the operating point, given at vctrl -1, which the pull holds.
  set row = "$&code -1"
  foreach bit 0 1 2 3 4
    let bit{$bit}_sw_p = v(xvco.xtank.xbit{$bit}_sw_p)
    let bit{$bit}_sw_n = v(xvco.xtank.xbit{$bit}_sw_n)
    let node_op = bit{$bit}_sw_p[0]
    set row = "$row $&node_op"
    let node_op = bit{$bit}_sw_n[0]
    set row = "$row $&node_op"
  end
  echo "$row" >> bank.tsv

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
  * Varactors: diffusions on vss (sections a and b) or tap_d (section c), well on vctrl.
  let sec_a_p_gd = abs(v(xvco.xtank.xsec_a_gate_p))
  let sec_a_n_gd = abs(v(xvco.xtank.xsec_a_gate_n))
  let sec_a_p_gb = abs(v(xvco.xtank.xsec_a_gate_p) - v(vctrl))
  let sec_a_n_gb = abs(v(xvco.xtank.xsec_a_gate_n) - v(vctrl))
  let sec_b_p_gd = abs(v(xvco.xtank.xsec_b_gate_p))
  let sec_b_n_gd = abs(v(xvco.xtank.xsec_b_gate_n))
  let sec_b_p_gb = abs(v(xvco.xtank.xsec_b_gate_p) - v(vctrl))
  let sec_b_n_gb = abs(v(xvco.xtank.xsec_b_gate_n) - v(vctrl))
  let sec_c_p_gd = abs(v(xvco.xtank.xsec_c_gate_p) - v(xvco.xtank.tap_d))
  let sec_c_n_gd = abs(v(xvco.xtank.xsec_c_gate_n) - v(xvco.xtank.tap_d))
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

  let previous = 0.1
  let step = 0
  while step < length(levels)
    let t_start = 4e-9 + step*9e-9
    let t_end = t_start + 9e-9
    let t_window = t_end - 1.6e-9
    let t_before = t_start - 0.5e-9
    let t_late = t_end - 0.5e-9
    let vctrl_v = levels[step]

    * Below 2.5 GHz the first crossing and three periods can outlast the window and take in the next
    * step's ramp, so such a reading is taken again one period earlier, from half a period before that
    * crossing, because a start just ahead of a crossing can miss it. One still past the step fails.
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=$&t_window
    meas tran t_last when vd=0 rise=4 td=$&t_window
    if t_last > t_end
      let t_back = t_first - (t_last - t_first)/2
      let t_first = 0
      let t_last = 0
      meas tran t_first when vd=0 rise=1 td=$&t_back
      meas tran t_last when vd=0 rise=4 td=$&t_back
    end
    let freq = 0
    if t_last > t_first
      if t_last <= t_end
        let freq = 3/(t_last - t_first)
      end
    end
    if abs(vctrl_v - 0.9) < 1e-6
      let f_half[code] = freq
    end
    if full
      let full_freqs[code*steps + step] = freq
    end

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
    let cvctrl = -charge/(vctrl_v - previous)

    echo "$&code	$&vctrl_v	$&freq	$&amp	$&cvctrl	$&full" >> tune.tsv
    if full
      if step eq 0
        let tap_c_op = v(xvco.vtap)[0]
        let tap_b_op = v(xvco.tap_b)[0]
        let tap_a_op = v(xvco.xtank.tap_a)[0]
        let tap_d_op = v(xvco.xtank.tap_d)[0]
        echo "$&code	-1	$&tap_c_op	$&tap_b_op	$&tap_a_op	$&tap_d_op" >> taps.tsv
        set tap_level = "$&tap_c_op"
      end
      let tap_c_avg = 0
      let tap_b_avg = 0
      let tap_a_avg = 0
      let tap_d_avg = 0
      meas tran tap_c_avg avg v(xvco.vtap) from=$&t_window to=$&t_end
      meas tran tap_b_avg avg v(xvco.tap_b) from=$&t_window to=$&t_end
      meas tran tap_a_avg avg v(xvco.xtank.tap_a) from=$&t_window to=$&t_end
      meas tran tap_d_avg avg v(xvco.xtank.tap_d) from=$&t_window to=$&t_end
      echo "$&code	$&vctrl_v	$&tap_c_avg	$&tap_b_avg	$&tap_a_avg	$&tap_d_avg" >> taps.tsv
    end

    * The 0.6 V jumps of the ends sweep throw the varactor gates by up to 0.5 V for a few ns, which
    * a slowly moving vctrl never does, so after a jump the oxide is read over the last 4 ns of the
    * point. The capacitance there is the average over the jump, which the figures leave out.
    let t_oxide = t_start
    if abs(vctrl_v - previous) > 0.15
      let t_oxide = t_end - 4e-9
    end
    set row = "$&code $&vctrl_v"
    foreach column $oxide
      let peak = -1
      meas tran peak max $column from=$&t_oxide to=$&t_end
      set row = "$row $&peak"
    end
    echo "$row" >> oxide.tsv

    * Over the three whole periods of the frequency reading, because the carrier's swing on the nodes
    * leaves up to 10 mV in an average over a part period.
    set row = "$&code $&vctrl_v"
    foreach column $bank
      let node_avg = -1
      if freq > 0
        meas tran node_avg avg $column from=$&t_first to=$&t_last
      end
      set row = "$row $&node_avg"
    end
    echo "$row" >> bank.tsv
    let previous = vctrl_v
    let step = step + 1
  end
  if full
    let swept_full[code] = 1
  end
  destroy all

  * PREDICTED CODE
  * Once the five full sweeps are in, 1/f^2 at 0.9 V is taken as linear in the code within each
  * half of the bank, between codes 0 and 15 and between 16 and 31. The code nearest 2.4 GHz by
  * that line and its neighbours are swept in full before the ends of the others, so that no code
  * near the choice is swept twice. A wrong guess costs time only, because the choice below is
  * made on the measured frequencies.
  let job = job + 1
  let target = 2.4e9
  if job eq queued
    if predicted eq 0
      let predicted = 1
      let f_zero = full_freqs[7]
      let f_fifteen = full_freqs[15*steps + 7]
      let f_sixteen = full_freqs[16*steps + 7]
      let f_top = full_freqs[31*steps + 7]
      let g_zero = 1/(f_zero*f_zero)
      let g_fifteen = 1/(f_fifteen*f_fifteen)
      let g_sixteen = 1/(f_sixteen*f_sixteen)
      let g_top = 1/(f_top*f_top)
      let near_code = 0
      let best_error = 1e99
      let candidate = 0
      while candidate < codes
        if candidate < 16
          let g_code = g_zero + (g_fifteen - g_zero)*candidate/15
        else
          let g_code = g_sixteen + (g_top - g_sixteen)*(candidate - 16)/15
        end
        let error = abs(1/sqrt(g_code) - target)
        if error < best_error
          let best_error = error
          let near_code = candidate
        end
        let candidate = candidate + 1
      end
      let candidate = near_code - 1
      while candidate <= near_code + 1
        if candidate >= 0
          if candidate < codes
            if planned_full[candidate] eq 0
              let queue[queued] = candidate
              let queue_full[queued] = 1
              let planned_full[candidate] = 1
              let queued = queued + 1
            end
          end
        end
        let candidate = candidate + 1
      end
      let candidate = 0
      while candidate < codes
        if planned_full[candidate] eq 0
          let queue[queued] = candidate
          let queued = queued + 1
        end
        let candidate = candidate + 1
      end
    end
  end

  * CHOICE OF CODE
  * Whenever the queue runs out, the code nearest 2.4 GHz at 0.9 V and its neighbours are queued
  * for the full sweep where they have none. The ends sweep reads up to 0.4 % low at 0.9 V, about
  * half the step between codes, so the choice is repeated on the full sweeps until it settles.
  if job eq queued
    let near_code = 0
    let best_error = 1e99
    let candidate = 0
    while candidate < codes
      let error = abs(f_half[candidate] - target)
      if error < best_error
        let best_error = error
        let near_code = candidate
      end
      let candidate = candidate + 1
    end
    let candidate = near_code - 1
    while candidate <= near_code + 1
      if candidate >= 0
        if candidate < codes
          if swept_full[candidate] eq 0
            let queue[queued] = candidate
            let queue_full[queued] = 1
            let queued = queued + 1
          end
        end
      end
      let candidate = candidate + 1
    end
  end
end

* SUPPLY PUSHING
* Code 16 at vctrl 0.9 V, run twice from the same operating point: once with vdd held and once
* with vdd 50 mV higher from 30.1 ns. The held run's frequency is subtracted in each window, which
* removes the start-up drift. The fast window lies within half a reference period of the step,
* and the slow one comes after the decoupled taps have followed the supply. The step starts at
* 30.1 ns, because at 30 ns its corner fell on a time point of the 8 ps steps and stopped the run
* (timestep too small). Each run ends at 70 ns, which leaves room for the slow window down to 1.4 GHz.
* The taps' reference follows the supply only through its 9 kHz filter, so a third run starts from the
* operating point at the higher supply and gives the static pushing in the slow window. In all three runs
* the bank is held until the step, so that the step meets it settled.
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
while run < 3
  reset
  alter vb0 dc = level[0]
  alter vb1 dc = level[1]
  alter vb2 dc = level[2]
  alter vb3 dc = level[3]
  alter vb4 dc = level[4]
  alter @vctrl[pwl] = [ 0 0.9 80n 0.9 ]
  alter @vbank_settle[pwl] = [ 0 1 30.1n 1 30.3n 0 80n 0 ]
  if run eq 0
    alter @vdd[pwl] = [ 0 $&vdd_level 80n $&vdd_level ]
  end
  if run eq 1
    alter @vdd[pwl] = [ 0 $&vdd_level 30.1n $&vdd_level 30.3n $&vdd_high 80n $&vdd_high ]
  end
  if run eq 2
    alter @vdd[pwl] = [ 0 $&vdd_high 80n $&vdd_high ]
  end
  tran 8p 70n 0 8p
  let vd = v(outp) - v(outn)
  let windows = vector(2)
  let windows[0] = 31.1e-9
  let windows[1] = 62.1e-9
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
      end
      if run eq 1
        echo "push_step_fast_hz = $&push_fast_hz" >> tank.txt
      end
    else
      let push_slow_hz = freq
      if run eq 0
        echo "push_hold_slow_hz = $&push_slow_hz" >> tank.txt
      end
      if run eq 1
        echo "push_step_slow_hz = $&push_slow_hz" >> tank.txt
      end
      if run eq 2
        echo "push_static_hz = $&push_slow_hz" >> tank.txt
      end
    end
    let window = window + 1
  end
  destroy all
  let run = run + 1
end
alter @vdd[pwl] = [ 0 $&vdd_level 80n $&vdd_level ]

* LOCKED POINT
* The code of the full sweeps whose frequency at 0.9 V lies nearest 2.4 GHz, and the vctrl that
* gives 2.4 GHz on it by interpolation (0.9 V when the sweep does not cross 2.4 GHz).
let target = 2.4e9
let lock_code = 0
let best_error = 1e99
let code = 0
while code < codes
  if swept_full[code]
    let error = abs(full_freqs[code*steps + 7] - target)
    if error < best_error
      let best_error = error
      let lock_code = code
    end
  end
  let code = code + 1
end
let lock_vctrl = 0.9
let step = 0
while step < steps - 1
  let f_low = full_freqs[lock_code*steps + step]
  let f_high = full_freqs[lock_code*steps + step + 1]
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

* LOCKED CODE AT THE TEMPERATURE EXTREMES
* The code is held over temperature, so its full sweep is repeated at -40 and 125 C where the corner
* runs at neither or only one of them. The temperature option is set after the reset, which would
* otherwise take the netlist's own back. These sweeps end past the 1.4 V point, the last that the
* local gain reads.
let corner_temp = @r.xvco.xcoil.rs_p[temp]
let temp_steps = 13
echo "temp_c	code	vctrl_v	freq_hz" > tune_temps.tsv
let step = 0
while step < steps
  let vctrl_v = full_levels[step]
  let freq = full_freqs[lock_code*steps + step]
  echo "$&corner_temp	$&lock_code	$&vctrl_v	$&freq" >> tune_temps.tsv
  let step = step + 1
end
foreach extreme -40 125
  if abs($extreme - corner_temp) > 1
    reset
    option temp = $extreme
    alter vb0 dc = level0
    alter vb1 dc = level1
    alter vb2 dc = level2
    alter vb3 dc = level3
    alter vb4 dc = level4
    alter @vctrl[pwl] = [ $full_pwl ]
    tran 8p 123n 0 8p
    let vd = v(outp) - v(outn)
    let step = 0
    while step < temp_steps
      let t_end = 4e-9 + (step + 1)*9e-9
      let t_window = t_end - 1.6e-9
      let vctrl_v = full_levels[step]
      let t_first = 0
      let t_last = 0
      meas tran t_first when vd=0 rise=1 td=$&t_window
      meas tran t_last when vd=0 rise=4 td=$&t_window
      if t_last > t_end
        let t_back = t_first - (t_last - t_first)/2
        let t_first = 0
        let t_last = 0
        meas tran t_first when vd=0 rise=1 td=$&t_back
        meas tran t_last when vd=0 rise=4 td=$&t_back
      end
      let freq = 0
      if t_last > t_first
        if t_last <= t_end
          let freq = 3/(t_last - t_first)
        end
      end
      echo "$extreme	$&lock_code	$&vctrl_v	$&freq" >> tune_temps.tsv
      let step = step + 1
    end
    destroy all
  end
end
option temp = $&corner_temp

* TANK Q AT 2.4 GHZ
* The tank and the coil are driven apart by 1 A differential AC currents at the locked point, so
* the core's negative resistance and the buffer stay out of the figure. The ladder's top is held at the
* follower's output from the sweeps. The tank is driven once at
* its pins and once through its buses from the coil's feed, which gives the Q that the buses cost.
circbyline * tank and coil at the locked point
circbyline .include header.spice
circbyline .include cells.spice
circbyline .include circuits/tank_buses.spice
circbyline vdd vdd 0 $&vdd_level
circbyline vctrl vctrl 0 $&lock_vctrl
circbyline vb4 bank4 0 $&level4
circbyline vb3 bank3 0 $&level3
circbyline vb2 bank2 0 $&level2
circbyline vb1 bank1 0 $&level1
circbyline vb0 bank0 0 $&level0
circbyline vtap vtap 0 $tap_level
circbyline xtank vdd 0 tank_p tank_n vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b tank
circbyline itank tank_n tank_p dc 0 ac 1
circbyline xbuses feed_p feed_n bused_p bused_n tank_buses
circbyline xtank_bused vdd 0 bused_p bused_n vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_bused tank
circbyline ifeed feed_n feed_p dc 0 ac 1
circbyline xcoil coil_p coil_n 0 coil
circbyline icoil coil_n coil_p dc 0 ac 1
circbyline .end
ac lin 1 2.4e9 2.4e9
let tank_g_s = real(1/(v(tank_p) - v(tank_n)))
let tank_b_s = imag(1/(v(tank_p) - v(tank_n)))
let bused_g_s = real(1/(v(feed_p) - v(feed_n)))
let bused_b_s = imag(1/(v(feed_p) - v(feed_n)))
let coil_g_s = real(1/(v(coil_p) - v(coil_n)))
let coil_b_s = imag(1/(v(coil_p) - v(coil_n)))
echo "tank_g_s = $&tank_g_s" >> tank.txt
echo "tank_b_s = $&tank_b_s" >> tank.txt
echo "bused_g_s = $&bused_g_s" >> tank.txt
echo "bused_b_s = $&bused_b_s" >> tank.txt
echo "coil_g_s = $&coil_g_s" >> tank.txt
echo "coil_b_s = $&coil_b_s" >> tank.txt
.endc
.end
