Oscillator gain around the locked vctrl for the reference spur
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include code.spice
.option method=trap
.csparam vdd_level={vdd} centre_v={vcentre}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE
vb4 bank4 0 {bit4*vdd}
vb3 bank3 0 {bit3*vdd}
vb2 bank2 0 {bit2*vdd}
vb1 bank1 0 {bit1*vdd}
vb0 bank0 0 {bit0*vdd}

* VCTRL STAIRCASE
* The trim points vdd/3 and 2vdd/3 of the logic, and three points 0.1 V apart around the locked
* vctrl that the tuning bench gives at this corner.
* 4 ns of start-up at vdd/3, then 9 ns steps with 0.2 ns edges, each read over its last 1.6 ns as
* in the tuning bench, because the varactor gate bias settles with a time constant of 3 to 6 ns.
vctrl vctrl 0 pwl(0 {vdd/3} 13n {vdd/3} 13.2n {vcentre-0.1} 22n {vcentre-0.1}
+ 22.2n {vcentre} 31n {vcentre} 31.2n {vcentre+0.1} 40n {vcentre+0.1}
+ 40.2n {2*vdd/3} 49n {2*vdd/3})

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco outp outn vco

* BUFFER AND ADC INPUT
* The divider is stood in for by its clock input, as in the tuning bench.
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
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
let levels[1] = centre_v - 0.1
let levels[2] = centre_v
let levels[3] = centre_v + 0.1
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
