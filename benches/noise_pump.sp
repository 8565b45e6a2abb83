* noise_pump: pump currents and output noise in lock, and the replica buffer's noise
.include header.spice
.include cells.spice
.include lock.spice
.include pump_code.spice
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOCKED ICP CODE
vi5 icp5 0 {icp5*vdd}
vi4 icp4 0 {icp4*vdd}
vi3 icp3 0 {icp3*vdd}
vi2 icp2 0 {icp2*vdd}
vi1 icp1 0 {icp1*vdd}
vi0 icp0 0 {icp0*vdd}

* PFD OUTPUTS
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

xpump vdd 0 up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 hi lo lo lo pump

* HELD VCTRL
* The filter and the tank's capacitance are left out: the held node takes the short-circuit noise current.
vhold vctrl 0 dc {vlock} ac 1
hsense sense 0 vhold 1

* REPLICA NODE BROUGHT OUT
ereplica replica 0 xpump.rep 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* CURRENTS INTO THE HELD VCTRL
* Both legs on, UP alone, DN alone and both off.
op
let current = i(vhold)
echo "both_a = $&current" > pump_dc.txt
unlet current
destroy all
alter vdn dc = 0
alter vdnb dc = $&vdd_level
op
let current = i(vhold)
echo "up_a = $&current" >> pump_dc.txt
unlet current
destroy all
alter vup dc = 0
alter vupb dc = $&vdd_level
alter vdn dc = $&vdd_level
alter vdnb dc = 0
op
let current = i(vhold)
echo "dn_a = $&current" >> pump_dc.txt
unlet current
destroy all
alter vdn dc = 0
alter vdnb dc = $&vdd_level
op
let current = i(vhold)
echo "off_a = $&current" >> pump_dc.txt
unlet current
destroy all

* OUTPUT NOISE, BOTH LEGS ON, THEN BOTH OFF
* The spectra run to 1 GHz so that the wideband floor shows above the slow noise of the mirrors.
alter vup dc = $&vdd_level
alter vupb dc = 0
alter vdn dc = $&vdd_level
alter vdnb dc = 0
noise v(sense) vhold dec 10 1e4 1e9
setplot previous
wrdata pump_on.txt onoise_spectrum
destroy all
alter vup dc = 0
alter vupb dc = $&vdd_level
alter vdn dc = 0
alter vdnb dc = $&vdd_level
noise v(sense) vhold dec 10 1e4 1e9
setplot previous
wrdata pump_off.txt onoise_spectrum
destroy all

* REPLICA NODE WITH THE LEGS STEERED INTO IT
* Sampled at every switching, so its spectrum runs far enough to fold. ngspice stops on a .noise
* with a new output node unless the circuit is reset, and the reset undoes every alter.
reset
alter vup dc = 0
alter vupb dc = $&vdd_level
alter vdn dc = 0
alter vdnb dc = $&vdd_level
noise v(replica) vhold dec 10 1e4 1e10
setplot previous
wrdata replica.txt onoise_spectrum
.endc
.end
