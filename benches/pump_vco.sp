Band search and oscillator gain around the locked vctrl for the reference spur
.include header.spice
.include cells.spice
.include circuits/vco.spice
.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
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

* VCTRL STAIRCASE
* The trim points vdd/3 and 2vdd/3 of the logic, and three points 0.1 V apart around vdd/2, where
* the band search leaves the locked vctrl within about half a code step.
* 4 ns of start-up at vdd/3, then 9 ns steps with 0.2 ns edges, each read over its last 1.6 ns as
* in the tuning bench, because the varactor gate bias settles with a time constant of 3 to 6 ns.
vctrl vctrl 0 pwl(0 {vdd/3} 13n {vdd/3} 13.2n {vdd/2-0.1} 22n {vdd/2-0.1}
+ 22.2n {vdd/2} 31n {vdd/2} 31.2n {vdd/2+0.1} 40n {vdd/2+0.1}
+ 40.2n {2*vdd/3} 49n {2*vdd/3})

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
* The divider is stood in for by its clock input, as in the tuning bench.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
let target = 2.4e9
let half = vdd_level/2
let weights = vector(5)
let weights[0] = 16
let weights[1] = 8
let weights[2] = 4
let weights[3] = 2
let weights[4] = 1
let short_run = 12e-9
let short_raise = 4.75e6
let short_band = 1.5e6

* BAND SEARCH AT VDD/2
* The sequencer's rule: trial bits from the top, each kept while the frequency is at or above
* 2.4 GHz, then the code against code + 1 (30 for code 31), the second taken only when it is
* strictly nearer. Each code runs from its own operating point, so that its bank switches sit at
* their settled bias.
* The start-up kicks the varactor gates and taps, and the frequency then creeps up with time
* constants of about 5 and 16 ns. Read over three periods ending at 12 ns it lay 4.1 to 5.4 MHz
* below the reading from 41 to 46 ns wherever both ran, over five mismatch samples at tt, ss and
* ff. So a code first runs 12 ns, its reading is raised by 4.75 MHz and trusted to 1.5 MHz either
* way, and only a decision that this band leaves open runs its codes again for 48 ns, read over
* ten periods from 41 ns as in the temperature bench.
* State outlives destroy all only as elements of vectors made before the first run.
let freqs = vector(32)*0
let settled = vector(32)*0
let search = vector(4)*0
echo "code freq_hz estimate_hz run_ns" > search.tsv
save outp outn
let step = 0
while step < 6
  let chosen = search[0]
  if step < 5
    let probe = chosen + weights[step]
    let other = -1
  else
    let probe = chosen
    let other = chosen + 1
    if chosen eq 31
      let other = 30
    end
  end

  let long = 0
  let decided = 0
  while decided eq 0
    * RUN THE CODES THIS DECISION NEEDS
    let slot = 0
    while slot < 2
      let run_code = probe
      if slot eq 1
        let run_code = other
      end
      let needed = 0
      if run_code >= 0
        if freqs[run_code] eq 0
          let needed = 1
        end
        if long eq 1 and settled[run_code] eq 0
          let needed = 1
        end
      end
      if needed eq 1
        let bits = run_code
        let level = vector(5)
        let bit = 0
        while bit < 5
          let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
          let bits = floor(bits/2)
          let bit = bit + 1
        end
        reset
        alter vb0 dc = level[0]
        alter vb1 dc = level[1]
        alter vb2 dc = level[2]
        alter vb3 dc = level[3]
        alter vb4 dc = level[4]
        alter @vctrl[pwl] = [ 0 $&half 50n $&half ]
        if long eq 1
          let t_stop = 48e-9
          let t_read = 41e-9
          let periods = 10
        else
          let t_stop = short_run
          let t_read = t_stop - 2.2e-9
          let periods = 3
        end
        tran 8.333p $&t_stop 0 8.333p
        let vd = v(outp) - v(outn)
        let t_first = 0
        let t_last = 0
        let edge = periods + 1
        meas tran t_first when vd=0 rise=1 td=$&t_read
        meas tran t_last when vd=0 rise=$&edge td=$&t_read
        let freq = 0
        if t_first > t_read
          if t_last > t_first
            let freq = periods/(t_last - t_first)
          end
        end
        if freq eq 0
          echo "error: code $&run_code gave no frequency at vdd/2"
          quit 1
        end
        let estimate = freq + short_raise*(1 - long)
        let freqs[run_code] = estimate
        let settled[run_code] = long
        let run_ns = t_stop*1e9
        echo "$&run_code $&freq $&estimate $&run_ns" >> search.tsv
        destroy all
      end
      let slot = slot + 1
    end

    * DECIDE, OR RUN LONG
    if step < 5
      let f_probe = freqs[probe]
      if settled[probe] eq 1 or abs(f_probe - target) >= short_band
        let decided = 1
        if f_probe >= target
          let search[0] = probe
        end
      end
    else
      let distance = abs(freqs[other] - target) - abs(freqs[probe] - target)
      let open = short_band*(2 - settled[probe] - settled[other])
      if open eq 0 or abs(distance) > open
        let decided = 1
        if distance < 0
          let search[0] = other
        end
      end
    end
    let long = 1
  end
  let step = step + 1
end
let code = search[0]
echo "code = $&code" > code.txt

* GAIN POINTS ON THE CHOSEN CODE
let bits = code
let level = vector(5)
let bit = 0
while bit < 5
  let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
  let bits = floor(bits/2)
  let bit = bit + 1
end
reset
alter vb0 dc = level[0]
alter vb1 dc = level[1]
alter vb2 dc = level[2]
alter vb3 dc = level[3]
alter vb4 dc = level[4]
save outp outn vctrl vctrl#branch

* 50 steps a cycle. Trap lowers every frequency by about 0.13 % (some 18 mV of locked vctrl), which
* leaves the gain as it is. The run goes 1 ns past the last step for its last crossings.
tran 8p 50n 0 8p
let vd = v(outp) - v(outn)
echo "vctrl_v freq_hz amp_v cvctrl_f" > gain.tsv

* ONE ROW A STEP
* cvctrl is the charge drawn from vctrl over the step into the point, between rising crossings so
* that the ripple at twice the carrier cancels. The first point has no step into it and gets -1.
let ends = vector(5)
let ends[0] = 13n
let ends[1] = 22n
let ends[2] = 31n
let ends[3] = 40n
let ends[4] = 49n
let levels = vector(5)
let levels[0] = vdd_level/3
let levels[1] = vdd_level/2 - 0.1
let levels[2] = vdd_level/2
let levels[3] = vdd_level/2 + 0.1
let levels[4] = 2*vdd_level/3
let step = 0
while step < 5
  let t_end = ends[step]
  let t_window = t_end - 1.6e-9
  let vctrl_v = levels[step]

  let t_first = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=$&t_window
  meas tran t_last when vd=0 rise=4 td=$&t_window
  let freq = -1
  if t_first > t_window
    if t_last > t_first
      let freq = 3/(t_last - t_first)
    end
  end

  let v_max = 0
  let v_min = 0
  meas tran v_max max vd from=$&t_window to=$&t_end
  meas tran v_min min vd from=$&t_window to=$&t_end
  let amp = (v_max - v_min)/2

  let cvctrl = -1
  if step > 0
    let t_before = ends[step - 1] - 0.5e-9
    let t_late = t_end - 0.5e-9
    let t_q_start = 0
    let t_q_end = 0
    meas tran t_q_start when vd=0 rise=1 td=$&t_before
    meas tran t_q_end when vd=0 rise=1 td=$&t_late
    if t_q_start > t_before
      if t_q_end > t_late
        let charge = 1
        meas tran charge integ vctrl#branch from=$&t_q_start to=$&t_q_end
        let cvctrl = -charge/(levels[step] - levels[step - 1])
      end
    end
  end

  echo "$&vctrl_v $&freq $&amp $&cvctrl" >> gain.tsv
  let step = step + 1
end
quit 0
.endc
.end
