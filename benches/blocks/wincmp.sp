* Window comparator testbench
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vctrl sweeps 0.1*vdd to 0.95*vdd in 200 us and back
vctrl vctrl 0 dc {0.5*vdd} pwl(0 {0.1*vdd} 5u {0.1*vdd} 205u {0.95*vdd} 210u {0.95*vdd} 410u {0.1*vdd})
vcmp vdd vdd_cmp 0
xcmp vdd_cmp 0 vctrl i_cmp lo hi wincmp
clo lo 0 5f
chi hi 0 5f

.control
tran 20n 410u 0 20n
let vsupply = v(vdd)[10]
let half = vsupply / 2
let t_hi_rise = 0
let t_hi_fall = 0
let t_lo_fall = 0
let t_lo_rise = 0
meas tran t_hi_rise when v(hi)=$&half rise=1
meas tran t_hi_fall when v(hi)=$&half fall=1
meas tran t_lo_fall when v(lo)=$&half fall=1
meas tran t_lo_rise when v(lo)=$&half rise=1
let hi_up = 0
let hi_dn = 0
let lo_up = 0
let lo_dn = 0
meas tran hi_up find v(vctrl) at=$&t_hi_rise
meas tran hi_dn find v(vctrl) at=$&t_hi_fall
meas tran lo_up find v(vctrl) at=$&t_lo_fall
meas tran lo_dn find v(vctrl) at=$&t_lo_rise
let hi_hyst = hi_up - hi_dn
let lo_hyst = lo_up - lo_dn
let hi_centre = (hi_up + hi_dn) / 2 / vsupply
let lo_centre = (lo_up + lo_dn) / 2 / vsupply
print hi_up hi_dn hi_hyst hi_centre lo_up lo_dn lo_hyst lo_centre
let i_cmp_block = 0
meas tran i_cmp_block avg i(vcmp) from=100u to=110u
let p_cmp_block = vsupply * i_cmp_block
print p_cmp_block

* INPUT STAGES AT THE TRIP POINTS
* Each input device must keep vds above vdsat with vctrl held at its trip point.
set hi_trip = "$&hi_up"
set lo_trip = "$&lo_dn"
alter vctrl dc = $hi_trip
op
let hi_margin_a = @m.xcmp.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcmp.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
let hi_margin_b = @m.xcmp.xmn2b.msky130_fd_pr__nfet_01v8[vds] - @m.xcmp.xmn2b.msky130_fd_pr__nfet_01v8[vdsat]
print hi_margin_a hi_margin_b
alter vctrl dc = $lo_trip
op
let lo_margin_a = @m.xcmp.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcmp.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let lo_margin_b = @m.xcmp.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcmp.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print lo_margin_a lo_margin_b
.endc
.end
