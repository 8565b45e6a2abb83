Phase detector, charge pump and loop filter with aligned and offset edges, tank on vctrl
.include header.spice
.include cells.spice
.include circuits/tank_buses.spice
.option method=trap
.param toff=0 feedback_low=0 reference_low=0
.csparam vdd_level={vdd}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd vdd i_cp i_amp vdd vdd i_tap bias
vhi hi 0 {vdd}
vlo lo 0 0

* CLOCKS
* The feedback edge lags the reference by toff, 50 ps edges through 200 ohm. A clock held low
* leaves the other side of the pump on from its first edge, for the held currents.
vref ref_s 0 pulse(0 {vdd*(1-reference_low)} 2n 50p 50p {5n-50p} 10n)
vfb fb_s 0 pulse(0 {vdd*(1-feedback_low)} {2n+toff} 50p 50p {5n-50p} 10n)
rref ref_s ref 200
rfb fb_s fb 200
cref ref 0 10f
cfb fb 0 10f

* PFD, PUMP AT CODE 40 AND FILTER
* The flip-flops start in their reset state, because their dynamic nodes have no defined
* operating point. vmeter carries the whole pump current into vctrl.
.ic v(x1.m_u)={vdd} v(x1.m_d)={vdd} v(x1.qb_u)={vdd} v(x1.qb_d)={vdd}
x1 vdd 0 ref fb up upb dn dnb pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
x2 vdd 0 up upb dn dnb pump_out i_cp i_amp hi lo hi lo lo lo hi lo lo lo pump
vmeter pump_out vctrl 0
x3 vctrl 0 lpf
cw vctrl 0 50f
.ic v(vctrl)={vdd/2} v(x3.mid)={vdd/2}

* TANK ON VCTRL
* The drawn tank's extracted netlist, with its outputs held at vdd/2 as the AC ground that they are
* at loop frequencies. Its accumulation varactors and wells then load vctrl at this corner's own
* bias. Without the carrier's swing they give 4 to 8 % less than the running oscillator at tt.
vout_p out_p 0 {vdd/2}
vout_n out_n 0 {vdd/2}
vtank vctrl tank_v 0
xbuses out_p out_n pin_p pin_n tank_buses
xtank vdd 0 pin_p pin_n tank_v lo lo lo lo lo vtap tap_b tank
xtaps vdd 0 i_tap lo vtap tap_b tapref

* VCTRL HOLD
* 1 ohm for the capacitance and the held currents, 1 GOhm otherwise.
vhold held 0 dc {vdd/2} ac 1
rhold held vctrl 1e9

.control
set num_threads=1
setplot const
let half = vdd_level/2

* Results outlive destroy all only in vectors made before the first run.
let c_tank = 0
let up = 0
let down = 0
let q_aligned = 0
let q_early = 0
let q_late = 0
let overlap = 0

* TANK CAPACITANCE AT VDD/2
alter rhold = 1
ac lin 1 1meg 1meg
let const.c_tank = imag(i(vtank))/(2*pi*1e6)
destroy all
if c_tank < 1e-12
  echo "error: the tank puts $&c_tank F on vctrl"
  quit 1
end

* HELD CURRENTS
* Averaged from 2 to 4 ns after the edge that turns the side on, with vctrl held at vdd/2.
alterparam feedback_low = 1
reset
alter rhold = 1
tran 10p 6n 0 10p
let i_up = 0
meas tran i_up avg i(vmeter) from=4n to=6n
let const.up = i_up
destroy all
alterparam feedback_low = 0
alterparam reference_low = 1
reset
alter rhold = 1
tran 10p 6n 0 10p
let i_dn = 0
meas tran i_dn avg i(vmeter) from=4n to=6n
let const.down = -i_dn
destroy all
alterparam reference_low = 0
if up < 1e-5 or down < 1e-5
  echo "error: UP gives $&up A and DN $&down A"
  quit 1
end
let icp = (up + down)/2

* CHARGE PER CYCLE
* Nine cycles after three to settle, with the feedback 50 ps early, aligned and 50 ps late. The
* window runs between quiet points 0.1 ns ahead of a reference edge. The aligned run also gives the
* reset overlap, the narrower of the UP and DN pulses.
foreach offset -50e-12 0 50e-12
  alterparam toff = $offset
  reset
  tran 10p 122n 0 10p
  if abs(v(vctrl)[0] - const.half) > 0.02
    echo "error: the run with the feedback $offset s late did not start at vdd/2"
    quit 1
  end
  let q = 1
  meas tran q integ i(vmeter) from=31.9n to=121.9n
  if q eq 1
    echo "error: no charge measured with the feedback $offset s late"
    quit 1
  end
  if $offset lt 0
    let const.q_early = q/9
  end
  if $offset gt 0
    let const.q_late = q/9
  end
  if $offset eq 0
    let const.q_aligned = q/9
    let up_width = 0
    let dn_width = 0
    meas tran up_width trig v(up) val=$&const.half td=31.9n rise=1 targ v(up) val=$&const.half td=31.9n fall=1
    meas tran dn_width trig v(dn) val=$&const.half td=31.9n rise=1 targ v(dn) val=$&const.half td=31.9n fall=1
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
let ratio = gain/icp
let c_tank_pf = c_tank*1e12
echo "pump_tank_pf = $&c_tank_pf"
echo "pump_up_a = $&up"
echo "pump_dn_a = $&down"
echo "pump_q0_c = $&q0"
echo "pump_gain_a = $&gain"
echo "pump_gain_ratio = $&ratio"
echo "pump_static_offset_s = $&offset"
echo "reset_overlap_s = $&overlap"
.endc
.end
