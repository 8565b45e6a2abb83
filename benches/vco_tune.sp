* vco_tune: tuning curves of every code over vctrl
.include header.spice
.include cells.spice
.include circuits/vco.spice

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY, BIAS AND CODE
vdd vdd 0 {vdd}
ibias i_vco 0 10u
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* VCTRL STAIRCASE
* 4 ns start-up at 0.1 V, then 0.2 to 1.6 V in 0.1 V steps of 9 ns with 0.2 ns edges.
* The gate bias settles with a time constant near 2.5 ns, so each point is read over the
* last 1.6 ns of its step.
vctrl vctrl 0 pwl(0 0.1 4n 0.1 4.2n 0.2 13.0n 0.2 13.2n 0.3 22.0n 0.3 22.2n 0.4 31.0n 0.4
+ 31.2n 0.5 40.0n 0.5 40.2n 0.6 49.0n 0.6 49.2n 0.7 58.0n 0.7 58.2n 0.8 67.0n 0.8 67.2n 0.9
+ 76.0n 0.9 76.2n 1.0 85.0n 1.0 85.2n 1.1 94.0n 1.1 94.2n 1.2 103.0n 1.2 103.2n 1.3 112.0n 1.3
+ 112.2n 1.4 121.0n 1.4 121.2n 1.5 130.0n 1.5 130.2n 1.6 139.0n 1.6)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco outp outn vco

* BUFFER INPUT LOAD
cbuf_p outp 0 25f
cbuf_n outn 0 25f

.control
save outp outn vctrl#branch
echo "code	vctrl_v	freq_hz	amp_v	cvctrl_f" > tune.tsv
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
  tran 4p 140n 0 4p
  let vd = v(outp) - v(outn)

  let step = 0
  while step < 15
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
    let step = step + 1
  end
  destroy all
  let code = code + 1
end
.endc
.end
