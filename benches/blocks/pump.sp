Charge pump block bench
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
icp i_cp 0 10u
iamp i_amp 0 10u
icp2 i_cp2 0 10u
iamp2 i_amp2 0 10u

* CODE 40
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
ven en 0 {vdd}
vlow low 0 0

* PUMP WITH VCTRL HELD
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpre pre 0 0
vs1 s1 0 0
vs0 s0 0 0
vv vctrl 0 0.9
x1 vdd 0 up upb dn dnb vctrl i_cp i_amp b5 b4 b3 b2 b1 b0 en pre s1 s0 pump

* PUMP IN PRESET ON THE FILTER
* Both pump switches are held off and the preset input steps up at 100 ns.
vdd2 vdd2 0 {vdd}
vpre2 pre2 0 pwl(0 0 100n 0 100.1n {vdd})
vs1b s1b 0 0
vs0b s0b 0 0
x2 vdd2 0 low vdd2 low vdd2 vctrl2 i_cp2 i_amp2 b5 b4 b3 b2 b1 b0 low pre2 s1b s0b pump
x3 vctrl2 0 lpf
.ic v(vctrl2)=0 v(x3.mid)=0

* FILTER ALONE FOR ITS VALUES
vf filt 0 dc 0.9 ac 1
x4 filt 0 lpf

.control
set noaskquit
setplot const
let vdd_v = @vdd[dc]
echo "supply (V):" $&vdd_v

* FILTER VALUES
* C1 plus C2 from the susceptance at 1 kHz, C2 and R from the admittance at 1 GHz.
ac lin 1 1k 1k
let ctot = imag(-i(vf))/(2*pi*1e3)
ac lin 1 1g 1g
let yf = -i(vf)
let c2 = imag(yf)/(2*pi*1e9)
let rf = 1/real(yf)
let c1 = ac1.ctot - c2
echo "filter R (ohm), C1 (F), C2 (F):" $&rf $&c1 $&c2
setplot const

* CURRENTS AT CODE 40
let vlist = vector(11)*0.1 + 0.4
let iup = vlist*0
let idn = vlist*0
let trk = vlist*0
let mis = vlist*0
echo "vctrl (V), Iup (A), Idn (A), mismatch (%), replica minus vctrl (V)"
let k = 0
while k < 11
  let vset = vlist[k]
  alter vv dc = vset
  alter vup dc = vdd_v
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = vdd_v
  op
  let iup[k] = i(vv)
  alter vup dc = 0
  alter vupb dc = vdd_v
  alter vdn dc = vdd_v
  alter vdnb dc = 0
  op
  let idn[k] = -i(vv)
  alter vdn dc = 0
  alter vdnb dc = vdd_v
  op
  let trk[k] = v(x1.rep) - v(vctrl)
  let mis[k] = 200*(iup[k]-idn[k])/(iup[k]+idn[k])
  let a = iup[k]
  let b = idn[k]
  let c = mis[k]
  let d = trk[k]
  echo $&vset $&a $&b $&c $&d
  let k = k + 1
end
let mis_max = vecmax(abs(mis))
let trk_max = vecmax(abs(trk))
let a = iup[5]
let b = idn[5]
echo "code 40 at 0.9 V, Iup and Idn (A):" $&a $&b
echo "largest UP/DN mismatch over 0.4 to 1.4 V (%):" $&mis_max
echo "largest replica tracking error over 0.4 to 1.4 V (V):" $&trk_max

* STATIC POWER AT IDLE
alter vv dc = 0.9
op
let pwr = -i(vdd)*vdd_v
echo "pump supply power at idle, code 40 (W):" $&pwr

* CODES 1 AND 63 AT 0.9 V
alter vup dc = vdd_v
alter vupb dc = 0
alter vb5 dc = 0
alter vb3 dc = 0
alter vb0 dc = vdd_v
op
let iout = i(vv)
echo "UP current at code 1 (A):" $&iout
alter vb5 dc = vdd_v
alter vb4 dc = vdd_v
alter vb3 dc = vdd_v
alter vb2 dc = vdd_v
alter vb1 dc = vdd_v
op
let iout = i(vv)
echo "UP current at code 63 (A):" $&iout
alter ven dc = 0
op
let iout = i(vv)
echo "UP current with pump_en low (A):" $&iout
alter ven dc = vdd_v
alter vpre dc = vdd_v
let vh = vdd_v/2
alter vv dc = vh
op
let iout = i(vv)
echo "current into vctrl held at vdd/2 with preset high, legs off (A):" $&iout

* PRESET SETTLING FROM VCTRL = 0
alter vb4 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
foreach sel 00 01 10
  if $sel eq 00
    alter vs1b dc = 0
    alter vs0b dc = 0
    let frac = 1/2
  end
  if $sel eq 01
    alter vs1b dc = 0
    alter vs0b dc = const.vdd_v
    let frac = 1/3
  end
  if $sel eq 10
    alter vs1b dc = const.vdd_v
    alter vs0b dc = 0
    let frac = 2/3
  end
  set fr = $&frac
  tran 2n 6u
  let target = $fr*v(vdd)[0]
  let hi = target + 0.01
  let lo = target - 0.01
  let t_hi = 0
  let t_lo = 0
  let vpeak = 0
  meas tran vpeak max v(vctrl2)
  meas tran t_lo when v(vctrl2)=$&lo cross=last
  if vpeak > hi
    meas tran t_hi when v(vctrl2)=$&hi cross=last
  end
  let tset = t_lo - 100e-9
  if t_hi > t_lo
    let tset = t_hi - 100e-9
  end
  let vend = v(vctrl2)[length(v(vctrl2))-1]
  echo "preset_sel" $sel "target (V)" $&target "at 6 us (V)" $&vend "settling to 10 mV (s):" $&tset
end
.endc
.end
