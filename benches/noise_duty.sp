* noise_duty: current pulses through the pump's steering switches in lock, and the filter's values
.include header.spice
.include cells.spice
.include lock.spice
.include pump_code.spice
.option method=trap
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

* CLOCKS
* Reference and feedback edges together, as in lock, 50 ps edges through 200 ohm.
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p {5n-50p} 10n)
vfb fb_s 0 pulse(0 {vdd} 2n 50p 50p {5n-50p} 10n)
rref ref_s ref 200
rfb fb_s fb 200
cref ref 0 10f
cfb fb 0 10f

* PFD, PUMP, FILTER AND THE TANK ON VCTRL
* The flip-flops start in their reset state, because their dynamic nodes have no defined
* operating point.
.ic v(xpfd.m_u)={vdd} v(xpfd.m_d)={vdd} v(xpfd.qb_u)={vdd} v(xpfd.qb_d)={vdd}
xpfd vdd 0 ref fb up upb dn dnb pfd
xpump vdd 0 up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 hi lo lo lo pump
xlpf vctrl 0 lpf
ctank vctrl 0 {cvco}
cw vctrl 0 50f
.ic v(vctrl)={vlock} v(xlpf.mid)={vlock}

* FILTER ALONE FOR ITS VALUES
vf filt 0 dc {vlock} ac 1
xfilt filt 0 lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* PULSES
* Three cycles, each switch's drain current, read over the last two.
save ref up dn vctrl vf#branch @m.xpump.xcore.xwup.msky130_fd_pr__pfet_01v8[id] @m.xpump.xcore.xwdn.msky130_fd_pr__nfet_01v8[id]
tran 5p 32n 0 20p
let ref_v = v(ref)
let up_v = v(up)
let dn_v = v(dn)
let vctrl_v = v(vctrl)
let i_up = @m.xpump.xcore.xwup.msky130_fd_pr__pfet_01v8[id]
let i_dn = @m.xpump.xcore.xwdn.msky130_fd_pr__nfet_01v8[id]
let supply_v = ref_v*0 + vdd_level
wrdata duty.txt ref_v up_v dn_v vctrl_v i_up i_dn supply_v
destroy all

* FILTER VALUES
* The admittance at each temperature, as the model bench reads it.
foreach celsius -40 27 125
  option temp=$celsius
  ac dec 4 1k 100meg
  let yr = real(-i(vf))
  let yi = imag(-i(vf))
  let temp_c = yr*0 + $celsius
  wrdata lpf_ac.txt yr yi temp_c
  destroy all
end
.endc
.end
