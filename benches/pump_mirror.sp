Pump mirror accuracy, each UP and DN output against its code times the reference diode's current
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
* vunit carries the unit current, the reference diode's own, from the pump to the bias sink.
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd vdd i_cp_bias i_amp vdd vdd vdd bias
vunit i_cp i_cp_bias 0

* PUMP CODE AND SIDE
* side at vdd holds UP on and DN off, at 0 the other way round.
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vside side 0 {vdd}
bupb upb 0 v={vdd}-v(side)
bdn dn 0 v={vdd}-v(side)
bdnb dnb 0 v=v(side)
ven pump_en 0 {vdd}
vlow low 0 0

* PUMP WITH VCTRL HELD
x1 vdd 0 side upb dn dnb vctrl i_cp i_amp b5 b4 b3 b2 b1 b0 pump_en low low low pump
vout vctrl 0 0.9

.control
set num_threads=1

* Every bit alone holds each leg to its weight, and code 63 puts the largest current through the
* shared steering switches and the replica's sink, where headroom at the vctrl extremes is least.
let codes = vector(7)
let codes[0] = 1
let codes[1] = 2
let codes[2] = 4
let codes[3] = 8
let codes[4] = 16
let codes[5] = 32
let codes[6] = 63
let up_amps = vector(21)*0
let dn_amps = vector(21)*0
let unit_amps = vector(21)*0
let setting = vector(21)*0

let slot = 0
while slot < 7
  * CODE
  let bits = codes[slot]
  let bit = 0
  while bit < 6
    let level = (bits - 2*floor(bits/2)) * vdd_level
    alter vb$&bit dc = level
    let bits = floor(bits/2)
    let bit = bit + 1
  end

  * UP, THEN DN
  * Each point needs gmin stepping, because of the replica buffer's gain, so the sweeps are kept
  * to the three levels.
  let code = codes[slot]
  alter vside dc = vdd_level
  dc vout 0.4 1.4 0.5
  if length(i(vout)) ne 3
    echo "error: the UP sweep at code $&code did not finish"
    quit 1
  end
  let up_now = i(vout)
  let unit_now = i(vunit)
  let point = 0
  while point < 3
    let index = 3*slot + point
    let up_amps[index] = up_now[point]
    let unit_amps[index] = unit_now[point]
    let setting[index] = code*unit_now[point]
    let point = point + 1
  end
  alter vside dc = 0
  dc vout 0.4 1.4 0.5
  if length(i(vout)) ne 3
    echo "error: the DN sweep at code $&code did not finish"
    quit 1
  end
  let dn_now = -i(vout)
  let point = 0
  while point < 3
    let dn_amps[3*slot + point] = dn_now[point]
    let point = point + 1
  end
  destroy all
  let slot = slot + 1
end

* FIGURES
if vecmin(unit_amps) <= 0 or vecmin(up_amps) <= 0 or vecmin(dn_amps) <= 0
  echo "error: a pump side or the reference carries no current"
  quit 1
end
let up_error = 100*(up_amps/setting - 1)
let dn_error = 100*(dn_amps/setting - 1)
let mismatch = 200*(up_amps - dn_amps)/(up_amps + dn_amps)
let error_max = vecmax(abs(up_error))
if vecmax(abs(dn_error)) > error_max
  let error_max = vecmax(abs(dn_error))
end
let mismatch_max = vecmax(abs(mismatch))
let unit_ua = mean(unit_amps)*1e6
let up_63_ua = up_amps[19]*1e6
let dn_63_ua = dn_amps[19]*1e6
echo "unit_ua = $&unit_ua"
echo "up_63_ua = $&up_63_ua"
echo "dn_63_ua = $&dn_63_ua"
let up_low = vecmin(up_error)
let up_high = vecmax(up_error)
let dn_low = vecmin(dn_error)
let dn_high = vecmax(dn_error)
echo "up_error_min_pct = $&up_low"
echo "up_error_max_pct = $&up_high"
echo "dn_error_min_pct = $&dn_low"
echo "dn_error_max_pct = $&dn_high"
echo "mirror_error_max_pct = $&error_max"
echo "mirror_mismatch_max_pct = $&mismatch_max"
quit 0
.endc
.end
