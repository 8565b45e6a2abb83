Phase detector, charge pump and loop filter with aligned and offset edges
.include header.spice
.include cells.spice
.option method=trap
.param toff=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd vdd i_cp i_amp vdd vdd bias
vhi hi 0 {vdd}
vlo lo 0 0

* CLOCKS
* The feedback edge lags the reference by toff, 50 ps edges through 200 ohm.
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p {5n-50p} 10n)
vfb fb_s 0 pulse(0 {vdd} {2n+toff} 50p 50p {5n-50p} 10n)
rref ref_s ref 200
rfb fb_s fb 200
cref ref 0 10f
cfb fb 0 10f

* PFD, PUMP AT CODE 40 AND FILTER
* The flip-flops start in their reset state, because their dynamic nodes have no defined
* operating point.
.ic v(x1.m_u)={vdd} v(x1.m_d)={vdd} v(x1.qb_u)={vdd} v(x1.qb_d)={vdd}
x1 vdd 0 ref fb up upb dn dnb pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
x2 vdd 0 up upb dn dnb vctrl i_cp i_amp hi lo hi lo lo lo hi lo lo lo pump
x3 vctrl 0 lpf
cw vctrl 0 50f
.ic v(vctrl)=0.9 v(x3.mid)=0.9

* FILTER ALONE FOR ITS CAPACITANCES
vf filt 0 dc 0.9 ac 1
x4 filt 0 lpf

.control
set noaskquit

* FILTER VALUES
* C1 plus C2 from the susceptance at 1 kHz, C2 from the susceptance at 1 GHz, with the wire on vctrl.
setplot const
let c1 = 0
let c2 = 0
let charge = vector(2)
let k = 0
ac lin 1 1k 1k
let ctot = imag(-i(vf))/(2*pi*1e3)
ac lin 1 1g 1g
let c2 = imag(-i(vf))/(2*pi*1e9) + 50e-15
let c1 = ac1.ctot - imag(-i(vf))/(2*pi*1e9)

* CHARGE PER CYCLE
* Nine cycles after three to settle, aligned edges first, then the feedback 100 ps late.
foreach offset 0 100e-12
  alterparam toff = $offset
  reset
  tran 10p 122n 0 10p
  linearize v(vctrl) v(x3.mid)
  let vctrl_lin = v(vctrl)
  let mid_lin = v(x3.mid)
  if length(mid_lin) < 12191
    echo "error: the transient stopped early"
    quit 1
  end
  let charge[k] = (c1*(mid_lin[12190] - mid_lin[3190]) + c2*(vctrl_lin[12190] - vctrl_lin[3190]))/9
  let k = k + 1
end
let q0 = charge[0]
let gain = (charge[1] - charge[0])/100e-12
if gain < 1e-4
  echo "error: the pump gain from the 100 ps run is $&gain A"
  quit 1
end
let offset = -q0/gain
echo "pump_q0_c = $&q0"
echo "pump_gain_a = $&gain"
echo "pump_static_offset_s = $&offset"
.endc
.end
