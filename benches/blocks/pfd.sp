Phase-frequency detector block bench
.include header.spice
.include cells.spice
.option method=trap
.param toff=0 ffb=100e6

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd vdd i_cp i_amp vdd vdd vdd bias
vhi hi 0 {vdd}
vlo lo 0 0

* CLOCKS
* The feedback edge sits toff after the reference edge, 50 ps edges through 200 ohm.
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p {5n-50p} 10n)
vfb fb_s 0 pulse(0 {vdd} {2n+toff} 50p 50p {0.5/ffb-50p} {1/ffb})
rref ref_s ref 200
rfb fb_s fb 200
cref ref 0 10f
cfb fb 0 10f

* PFD LOADED BY THE PUMP, CODE 40
* The flip-flops start in their reset state, because their dynamic nodes have no defined
* operating point.
.ic v(x1.m_u)={vdd} v(x1.m_d)={vdd} v(x1.qb_u)={vdd} v(x1.qb_d)={vdd}
x1 vddp 0 ref fb up upb dn dnb pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
vv vctrl 0 0.9
x2 vdd 0 up upb dn dnb vctrl i_cp i_amp hi lo hi lo lo lo hi lo lo lo pump

.control
set noaskquit
let half = @vdd[dc]/2
let reset_width = 0
let up_width = 0
let dn_width = 0
let power = 0
let static_power = 0
echo "offset (s), up width (s), dn width (s), reset pulse (s), up rise to upb fall (s), dn rise to dnb fall (s)"
foreach off 0 100e-12 -100e-12 1e-9 -1e-9
  alterparam toff = $off
  reset
  tran 5p 34n
  let wu = 0
  let wd = 0
  let su = 0
  let sd = 0
  meas tran wu trig v(up) val=$&half td=20n rise=1 targ v(up) val=$&half td=20n fall=1
  meas tran wd trig v(dn) val=$&half td=20n rise=1 targ v(dn) val=$&half td=20n fall=1
  meas tran su trig v(up) val=$&half td=20n rise=1 targ v(upb) val=$&half td=20n fall=1
  meas tran sd trig v(dn) val=$&half td=20n rise=1 targ v(dnb) val=$&half td=20n fall=1
  let rp = wu
  if wd < wu
    let rp = wd
  end
  echo $off $&wu $&wd $&rp $&su $&sd
  if $off eq 0
    let reset_width = rp
    let up_width = wu
    let dn_width = wd
    let ptot = 0
    let pleak = 0
    meas tran ptot avg i(vddp) from=12n to=32n
    meas tran pleak avg i(vddp) from=29n to=31.9n
    let ptot = -ptot*@vddp[dc]
    let pleak = -pleak*@vddp[dc]
    let power = ptot
    let static_power = pleak
  end
end

* FREQUENCY DETECTION
alterparam toff = 0
alterparam ffb = 90e6
reset
tran 20p 202n
let tu = 0
let td = 0
meas tran tu integ v(up) from=2n to=202n
meas tran td integ v(dn) from=2n to=202n
let fu = tu/@vdd[dc]/200e-9
let fd = td/@vdd[dc]/200e-9

* FIGURES
* Printed last, because ngspice's notes on stderr can split a line that is still buffered.
echo "pfd_reset_s = $&reset_width"
echo "pfd_up_width_s = $&up_width"
echo "pfd_dn_width_s = $&dn_width"
echo "pfd_power_w = $&power"
echo "pfd_static_power_w = $&static_power"
echo "pfd_up_fraction_fb90 = $&fu"
echo "pfd_dn_fraction_fb90 = $&fd"

.endc
.end
