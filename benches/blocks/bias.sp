* Bias generator testbench
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND POWER-DOWN
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcore vdd vddb 0
vpd pd 0 dc 0 pwl(0 0 6u 0 6.01u {vdd} 10u {vdd} 10.01u 0)

xbias vddb 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias

* CONSUMER LOADS
vm_vco i_vco_d i_vco 0
vm_amp i_amp_d i_amp 0
vm_buf i_buf_d i_buf 0
vm_cmp i_cmp_d i_cmp 0
vm_cp i_cp_d i_cp 0
vm_tap i_tap_d i_tap 0
xl_vco i_vco_d i_vco_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp_d i_amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf_d i_buf_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp_d i_cmp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_tap i_tap_d i_tap_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* i_cp passes through a filter-sized resistor so its drop is I*R
xr_cp vdd cp_s 0 sky130_fd_pr__res_high_po w=1 l=16
xl_cp i_cp_d i_cp_d cp_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
* CORNER OPERATING POINT
op
set tcorner = $temp
let icp_r_corner = v(vdd) - v(cp_s)
set ir_final = "$&icp_r_corner"
set vs_corner = "$&v(vdd)"
let vsupply = v(vdd)
let icp_r = v(vdd) - v(cp_s)
let pcore = vsupply * i(vcore)
let ptotal = -vsupply * i(vsup)
let i_vco = i(vm_vco)
let i_amp = i(vm_amp)
let i_buf = i(vm_buf)
let i_cmp = i(vm_cmp)
let i_cp = i(vm_cp)
let i_tap = i(vm_tap)
print vsupply i_vco i_amp i_buf i_cmp i_cp i_tap
print icp_r pcore ptotal
print v(i_vco_d) v(i_cp_d) v(cp_s) v(xbias.vn) v(xbias.vp) v(xbias.x) v(xbias.y) v(xbias.z) v(xbias.st) v(xbias.nc)

* TEMPERATURE SWEEP
set irs = ( )
foreach tk -40 27 125
  option temp = $tk
  op
  let icp = i(vm_cp)
  let ivco = i(vm_vco)
  let icp_r = v(vdd) - v(cp_s)
  echo "temp $tk  i_vco $&ivco  i_cp $&icp  icp_r $&icp_r"
  set irs = ( $irs $&icp_r )
end
let ir_t = vector(3)
let ir_t[0] = $irs[1]
let ir_t[1] = $irs[2]
let ir_t[2] = $irs[3]
let ir_spread = (vecmax(ir_t) - vecmin(ir_t)) / (vecmax(ir_t) + vecmin(ir_t))
print ir_t ir_spread

* START-UP AND POWER-DOWN
* The supply ramps in 1 us with pd low, pd is raised at 6 us and released at 10 us.
* Trap rings on device charge currents, so currents are averaged over 1 us windows and
* the start-up times are read from the drop across the i_cp resistor.
option temp = $tcorner
tran 10n 15u 0 10n
let ir_t = v(vdd) - v(cp_s)
let ir_thr = 0.9 * $ir_final
let icp_run = 0
let icp_off = 0
let icp_back = 0
let ivco_run = 0
let ivco_off = 0
let ivco_back = 0
let isup_off = 0
let t_up = 0
let t_release = 0
meas tran icp_run avg i(vm_cp) from=4.5u to=5.5u
meas tran ivco_run avg i(vm_vco) from=4.5u to=5.5u
meas tran icp_off avg i(vm_cp) from=8.9u to=9.9u
meas tran ivco_off avg i(vm_vco) from=8.9u to=9.9u
meas tran isup_off avg i(vsup) from=8.9u to=9.9u
meas tran icp_back avg i(vm_cp) from=14u to=15u
meas tran ivco_back avg i(vm_vco) from=14u to=15u
meas tran t_up when ir_t=$&ir_thr rise=1
meas tran t_release when ir_t=$&ir_thr rise=1 from=10u
let t_release = t_release - 10u
let psup_off = -$vs_corner * isup_off
print icp_run ivco_run icp_off ivco_off psup_off icp_back ivco_back t_up t_release
.endc
.end
