* PLL closed loop on transistors from the calibrated codes, with a frequency and a phase error at the start
.include header.spice
.include cells.spice
.include loop_start.spice
.include circuits/vco.spice
.include circuits/divider.spice
.include circuits/pll.spice

* 10 ps steps, 42 a carrier cycle, as in the fit's oscillator decks, so that the fitted and the simulated
* oscillator share the 0.2 % that trapezoidal integration takes off an LC period.
.param tstep=10p
.param phase_error=0.5n
.param calibrate=700n
.param settle=800n
.csparam vdd_cs={vdd}
.csparam tstep_cs={tstep}
.csparam run_cs={run}
.csparam phase_cs={phase_error}
.csparam calibrate_cs={calibrate}
.csparam settle_cs={settle}
.csparam vctrl0_cs={vctrl0}
.csparam fgoal_cs={fgoal}
.csparam kstart_cs={kstart}
.option method=trap

* SUPPLY AND CONTROL LEVELS
* The bank and pump codes are fixed levels here, as the sequencer leaves them after calibration.
* loop_start.spice gives the codes, the start vctrl, the run length from the first reference edge,
* and the model's frequency and slope at the start.
vdd vdd 0 {vdd}
vpd pd 0 0
* tap_pre is held over the oscillator's start, as the controller holds it through bias settling, so that
* the tail gate's filter takes the start-up kick through its precharge.
vtap_pre tap_pre 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vb4 bank4 0 {b4*vdd}
vb3 bank3 0 {b3*vdd}
vb2 bank2 0 {b2*vdd}
vb1 bank1 0 {b1*vdd}
vb0 bank0 0 {b0*vdd}
vi5 icp5 0 {i5*vdd}
vi4 icp4 0 {i4*vdd}
vi3 icp3 0 {i3*vdd}
vi2 icp2 0 {i2*vdd}
vi1 icp1 0 {i1*vdd}
vi0 icp0 0 {i0*vdd}
* The pump is released 1 ns after the first reference edge, which clears the state that the
* phase detector latched from feedback edges before the reference started.
ven pump_en 0 pulse(0 {vdd} 1 50p 50p 1 2)
vpre preset 0 0
vs1 preset_sel1 0 0
vs0 preset_sel0 0 0

* REFERENCE
* 50 ps edges through 200 ohm, held low until the run places the first edge.
vrefsrc refsrc 0 pulse(0 {vdd} 1 50p 50p 4.95n 10n)
rref refsrc ref 200

xpll vdd 0 ref pd tap_pre bank4 bank3 bank2 bank1 bank0 icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset
+ preset_sel1 preset_sel0 clk_adc fb vctrl lo hi pll

* ADC CLOCK INPUT
cadc clk_adc 0 150f

* START
* vctrl and C1 are held at the start voltage, 0.5 % of frequency off the locked vctrl, until the pump
* is released. The hold lets the run move the start while the oscillator keeps running. A balanced tank
* never leaves its operating point, so a 200 ps current pulse into one side starts the oscillator, as
* supply noise would at power-up.
vhold hold 0 {vctrl0}
shold_vctrl hold vctrl 0 pump_en hold
shold_mid hold xpll.xlpf.mid 0 pump_en hold
.model hold sw vt=-0.9 vh=0.1 ron=10 roff=1e12
ikick 0 xpll.outp pulse(0 200u 0 10p 10p 200p)

.control
* The tran, stop and alter commands read variables, not vectors.
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
let half = vdd_cs/2
set half_v = "$&half"
set phase_v = "$&phase_cs"
set calibrate_v = "$&calibrate_cs"
set settle_v = "$&settle_cs"

* START CALIBRATION
* One run from the oscillator's start to the end. The fitted curve and the transistor oscillator differ
* by a few MHz at the same vctrl, so the run pauses after two feedback edges from 700 ns, moves the hold
* along the model's slope until the free-running period gives the model's own frequency error, and goes
* on. Both loops then start the same step away from their own lock.
* The oscillator's start kicks the tail's gate, which the filter's precharge takes back while tap_pre is
* held. In the product the oscillator has run through the whole calibration before the loop closes, so the
* reference starts only after 800 ns, and the varactor bias network has 100 ns to follow the moved hold.
* The run ends at a pause, so the length given to tran is only an upper bound. The saves of the whole
* run are given before it starts.
let tbound = settle_cs + 40e-9 + run_cs
delete all
save ref fb vctrl vdd#branch
save v.xpll.vfeed_bias#branch v.xpll.vfeed_core#branch v.xpll.vfeed_buffer#branch v.xpll.vfeed_divider#branch
save v.xpll.vfeed_pfd#branch v.xpll.vfeed_pump#branch v.xpll.vfeed_comparator#branch
stop when time > $calibrate_v when v(fb) < $half_v
tran $tstep_v $&tbound 0 $tstep_v
delete all
stop when v(fb) > $half_v
resume
delete all
stop when v(fb) < $half_v
resume
delete all
stop when v(fb) > $half_v
resume
let fb_one = 0
let fb_two = 0
meas tran fb_one when v(fb)=$vdd_v/2 rise=1 td=$calibrate_v
meas tran fb_two when v(fb)=$vdd_v/2 rise=2 td=$calibrate_v
if fb_one <= 0 or fb_two <= fb_one
  echo "loop: fewer than two feedback edges in the calibration window"
  quit 1
end
let f_free = 24/(fb_two - fb_one)
let vctrl_moved = vctrl0_cs + (fgoal_cs - f_free)/kstart_cs
print f_free > start.txt
print vctrl_moved >> start.txt
set moved_v = "$&vctrl_moved"
alter vhold dc = $moved_v

* FIRST REFERENCE EDGE
* Placed 0.5 ns behind the first feedback edge after 800 ns. The pump and the hold are released 1 ns
* after it.
delete all
stop when time > $settle_v when v(fb) < $half_v
resume
delete all
stop when v(fb) > $half_v
resume
let first = 0
meas tran first when v(fb)=$vdd_v/2 rise=1 td=$settle_v
if first <= 0
  echo "loop: no feedback edge after the calibration"
  quit 1
end
let tref = first + $phase_v
let tpump = tref + 1e-9
let tstop = tref + run_cs + 5e-9
set tref_v = "$&tref"
set tstop_v = "$&tstop"
set tpump_v = "$&tpump"
echo "feedback edge $&first s, first reference edge $tref_v s, pump on at $tpump_v s"
alter @vrefsrc[pulse] = [ 0 $vdd_v $tref_v 50p 50p 4.95n 10n ]
alter @ven[pulse] = [ 0 $vdd_v $tpump_v 50p 50p 1 2 ]

* CLOSED LOOP
* The run pauses every 100 ns of simulated time to note its progress in loop_progress.txt, and stops
* for good at tstop.
let mark = 100e-9 * (floor(tref / 100e-9) + 1)
echo "" > loop_progress.txt
while mark < $tstop_v
  delete all
  stop when time > $&mark
  resume
  echo "$&mark $tstop_v" >> loop_progress.txt
  let mark = mark + 100e-9
end
delete all
stop when time > $tstop_v
resume

* EDGES
* meas keeps seven digits, 1 ps at 2.5 us, so each offset from its reference edge is measured directly.
* A missing feedback edge leaves the offset at 1 s. print keeps ten digits where echo keeps six.
* Feedback edges are counted from half a period ahead of the first reference edge, so that the free
* running oscillator gives no cycle slips.
let count = floor(($tstop_v - $tref_v) / 10e-9)
let fb_from = $tref_v - 5e-9
echo "" > edges.txt
let k = 1
while k <= count + 3
  let ref_edge = 0
  let fb_offset = 1
  let fb_edge = 0
  if k <= count
    meas tran ref_edge when v(ref)=$vdd_v/2 rise=$&k
    let from = ref_edge - 5e-9
    meas tran fb_offset trig v(ref) val=$vdd_v/2 rise=$&k targ v(fb) val=$vdd_v/2 rise=1 td=$&from
    print ref_edge >> edges.txt
    print fb_offset >> edges.txt
  end
  meas tran fb_edge when v(fb)=$vdd_v/2 rise=$&k td=$&fb_from
  print fb_edge >> edges.txt
  let k = k + 1
end

* VCTRL
* Averaged over each reference cycle from the first reference edge, as the model's step run does.
echo "" > vctrl.txt
let k = 0
while k < count - 1
  let vctrl_v = -1
  let from = $tref_v + k * 10e-9
  let to = from + 10e-9
  meas tran vctrl_v avg v(vctrl) from=$&from to=$&to
  print vctrl_v >> vctrl.txt
  let k = k + 1
end

* LEVELS
let from = $tstop_v - 200e-9
let vctrl_v = 0
let iavg = 0
meas tran vctrl_v avg v(vctrl) from=$&from to=$tstop_v
meas tran iavg avg i(vdd) from=$&from to=$tstop_v
let power_w = -iavg * $vdd_v
print vctrl_v > levels.txt
print power_w >> levels.txt

* SUPPLY CURRENT BY BLOCK
* Over the same 200 ns, from the 0 V source in each block's feed inside the PLL.
echo "" > supply.txt
foreach block bias core buffer divider pfd pump comparator
  let i_$block = 0
  meas tran i_$block avg i(v.xpll.vfeed_$block) from=$&from to=$tstop_v
  print i_$block >> supply.txt
end
let i_total = -iavg
print i_total >> supply.txt
rusage all
.endc
.end
