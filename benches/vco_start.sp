* vco_start: start-up of the oscillator from rest at every code and vctrl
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
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp bias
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

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco outp outn vco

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
let lengths = vector(3)
let lengths[0] = 16e-9
let lengths[1] = 36e-9
let lengths[2] = 200e-9

* A let after a run makes a new vector in that run's plot, which destroy all removes. The attempt
* count must outlive it, so it is element 0 of a vector made before the first run.
let attempt = vector(2)
echo "code	vctrl_v	vdd_v	stop_s	amp_v	amp_before_v	adc_high_v	adc_low_v	start_s" > start.tsv
save outp outn clk_adc

foreach vctrl_v 0.2 0.9 1.6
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

    * Every point starts at rest from its own operating point. A point whose amplitude still moves
    * by more than 2 % between the last two 2 ns windows is run again for a longer time. The longest
    * run serves the corner crossings: at ss, 1.71 V and -40 C the tail sits at 28 mV at rest, and on
    * the extracted tank code 31 at 0.2 V takes about 94 ns to reach 90 % of its amplitude, which
    * still moves by 3 % at 100 ns.
    *
    * The start-up also kicks the tail's gate filter (about 200 ns), so the amplitude sinks by
    * another 2 to 5 % over the next few hundred ns, which these windows do not see.
    let attempt[0] = 0
    while attempt[0] < 3
      let t_stop = lengths[attempt[0]]
      let t_settled = t_stop - 2e-9
      let t_before = t_stop - 4e-9
      reset
      alter vctrl dc = $vctrl_v
      alter vb0 dc = level[0]
      alter vb1 dc = level[1]
      alter vb2 dc = level[2]
      alter vb3 dc = level[3]
      alter vb4 dc = level[4]
      tran 16p $&t_stop 0 16p
      let vd = v(outp) - v(outn)

      * AMPLITUDE, LAST TWO WINDOWS
      let v_max = 0
      let v_min = 0
      meas tran v_max max vd from=$&t_settled to=$&t_stop
      meas tran v_min min vd from=$&t_settled to=$&t_stop
      let amp = (v_max - v_min)/2
      let v_max = 0
      let v_min = 0
      meas tran v_max max vd from=$&t_before to=$&t_settled
      meas tran v_min min vd from=$&t_before to=$&t_settled
      let amp_before = (v_max - v_min)/2

      * BUFFER OUTPUT
      let adc_high = 0
      let adc_low = vdd_level
      meas tran adc_high max v(clk_adc) from=$&t_settled to=$&t_stop
      meas tran adc_low min v(clk_adc) from=$&t_settled to=$&t_stop

      * START TIME
      * From the kick to the first time vd reaches 90 % of the final amplitude, -1 where it never does.
      let level_90 = 0.9*amp
      let t_90 = -1
      if amp > 1e-3
        meas tran t_90 when vd=$&level_90 rise=1 td=$&t_kick
      end
      let start = -1
      if t_90 > 0
        let start = t_90 - t_kick
      end

      * A point whose amplitude falls and stays under 10 mV has not started, and is not run again.
      let moved = abs(amp - amp_before)
      let again = 0
      if moved > 0.02*amp
        let again = 1
      end
      if amp < amp_before
        if amp < 10e-3
          let again = 0
        end
      end
      if again > 0
        let attempt[0] = attempt[0] + 1
      else
        let attempt[0] = 3
      end
      if attempt[0] > 2
        echo "$&code	$vctrl_v	$&vdd_level	$&t_stop	$&amp	$&amp_before	$&adc_high	$&adc_low	$&start" >> start.tsv
      end
      destroy all
    end
    let code = code + 1
  end
end
.endc
.end
