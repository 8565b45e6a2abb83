* Fitted oscillator over every code at the three hold voltages, and its resolved frequency on one code
.include model_run.spice
.include loop_model.sp
.csparam vdd_cs={vdd}
.csparam tstep_cs={tstep}
.csparam tmax_cs={tmax}
.csparam check_code_cs={check_code}
.option method=trap

vtemp temp 0 {temp_c}
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0
vi5 icp5 0 0
vi4 icp4 0 0
vi3 icp3 0 0
vi2 icp2 0 0
vi1 icp1 0 0
vi0 icp0 0 0
vpreset preset 0 1
vsel1 sel1 0 0
vsel0 sel0 0 0
aref ref_d pfd_low
aen pump_en_d enable_low
.model enable_low d_pulldown(load=0)

* CARRIER ITSELF
* A second oscillator on the same vctrl, resolved at the carrier and divided by 24, against which the
* production resolution is checked.
nfull full fout_full vctrl temp bank4 bank3 bank2 bank1 bank0 oscillator prescale=1
afull [full] [full_d] carrier_bridge
afull_divider full_d fb_full_d full_divider
.model full_divider d_fdiv(div_factor=24 high_cycles=12 i_count=0
+ rise_delay={max(div_delay - lead - 1p, 1p)} fall_delay={max(div_delay - lead - 1p, 1p)})

.control
* The models are built into the run folder and loaded before the netlist is read.
pre_osdi osc.osdi
pre_osdi lpf.osdi
set num_threads=1
set vdd_v = "$&vdd_cs"
set tstep_v = "$&tstep_cs"
set tmax_v = "$&tmax_cs"

* CODES
* The preset holds vctrl at each measured tap, as the controller does while it counts.
echo "" > sweep.txt
set code_v = 0
repeat 32
  let code = $code_v
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let volts = (floor(code / weight) - 2 * floor(code / (2 * weight))) * $vdd_v
    alter vb$bit dc = $&volts
  end
  alter vsel1 dc = 0
  alter vsel0 dc = 1
  op
  let hertz = v(fout) * 1e9
  set f1_v = "$&hertz"
  alter vsel0 dc = 0
  op
  let hertz = v(fout) * 1e9
  set f2_v = "$&hertz"
  alter vsel1 dc = 1
  op
  let sweep_f1_hz = $f1_v
  let sweep_f2_hz = $f2_v
  let sweep_f3_hz = v(fout) * 1e9
  let sweep_code = $code_v
  print sweep_code >> sweep.txt
  print sweep_f1_hz >> sweep.txt
  print sweep_f2_hz >> sweep.txt
  print sweep_f3_hz >> sweep.txt
  let next = $code_v + 1
  set code_v = "$&next"
  destroy all
end

* RESOLVED FREQUENCY
* 2 us on one code at the vdd/2 tap with the production step, against the fitted value.
let check = $&check_code_cs
foreach bit 4 3 2 1 0
  let weight = 2^$bit
  let volts = (floor(check / weight) - 2 * floor(check / (2 * weight))) * $vdd_v
  alter vb$bit dc = $&volts
end
alter vsel1 dc = 0
alter vsel0 dc = 0
save fout
tran $tstep_v 2.02u 0 $tmax_v
eprvcd -t 1e-15 fb_d fb_full_d > sweep.vcd
let fitted_hz = -1
meas tran fitted_hz avg v(fout) from=20n to=2.02u
let fitted_hz = fitted_hz * 1e9
print fitted_hz > fitted.txt
rusage all
.endc
.end
