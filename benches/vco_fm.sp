* vco_fm: frequency response from vctrl to the carrier at code 16
.include header.spice
.include cells.spice
.include circuits/vco.spice

.option method=trap
.csparam vdd_level={vdd}

* SUPPLY, BIAS AND CODE
vdd vdd 0 {vdd}
ibias i_vco 0 10u
vb4 bank4 0 {vdd}
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* VCTRL
* The control section sets the offset, amplitude and frequency of this sine before every run.
vctrl vctrl 0 dc 0.97 sin(0.97 0 1meg 0 0 0)

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* BUFFER INPUT LOAD
cbuf_p outp 0 25f
cbuf_n outn 0 25f

.control
save outp outn
let vctrl_v = 0.97
let amplitude = 0.02
let vctrl_phase_deg = 0
let settle = 60e-9
let rates = vector(4)
let rates[1] = 1e6
let rates[2] = 2.5e6
let rates[3] = 4e6
let spans = vector(4)
let spans[0] = 1.02e-6
let spans[1] = 1.02e-6
let spans[2] = 0.82e-6
let spans[3] = 0.52e-6
echo "" > fm.txt

* STATIC POINTS
* Both points share the start-up of the carrier, which cancels in their difference.
let offsets = vector(2)
let offsets[0] = -0.02
let offsets[1] = 0.02
let point = 0
while point < 2
  let static_vctrl_v = vctrl_v + offsets[point]
  alter @vctrl[sin] = [ $&static_vctrl_v 0 1e6 0 0 0 ]
  tran 4p 60n 0 4p
  let vd = v(outp) - v(outn)
  let t_first = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=40n
  meas tran t_last when vd=0 rise=41 td=40n
  let static_freq_hz = 0
  if t_last > t_first
    let static_freq_hz = 40/(t_last - t_first)
  end
  print static_vctrl_v >> fm.txt
  print static_freq_hz >> fm.txt
  destroy all
  let point = point + 1
end

* REFERENCE AND MODULATED RUNS
* The runs step at 8 ps, 50 steps a carrier cycle. Trap's warping at that step is a fixed scale on
* frequency, which leaves the lag alone. Each span holds one or two whole modulation periods and
* a little more, because the fit takes whole periods between the first and last cycle.
* The start-up kicks the core's tail gate, which relaxes over 14 us, so the carrier still drifts
* when the analysis starts. Run 0 holds vctrl still over the same start-up, and its frequency is
* subtracted from the modulated runs.
* A measure keeps only seven digits, which is a picosecond at 2 us. Each edge is therefore
* found as an offset of time from a recent edge, at most nine carrier periods back, and every
* search starts half a period after the last edge, so no edge is skipped or found twice.
let run = 0
while run < 4
  let fm_hz = rates[run]
  let vctrl_amp_v = amplitude
  if run eq 0
    let vctrl_amp_v = 0
  end
  let t_end = settle + spans[run]
  let t_stop = t_end + 1e-9
  alter @vctrl[sin] = [ $&vctrl_v $&vctrl_amp_v $&fm_hz 0 0 0 ]
  tran 8p $&t_stop 0 8p
  let vd = v(outp) - v(outn)
  print fm_hz >> fm.txt
  print vctrl_amp_v >> fm.txt
  print vctrl_phase_deg >> fm.txt

  let t_first = 0
  let t_second = 0
  meas tran t_first when vd=0 rise=1 td=$&settle
  meas tran t_second when vd=0 rise=2 td=$&settle
  let period = t_second - t_first
  let guess = t_first
  let t_next = settle
  let edge = 0
  if period > 0
    let edge = 1
  end
  let base = 0
  while edge > 0
    if guess - base > 8*period
      let base = guess
      let trel = time - base
    end
    let offset = 1
    meas tran offset find trel when vd=0 rise=1 td=$&t_next
    let edge = 0
    if abs(base + offset - guess) < period/4
      let edge = base + offset
      print edge >> fm.txt
      let guess = edge + period
      let t_next = edge + period/2
    end
    if t_next > t_end
      let edge = 0
    end
  end
  destroy all
  let run = run + 1
end
rusage
.endc
.end
