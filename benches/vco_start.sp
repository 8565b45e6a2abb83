* vco_start: start-up of the oscillator from rest at every code and vctrl, at both temperature extremes
.include header.spice
.include cells.spice
.include circuits/vco.spice

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
* The core's tail current comes from the loop's own bias block. The bias outputs that the pump,
* buffer amplifier and comparators use are held by diode-connected PMOS loads.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE AND VCTRL
vctrl vctrl 0 0.9
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* START-UP KICK
* 1 fC into one side, about 0.2 mV across the tank, stands in for noise. The operating point is
* the balanced state, so without it the core would sit there for the whole run.
ikick 0 outp pulse(0 10u 0.1n 10p 10p 100p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
* The divider is stood in for by its clock input, 5 fF. Its toggling stages doubled the CPU time of
* a point at ss and moved the amplitude by less than 0.01 %, because they reach the tank only
* through the buffer's divider branch.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
let t_kick = 0.1e-9
let t_first = 8e-9
let t_quiet = 16e-9
let t_stop = 200e-9
let t_check = 1e-9

* A let after a run makes a new vector in that run's plot, which destroy all removes. The time of
* the next check must outlive it, so it is element 0 of a vector made before the first run.
let check = vector(2)
echo "temp_c	code	vctrl_v	vdd_v	stop_s	amp_v	amp_before_v	adc_high_v	adc_low_v	start_s" > start.tsv
save outp outn clk_adc

* TEMPERATURE
* Both extremes run at the corner's process and supply, because the tail has the least headroom at
* -40 C and the tank's buses lose the most at 125 C. Each point sets its temperature after the
* reset, which restores the header's .temp.
foreach temp_c -40 125

* The vctrl ends alone are run. Every code's amplitude at 0.9 V lay above both ends at both extremes of
* tt, ss and ff (schematic core, extracted tank, vco_start runs of this core with the 0.9 V column), and
* that column took a third of the CPU.
foreach vctrl_v 0.2 1.6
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

    * Every point starts at rest from its own operating point and runs until its amplitude moves
    * by no more than 1 % between the last two 2 ns windows, checked every nanosecond from 8 ns.
    * The run is paused at each check and resumed, so the transient never repeats. A point stops
    * before 16 ns only while clk_adc swings rail to rail, because a slow start can look flat
    * at a tiny amplitude. The longest run is kept for a starved core. With the regular PMOS pair the
    * tail sat at 28 mV at ss, 1.71 V and -40 C, and code 31 at 0.2 V took about 94 ns to reach 90 % of
    * its amplitude.
    *
    * The start-up also kicks the tail's gate filter (about 200 ns), so the amplitude sinks by
    * another 2 to 5 % over the next few hundred ns, which these windows do not see.
    reset
    option temp=$temp_c
    alter vctrl dc = $vctrl_v
    alter vb0 dc = level[0]
    alter vb1 dc = level[1]
    alter vb2 dc = level[2]
    alter vb3 dc = level[3]
    alter vb4 dc = level[4]
    let check[0] = t_first
    let t_next = t_first

    * Deleting the breakpoints deletes the saves with them, so the saves are given again.
    delete all
    save outp outn clk_adc
    stop when time > $&t_next
    tran 16p $&t_stop 0 16p
    while check[0] > 0
      let t_now = check[0]
      let t_settled = t_now - 2e-9
      let t_before = t_now - 4e-9
      let vd = v(outp) - v(outn)

      * AMPLITUDE, LAST TWO WINDOWS
      let v_max = 0
      let v_min = 0
      meas tran v_max max vd from=$&t_settled to=$&t_now
      meas tran v_min min vd from=$&t_settled to=$&t_now
      let amp = (v_max - v_min)/2
      let v_max = 0
      let v_min = 0
      meas tran v_max max vd from=$&t_before to=$&t_settled
      meas tran v_min min vd from=$&t_before to=$&t_settled
      let amp_before = (v_max - v_min)/2

      * BUFFER OUTPUT
      let adc_high = 0
      let adc_low = vdd_level
      meas tran adc_high max v(clk_adc) from=$&t_settled to=$&t_now
      meas tran adc_low min v(clk_adc) from=$&t_settled to=$&t_now
      let clocks = 0
      if adc_high >= 0.9*vdd_level
        if adc_low <= 0.1*vdd_level
          let clocks = 1
        end
      end

      * START TIME
      * From the kick to the first time vd reaches 90 % of the latest amplitude, -1 where it never does.
      let level_90 = 0.9*amp
      let t_90 = -1
      if amp > 1e-3
        meas tran t_90 when vd=$&level_90 rise=1 td=$&t_kick
      end
      let start = -1
      if t_90 > 0
        let start = t_90 - t_kick
      end

      * A slow start also approaches its amplitude slowly, so a point is read no earlier than one and
      * a half times its start time. A point whose amplitude falls and stays under 10 mV from 16 ns on
      * has not started.
      let done = 0
      if abs(amp - amp_before) <= 0.01*amp
        if t_now - t_kick >= 1.5*start
          if clocks > 0
            let done = 1
          end
          if t_now >= t_quiet
            let done = 1
          end
        end
      end
      if t_now >= t_quiet
        if amp < amp_before
          if amp < 10e-3
            let done = 1
          end
        end
      end
      if t_now >= t_stop - 1e-12
        let done = 1
      end

      if done > 0
        echo "$temp_c	$&code	$vctrl_v	$&vdd_level	$&t_now	$&amp	$&amp_before	$&adc_high	$&adc_low	$&start" >> start.tsv
        let check[0] = 0
      else
        let t_next = t_now + t_check
        delete all
        save outp outn clk_adc
        if t_next < t_stop - 1e-12
          stop when time > $&t_next
        else
          let t_next = t_stop
        end
        let check[0] = t_next
        resume
      end
    end
    destroy all
    let code = code + 1
  end
end
end
.endc
.end
