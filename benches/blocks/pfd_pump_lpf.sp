Phase detector, charge pump and loop filter with a steady phase error
.include header.spice
.include cells.spice
.option method=trap
.param toff=100p

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
icp i_cp 0 10u
iamp i_amp 0 10u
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
ac lin 1 1k 1k
let ctot = imag(-i(vf))/(2*pi*1e3)
ac lin 1 1g 1g
let c2 = imag(-i(vf))/(2*pi*1e9)
let c1 = ac1.ctot - c2
setplot const
let c1 = ac2.c1
let c2 = ac2.c2

tran 10p 122n 0 10p
let vstart = 0
let mstart = 0
let vstop = 0
let mstop = 0
meas tran vstart find v(vctrl) at=31.9n
meas tran mstart find v(x3.mid) at=31.9n
meas tran vstop find v(vctrl) at=121.9n
meas tran mstop find v(x3.mid) at=121.9n
let vmax = 0
let vmin = 0
meas tran vmax max v(vctrl) from=111.9n to=121.9n
meas tran vmin min v(vctrl) from=111.9n to=121.9n
let dv = (vstop - vstart)/9
let dmid = (mstop - mstart)/9
let ripple = vmax - vmin
echo "vctrl step per cycle (V):" $&dv
echo "filter capacitor step per cycle (V):" $&dmid
let charge = const.c1*dmid + const.c2*dv
echo "vctrl ripple over one cycle, peak to peak (V):" $&ripple
echo "charge into the filter per cycle (C):" $&charge
.endc
.end
