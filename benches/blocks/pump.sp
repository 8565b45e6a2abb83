Charge pump block bench
.include header.spice
.include cells.spice
.option method=trap

* SUPPLIES
* The pump under test runs from vddp alone, so that vddp's current is the pump's own.
vddp vddp 0 {vdd}
vddq vddq 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0

* CODE 40
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vlow low 0 0

* PUMP WITH VCTRL HELD
* pump_en comes through 200 ohm with 100 ps edges. It is high for the operating points, and the
* enable transients give it a step at 20 ns.
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en_s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ren en_s en 200
cen en 0 10f
vpre pre 0 0
vs1 s1 0 0
vs0 s0 0 0
vv vctrl 0 0.9
xb1 vddb 0 pd vddb i_cp1 i_amp1 vddb vddb vddb bias
x1 vddp 0 up upb dn dnb vctrl i_cp1 i_amp1 b5 b4 b3 b2 b1 b0 en pre s1 s0 pump

* PUMP IN PRESET ON THE FILTER
* Both pump switches are held off and the preset input steps up at 100 ns.
vpre2 pre2 0 pwl(0 0 100n 0 100.1n {vdd})
vs1b s1b 0 0
vs0b s0b 0 0
xb2 vddb 0 pd vddb i_cp2 i_amp2 vddb vddb vddb bias
x2 vddq 0 low vddq low vddq vctrl2 i_cp2 i_amp2 b5 b4 b3 b2 b1 b0 low pre2 s1b s0b pump
x3 vctrl2 0 lpf
cw2 vctrl2 0 50f
.ic v(vctrl2)=0 v(x3.mid)=0

.control
set noaskquit

* RESULTS KEPT ACROSS ANALYSES
setplot const
let vdd_v = @vddp[dc]
set vd = "$&vdd_v"
let vnow = vdd_v
let sweep = vector(11)*0.1 + 0.4
let iup = sweep*0
let idn = sweep*0
let track = sweep*0
let k = 0
let up_mid = 0
let dn_mid = 0
let mis_corner = 0
let mis_low = 0
let track_corner = 0
let track_low = 0
let power = 0
let up_bit = vector(6)
let dn_bit = vector(6)
let code63 = 0
let disabled = 0
let sink = 0
let source = 0
let enable = vector(2)
let kick = vector(2)
let hold = vector(3)
let hold_error = vector(3)
let settle = vector(3)

* CURRENTS AT CODE 40 OVER VCTRL
* Mismatch at the corner's own supply, then at 1.71 V.
foreach supply 0 1
  if $supply eq 1
    alter vddp dc = 1.71
    alter vddq dc = 1.71
    alter vddb dc = 1.71
    let vnow = 1.71
  end
  alter vup dc = vnow
  alter vupb dc = 0
  dc vv 0.4 1.4 0.1
  let iup = i(vv)
  alter vup dc = 0
  alter vupb dc = vnow
  alter vdn dc = vnow
  alter vdnb dc = 0
  dc vv 0.4 1.4 0.1
  let idn = -i(vv)
  alter vdn dc = 0
  alter vdnb dc = vnow
  dc vv 0.4 1.4 0.1
  let track = v(x1.rep) - v(vctrl)
  if length(track) ne 11
    echo "error: a vctrl sweep did not finish"
    quit 1
  end
  let mismatch = 200*(iup - idn)/(iup + idn)
  echo "supply $&vnow V: vctrl, Iup, Idn, mismatch (%), replica minus vctrl"
  let k = 0
  while k < 11
    let a = sweep[k]
    let b = iup[k]
    let c = idn[k]
    let d = mismatch[k]
    let e = track[k]
    echo $&a $&b $&c $&d $&e
    let k = k + 1
  end
  if $supply eq 0
    let up_mid = iup[5]
    let dn_mid = idn[5]
    let mis_corner = vecmax(abs(mismatch))
    let track_corner = vecmax(abs(track))
  else
    let mis_low = vecmax(abs(mismatch))
    let track_low = vecmax(abs(track))
  end
end
alter vddp dc = vdd_v
alter vddq dc = vdd_v
alter vddb dc = vdd_v
alter vv dc = 0.9

* STATIC POWER AT IDLE
op
let power = -i(vddp)*vdd_v

* LEG CURRENTS AT 0.9 V
* One bit at a time, UP then DN.
alter vb5 dc = 0
alter vb3 dc = 0
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = vdd_v
  alter vup dc = vdd_v
  alter vupb dc = 0
  op
  let up_bit[$bit] = i(vv)
  alter vup dc = 0
  alter vupb dc = vdd_v
  alter vdn dc = vdd_v
  alter vdnb dc = 0
  op
  let dn_bit[$bit] = -i(vv)
  alter vdn dc = 0
  alter vdnb dc = vdd_v
  alter vb$bit dc = 0
end

* CODE 63 AND PUMP_EN LOW
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = vdd_v
end
alter vup dc = vdd_v
alter vupb dc = 0
op
let code63 = i(vv)
alter ven dc = 0
alter @ven[pwl] = [ 0 0 1 0 ]
op
let disabled = i(vv)
alter vup dc = 0
alter vupb dc = vdd_v
alter ven dc = vdd_v
alter @ven[pwl] = [ 0 $vd 1 $vd ]

* REPLICA SINK AND SOURCE
* In preset the buffer holds vdd/2 and vctrl is forced to 1.4 V, then 0.4 V, so the whole
* class-A sink shows, then the output device's reach.
alter vpre dc = vdd_v
alter vv dc = 1.4
op
let sink = -i(vv)
alter vv dc = 0.4
op
let source = i(vv)
alter vpre dc = 0
alter vv dc = 0.9

* ENABLE STEP
* UP held on, then DN, at code 63 and vctrl 0.9 V.
alter @ven[pwl] = [ 0 0 20n 0 20.1n $vd ]
foreach side 0 1
  if $side eq 0
    set name = up
    alter vup dc = vdd_v
    alter vupb dc = 0
  else
    set name = dn
    alter vup dc = 0
    alter vupb dc = vdd_v
    alter vdn dc = vdd_v
    alter vdnb dc = 0
  end
  tran 20p 80n
  let iout = abs(i(vv))
  let i90 = 0.9*iout[length(iout)-1]
  let half = vdd_v/2
  let t_on = -1
  meas tran t_on trig v(en) val=$&half rise=1 targ iout val=$&i90 rise=1
  if t_on < 0
    echo "error: the $name current never reached 90 % after enable"
    quit 1
  end
  let enable[$side] = t_on
  * The largest departure from the current at the end, from 2 ns after enable on, in percent. A kick
  * on the shared mirror gates shows here, as it decays over tens of ns.
  let held = iout[length(iout)-1]
  let dev = abs(iout/held - 1)*100
  let dev_max = -1
  meas tran dev_max max dev from=22.1n to=80n
  let kick[$side] = dev_max
end
alter vdn dc = 0
alter vdnb dc = vdd_v

* PRESET SETTLING FROM VCTRL = 0
* Each selection settles from 0 V, and the hold voltage is read at 3 us.
foreach sel 01 00 10
  if $sel eq 00
    alter vs1b dc = 0
    alter vs0b dc = 0
    set tag = 2
  end
  if $sel eq 01
    alter vs1b dc = 0
    alter vs0b dc = vdd_v
    set tag = 1
  end
  if $sel eq 10
    alter vs1b dc = vdd_v
    alter vs0b dc = 0
    set tag = 3
  end
  tran 2n 3u
  let vend = v(vctrl2)[length(v(vctrl2))-1]
  let hi = vend + 0.01
  let lo = vend - 0.01
  let t_in = -1
  meas tran t_in trig at=100n targ v(vctrl2) val=$&lo rise=1
  if t_in < 0
    echo "error: preset_sel $sel never came within 10 mV"
    quit 1
  end
  let vpeak = vecmax(v(vctrl2))
  if vpeak > hi
    let t_in = -1
    meas tran t_in trig at=100n targ v(vctrl2) val=$&hi fall=last
    if t_in < 0
      echo "error: preset_sel $sel overshoot never returned within 10 mV"
      quit 1
    end
  end
  let target = ($tag + 1)*vdd_v/6
  let error = vend - target
  let slot = $tag - 1
  let hold[slot] = vend
  let hold_error[slot] = error
  let settle[slot] = t_in
end

* FIGURES
* Printed last, because ngspice's notes on stderr can split a line that is still buffered.
echo "pump_up_code40_a = $&up_mid"
echo "pump_dn_code40_a = $&dn_mid"
echo "pump_up_code63_a = $&code63"
echo "pump_up_disabled_a = $&disabled"
foreach bit 0 1 2 3 4 5
  let a = up_bit[$bit]
  let b = dn_bit[$bit]
  echo "pump_up_b{$bit}_a = $&a"
  echo "pump_dn_b{$bit}_a = $&b"
end
echo "pump_mismatch_max_pct = $&mis_corner"
echo "pump_mismatch_1v71_max_pct = $&mis_low"
echo "replica_track_max_v = $&track_corner"
echo "replica_track_1v71_max_v = $&track_low"
echo "replica_sink_a = $&sink"
echo "replica_source_a = $&source"
echo "pump_power_w = $&power"
let a = enable[0]
let b = enable[1]
echo "pump_enable_up_s = $&a"
echo "pump_enable_dn_s = $&b"
let a = kick[0]
let b = kick[1]
echo "pump_enable_up_kick_pct = $&a"
echo "pump_enable_dn_kick_pct = $&b"
foreach tag 1 2 3
  let slot = $tag - 1
  let a = hold[slot]
  let b = hold_error[slot]
  let c = settle[slot]
  echo "preset_v{$tag}_v = $&a"
  echo "preset_v{$tag}_error_v = $&b"
  echo "preset_v{$tag}_settle_s = $&c"
end
.endc
.end
