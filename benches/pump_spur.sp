Reference spur of the phase detector, pump and filter locked at their static offset
.include header.spice
.include cells.spice
.include operating.spice
.option method=trap

* TANK ON VCTRL
* A MIM of the capacitance that the oscillator puts on vctrl at the locked point, sized from the
* kit's own density and edge so that it holds that value at every corner.
.param tank_side={sqrt(c_tank/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
.csparam vdd_level={vdd} lock_v={v_lock}

* SUPPLIES AND BIAS
* The sine on vdd has no amplitude until the supply ripple run.
vdd vdd 0 dc {vdd} sin({vdd} 0 100meg 0 0 0)
vpd pd 0 0
xbias vdd 0 pd vdd i_cp i_amp vdd i_cmp vdd bias
vhi hi 0 {vdd}
vlo lo 0 0

* PUMP CODE
vb5 b5 0 {i5*vdd}
vb4 b4 0 {i4*vdd}
vb3 b3 0 {i3*vdd}
vb2 b2 0 {i2*vdd}
vb1 b1 0 {i1*vdd}
vb0 b0 0 {i0*vdd}

* CLOCKS
* 100 MHz through 200 ohm with 50 ps edges, rising at 5.5 ns and every 10 ns after. The control
* block moves the feedback edge.
vref ref_s 0 pulse({vdd} 0 0.5n 50p 50p 4.95n 10n)
vfb fb_s 0 pulse({vdd} 0 0.5n 50p 50p 4.95n 10n)
rref ref_s ref 200
rfb fb_s fb 200
cw_ref ref 0 10f
cw_fb fb 0 10f

* PHASE DETECTOR
* The clocks start high and the nodesets pick the reset state among the operating points. From low
* clocks the only operating point has both outputs high, and the pump dumped about 18 fC on vctrl
* as they reset. Forcing the dynamic nodes with .ic cost 6 CPU seconds of gmin and source stepping
* in every analysis. The control block checks the state at the start of each loop run.
.nodeset v(x1.m_u)={vdd} v(x1.m_d)={vdd} v(x1.qb_u)={vdd} v(x1.qb_d)={vdd}
.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd} v(vctrl)={v_lock} v(x3.mid)={v_lock}
x1 vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* PUMP
* The core is placed without its preset wrapper, whose gates are static in normal operation, and
* its replica loop is closed as in the wrapper. vmeter carries the whole pump current into vctrl.
x2 vdd 0 up upb dn dnb pump_out i_cp i_amp b5 b4 b3 b2 b1 b0 hi lo lo hi vctrl rep rep pump_core
vmeter pump_out vctrl 0

* FILTER, COMPARATORS AND TANK
x3 vctrl 0 lpf
xcmp vdd 0 vctrl i_cmp cmp_lo cmp_hi wincmp
cw_lo cmp_lo 0 5f
cw_hi cmp_hi 0 5f
xtank vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={tank_side} l={tank_side}
cw_vctrl vctrl 0 50f

* VCTRL HOLD
* 1 GOhm sets the operating point at the locked vctrl and passes under 0.01 fC a cycle. An .ic on
* vctrl made every operating point fall back from gmin to source stepping.
vhold held 0 {v_lock}
rhold held vctrl 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
setplot const
let period = 10e-9
let t_first = 5.5e-9

* CHARGE AT ZERO PHASE ERROR AND PUMP GAIN NEAR LOCK
* The feedback 50 ps early, aligned and 50 ps late, each over one cycle after one to settle, at 20 ps
* steps. The charge is read between quiet points 1.5 ns ahead of a reference edge. The first cycle
* after the operating point is up to 15 % off, and the next ones agree within 1 %. The aligned run
* also gives the reset overlap, the narrower of the UP and DN pulses.
let settle = 1
let counted = 1
let q_aligned = 0
let q_early = 0
let q_late = 0
let overlap = 0
let q_start = t_first + settle*period - 1.5e-9
let q_end = q_start + counted*period
let q_stop = q_end + 0.1e-9
foreach offset -50e-12 0 50e-12
  let delay = 0.5e-9 + $offset
  alter @vfb[pulse] = [ $&vdd_level 0 $&delay 50p 50p 4.95n 10n ]
  tran 20p $&const.q_stop 0 20p
  if abs(v(vctrl)[0] - const.lock_v) > 0.02 or v(up)[0] > const.vdd_level/2 or v(dn)[0] > const.vdd_level/2
    echo "error: the run with the feedback $offset s late did not start idle at the locked vctrl"
    quit 1
  end
  let q = 1
  meas tran q integ i(vmeter) from=$&const.q_start to=$&const.q_end
  if q eq 1
    echo "error: no charge measured with the feedback $offset s late"
    quit 1
  end
  if $offset lt 0
    let const.q_early = q/const.counted
  end
  if $offset gt 0
    let const.q_late = q/const.counted
  end
  if $offset eq 0
    let const.q_aligned = q/const.counted
    let half = const.vdd_level/2
    let up_width = 0
    let dn_width = 0
    meas tran up_width trig v(up) val=$&half td=$&const.q_start rise=1 targ v(up) val=$&half td=$&const.q_start fall=1
    meas tran dn_width trig v(dn) val=$&half td=$&const.q_start rise=1 targ v(dn) val=$&half td=$&const.q_start fall=1
    if up_width < 1e-12 or dn_width < 1e-12
      echo "error: no UP or DN pulse measured at aligned edges"
      quit 1
    end
    let const.overlap = up_width
    if dn_width < up_width
      let const.overlap = dn_width
    end
  end
  destroy all
end
let q0 = q_aligned
let gain = (q_late - q_early)/100e-12
if gain < 1e-4
  echo "error: the pump gain from the runs 50 ps early and late is $&gain A"
  quit 1
end
let offset = -q0/gain

* HELD CURRENTS
* One clock is held high, so that its side never sets and the other side stays on from its first
* edge (UP first). vctrl is held at the locked point through 1 ohm, and the current is averaged 2
* to 4 ns after that edge.
let up_held = 0
let dn_held = 0
let held_start = t_first + 2e-9
let held_end = t_first + 4e-9
alter rhold = 1
foreach side 1 0
  if $side eq 1
    alter @vfb[pulse] = [ $&vdd_level $&vdd_level 0.5n 50p 50p 4.95n 10n ]
  else
    alter @vref[pulse] = [ $&vdd_level $&vdd_level 0.5n 50p 50p 4.95n 10n ]
  end
  tran 20p $&const.held_end 0 20p
  let i_held = 0
  meas tran i_held avg i(vmeter) from=$&const.held_start to=$&const.held_end
  if $side eq 1
    let const.up_held = i_held
  else
    let const.dn_held = -i_held
  end
  destroy all
  alter @vfb[pulse] = [ $&vdd_level 0 0.5n 50p 50p 4.95n 10n ]
  alter @vref[pulse] = [ $&vdd_level 0 0.5n 50p 50p 4.95n 10n ]
end
alter rhold = 1e9
if up_held < 1e-6 or dn_held < 1e-6
  echo "error: UP holds $&up_held A and DN $&dn_held A"
  quit 1
end
echo "q0_c = $&q0" > pump_lock.txt
echo "gain_a = $&gain" >> pump_lock.txt
echo "offset_s = $&offset" >> pump_lock.txt
echo "up_a = $&up_held" >> pump_lock.txt
echo "dn_a = $&dn_held" >> pump_lock.txt
echo "overlap_s = $&overlap" >> pump_lock.txt

* LOCKED RUN
* Two cycles to settle, then the judged cycles from a quiet point, written on a 10 ps grid. The run
* takes 20 ps steps as the charge runs do, so that the offset that zeroes their charge also zeroes
* its own.
let judged = 2
let w_start = t_first + 2*period - 1.5e-9
let w_end = w_start + judged*period
let t_stop = w_end + 0.1e-9
let delay = 0.5e-9 + offset
alter @vfb[pulse] = [ $&vdd_level 0 $&delay 50p 50p 4.95n 10n ]
tran 10p $&t_stop 0 20p
if abs(v(vctrl)[0] - const.lock_v) > 0.02 or v(up)[0] > const.vdd_level/2 or v(dn)[0] > const.vdd_level/2
  echo "error: the locked run did not start idle at the locked vctrl"
  quit 1
end
linearize v(vctrl) i(vmeter)
echo "window_start_s = $&const.w_start" >> pump_lock.txt
echo "window_end_s = $&const.w_end" >> pump_lock.txt
wrdata pump_vctrl.txt v(vctrl) i(vmeter)
destroy all

* SUPPLY RIPPLE
* 10 mV at the reference rate on vdd, zero phase at t = 0 as in the oscillator's ripple run, so that
* the two runs' sidebands add with their phases. The ripple moves the charge at zero phase error, so
* the aligned charge is measured again and the lock offset set from it with the gain found above.
* The reference edges meet the ripple at 198 degrees, one phase only. The pump's code and enable
* sources stay steady.
alter @vdd[sin] = [ $&vdd_level 10m 100meg 0 0 0 ]
alter @vfb[pulse] = [ $&vdd_level 0 0.5n 50p 50p 4.95n 10n ]
tran 20p $&const.q_stop 0 20p
if abs(v(vctrl)[0] - const.lock_v) > 0.02 or v(up)[0] > const.vdd_level/2 or v(dn)[0] > const.vdd_level/2
  echo "error: the aligned run with supply ripple did not start idle at the locked vctrl"
  quit 1
end
let q = 1
meas tran q integ i(vmeter) from=$&const.q_start to=$&const.q_end
if q eq 1
  echo "error: no charge measured with supply ripple"
  quit 1
end
let const.q_aligned = q/const.counted
destroy all
let q0 = q_aligned
let offset = -q0/gain
echo "q0_c = $&q0" > supply_lock.txt
echo "gain_a = $&gain" >> supply_lock.txt
echo "offset_s = $&offset" >> supply_lock.txt
let delay = 0.5e-9 + offset
alter @vfb[pulse] = [ $&vdd_level 0 $&delay 50p 50p 4.95n 10n ]
tran 10p $&t_stop 0 20p
if abs(v(vctrl)[0] - const.lock_v) > 0.02 or v(up)[0] > const.vdd_level/2 or v(dn)[0] > const.vdd_level/2
  echo "error: the locked run with supply ripple did not start idle at the locked vctrl"
  quit 1
end
linearize v(vctrl) i(vmeter) v(vdd)
echo "window_start_s = $&const.w_start" >> supply_lock.txt
echo "window_end_s = $&const.w_end" >> supply_lock.txt
wrdata supply_vctrl.txt v(vctrl) i(vmeter) v(vdd)
quit 0
.endc
.end
