* vco_temp: vctrl for 2.4 GHz at one temperature extreme on the code chosen at the other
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

* CODE
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* VCTRL STAIRCASE
* 0.2 V for 40 ns, then up to 1.6 V in 0.1 V steps of 9 ns with 0.2 ns edges. Each level is read over
* the last 2 ns of its step. After a step the frequency jumps within a cycle and then creeps by
* about 1 MHz more over 40 ns. The band search replaces the staircase with vdd/2.
vctrl vctrl 0 pwl(0 0.2 40n 0.2 40.2n 0.3 49n 0.3 49.2n 0.4 58n 0.4 58.2n 0.5 67n 0.5 67.2n 0.6
+ 76n 0.6 76.2n 0.7 85n 0.7 85.2n 0.8 94n 0.8 94.2n 0.9 103n 0.9 103.2n 1.0 112n 1.0 112.2n 1.1
+ 121n 1.1 121.2n 1.2 130n 1.2 130.2n 1.3 139n 1.3 139.2n 1.4 148n 1.4 148.2n 1.5 157n 1.5
+ 157.2n 1.6 168n 1.6)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER AND ADC INPUT
* The divider is stood in for by its clock input, 5 fF, as in the tuning bench.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
let target = 2.4e9
let half = vdd_level/2
let steps = 15
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let weights = vector(5)
let weights[0] = 16
let weights[1] = 8
let weights[2] = 4
let weights[3] = 2
let weights[4] = 1

* Search state outlives destroy all only as elements of vectors made before the first run. Note
* that vector(n) holds 0 to n-1, not zeros.
let freqs = vector(64)*0
let reads = vector(64)*0
let chosen = vector(2)*0
echo "chosen_c	code	vctrl_v	read_s	freq_hz" > search.tsv
echo "chosen_c	run_c	code	vctrl_v	freq_hz" > sweep.tsv
echo "code	vctrl_v	vtap_v	tap_b_v	tap_a_v	tap_d_v" > sweep_taps.tsv
save outp outn

* TEMPERATURE
* Every run sets its temperature after the reset, which restores the corner's own .temp from the
* header. The two extremes replace the corner's temperature on purpose, and the bias block follows
* them like every other device model.
let side = 0
while side < 2
  let chosen_c = temps[side]
  let run_c = temps[1 - side]

  * BAND SEARCH AT VDD/2
  * The sequencer's rule: trial bits from the top, each kept while the frequency is at or above
  * 2.4 GHz, then the code against code + 1 (30 for code 31), the second taken only when it is
  * strictly nearer. Frequencies are kept by code, so no code runs twice, except that the last two
  * steps run again in full a code that a trial read early.
  let chosen[side] = 0
  let step = 0
  while step < 7
    if step < 5
      let probe = chosen[side] + weights[step]
    else
      let probe = chosen[side]
    end
    if step eq 6
      let probe = chosen[side] + 1
      if chosen[side] eq 31
        let probe = 30
      end
    end
    let index = side*32 + probe
    let run_probe = 0
    if reads[index] eq 0
      let run_probe = 1
    end
    if step >= 5
      if reads[index] < 40e-9
        let run_probe = 1
      end
    end

    if run_probe > 0
      let bits = probe
      let level = vector(5)
      let bit = 0
      while bit < 5
        let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
        let bits = floor(bits/2)
        let bit = bit + 1
      end
      reset
      option temp=$&chosen_c
      alter vb0 dc = level[0]
      alter vb1 dc = level[1]
      alter vb2 dc = level[2]
      alter vb3 dc = level[3]
      alter vb4 dc = level[4]
      alter @vctrl[pwl] = [ 0 $&half 50n $&half ]

      * EARLY READ
      * A trial is paused at 20 ns and ten periods are read from 14 ns. There the frequency is up to
      * 6 MHz below its value at 41 ns and still rising (ss, code 16, -40 C), so a trial more than
      * 30 MHz from 2.4 GHz is decided there and not run on. Deleting the breakpoints deletes the
      * saves with them, so the saves are given again.
      delete all
      save outp outn
      if step < 5
        stop when time > 20n
      end
      tran 8.333p 48n 0 8.333p
      let t_read = 41e-9
      let freq = 0
      if step < 5
        let vd = v(outp) - v(outn)
        let t_first = 0
        let t_last = 0
        meas tran t_first when vd=0 rise=1 td=14n
        meas tran t_last when vd=0 rise=11 td=14n
        if t_last > t_first
          let f_early = 10/(t_last - t_first)
          if abs(f_early - target) > 30e6
            let freq = f_early
            let t_read = 14e-9
          end
        end
        if freq eq 0
          delete all
          save outp outn
          resume
        end
      end

      * The start-up kicks the varactor's gate bias, and the frequency is 25 MHz low 5 ns after the
      * kick (ss, code 10, -40 C). It comes within 2 MHz of its settled value by 40 ns, so ten
      * periods are read from 41 ns.
      if freq eq 0
        let vd = v(outp) - v(outn)
        let t_first = 0
        let t_last = 0
        meas tran t_first when vd=0 rise=1 td=41n
        meas tran t_last when vd=0 rise=11 td=41n
        if t_last > t_first
          let freq = 10/(t_last - t_first)
        end
      end
      let freqs[index] = freq
      let reads[index] = t_read
      echo "$&chosen_c	$&probe	$&half	$&t_read	$&freq" >> search.tsv
      destroy all
    end

    let f_probe = freqs[index]
    if step < 5
      if f_probe >= target
        let chosen[side] = probe
      end
    end
    if step eq 6
      let f_code = freqs[side*32 + chosen[side]]
      if abs(f_probe - target) < abs(f_code - target)
        let chosen[side] = probe
      end
    end
    let step = step + 1
  end

  * SWEEP AT THE OTHER EXTREME
  let code = chosen[side]
  let bits = code
  let level = vector(5)
  let bit = 0
  while bit < 5
    let level[bit] = (bits - 2*floor(bits/2)) * vdd_level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  reset
  option temp=$&run_c
  alter vb0 dc = level[0]
  alter vb1 dc = level[1]
  alter vb2 dc = level[2]
  alter vb3 dc = level[3]
  alter vb4 dc = level[4]

  * No pause of a trial may stop the sweep.
  delete all
  save outp outn xvco.vtap xvco.tap_b xvco.xtank.tap_a xvco.xtank.tap_d
  tran 8.333p 167n 0 8.333p
  let vd = v(outp) - v(outn)
  let tap_c_op = v(xvco.vtap)[0]
  let tap_b_op = v(xvco.tap_b)[0]
  let tap_a_op = v(xvco.xtank.tap_a)[0]
  let tap_d_op = v(xvco.xtank.tap_d)[0]
  echo "$&code	-1	$&tap_c_op	$&tap_b_op	$&tap_a_op	$&tap_d_op" >> sweep_taps.tsv
  let step = 0
  while step < steps
    let t_end = 40e-9 + step*9e-9
    let t_window = t_end - 2e-9
    let vctrl_v = 0.2 + 0.1*step
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=$&t_window
    meas tran t_last when vd=0 rise=4 td=$&t_window
    let freq = 0
    if t_last > t_first
      let freq = 3/(t_last - t_first)
    end
    echo "$&chosen_c	$&run_c	$&code	$&vctrl_v	$&freq" >> sweep.tsv
    let tap_c_avg = 0
    let tap_b_avg = 0
    let tap_a_avg = 0
    let tap_d_avg = 0
    meas tran tap_c_avg avg v(xvco.vtap) from=$&t_window to=$&t_end
    meas tran tap_b_avg avg v(xvco.tap_b) from=$&t_window to=$&t_end
    meas tran tap_a_avg avg v(xvco.xtank.tap_a) from=$&t_window to=$&t_end
    meas tran tap_d_avg avg v(xvco.xtank.tap_d) from=$&t_window to=$&t_end
    echo "$&code	$&vctrl_v	$&tap_c_avg	$&tap_b_avg	$&tap_a_avg	$&tap_d_avg" >> sweep_taps.tsv
    let step = step + 1
  end
  destroy all
  let side = side + 1
end
.endc
.end
