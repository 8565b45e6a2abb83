* Varactor taps' reference, follower and ladder from power-up
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY, BIAS AND PRECHARGE
* The supply ramps in 0.2 us, and tap_pre is high for the 128 cycles of bias settling counted from the
* start of the ramp, which is earlier than any reset release.
vsup vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
vpd pd 0 0
vpre tap_pre 0 dc 0 pwl(0 0 0.2u {vdd} 1.28u {vdd} 1.281u 0)
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE AND FOLLOWER
* vloop injects in series with the follower's feedback input. The input is a gate and the ladder tap is
* stiff, so -v(tap_b)/v(tap_fb) is the loop gain.
vtapref vdd vdd_tap 0
xref vdd_tap 0 i_tap tap_pre vtap tap_fb tapref
vloop tap_b tap_fb dc 0 ac 0
itest 0 xref.filt dc 0 ac 0

* LADDER AND DECOUPLING
* The tank's own lines. The varactors' charge is left out.
xr_ladder_3 vtap tap_b 0 sky130_fd_pr__res_high_po w=2.85 l=5.52
xr_ladder_2 tap_b tap_a 0 sky130_fd_pr__res_high_po w=2.85 l=4.29
xr_ladder_1 tap_a tap_d 0 sky130_fd_pr__res_high_po w=2.85 l=2.45
xr_ladder_0 tap_d 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.45
xc_tap_c vtap 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_tap_b tap_b 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_tap_a tap_a 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_tap_d tap_d 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.control
set noaskquit

* FINAL VALUES
op
let vsupply = v(vdd)
let ref_final_v = v(xref.filt)
let vtap_final_v = v(vtap)
let tap_b_final_v = v(tap_b)
let tap_a_final_v = v(tap_a)
let tap_d_final_v = v(tap_d)
let tapref_power_mw = 1e3 * vsupply * i(vtapref)
print ref_final_v vtap_final_v tap_b_final_v tap_a_final_v tap_d_final_v tapref_power_mw
set ref_final = "$&ref_final_v"
set vtap_final = "$&vtap_final_v"
set tap_b_final = "$&tap_b_final_v"
set tap_a_final = "$&tap_a_final_v"
set tap_d_final = "$&tap_d_final_v"
set vdd_v = "$&vsupply"

* FOLLOWER LOOP MARGIN
alter vloop acmag = 1
ac dec 20 10 10g
let gain = -v(tap_b) / v(tap_fb)
let gain_mag = abs(gain)
let gain_deg = 180 / pi * cph(gain)
let follower_fc_hz = -1
let follower_pm_deg = -1000
let follower_phase_deg = -1000
meas ac follower_fc_hz when gain_mag=1 fall=1
if follower_fc_hz > 0
  meas ac follower_phase_deg find gain_deg at=$&follower_fc_hz
  let follower_pm_deg = 180 + follower_phase_deg
end
print follower_fc_hz follower_pm_deg

* FILTER VALUES FOR THE MODEL
* The impedance at the filter node at 10 Hz with tap_pre low and high gives the reference's own resistance
* and the filter resistor. Its magnitude at 1 MHz gives the capacitance on the node.
alter vloop acmag = 0
alter itest acmag = 1
ac dec 1 10 1e6
let z_low = abs(v(xref.filt))
alter vpre dc = $vdd_v
ac dec 1 10 1e6
let z_high = abs(v(xref.filt))
alter vpre dc = 0
let top = length(z_high) - 1
let tap_r_source_ohm = ac3.z_high[0]
let tap_r_filter_ohm = ac2.z_low[0] - ac3.z_high[0]
let tap_c_filter_pf = 1e12 * sqrt(1 / ac2.z_low[top]^2 - 1 / ac2.z_low[0]^2) / (2 * pi * 1e6)
print tap_r_source_ohm tap_r_filter_ohm tap_c_filter_pf

* POWER-UP
* Relative error of the ladder's four taps, the largest of them, at the first count's start and 10.2 us
* later. The filter node's own error is printed beside it.
* The dc values of the supply and tap_pre are zeroed, so that the run starts from an unpowered point.
alter itest acmag = 0
alter vsup dc = 0
alter vpre dc = 0
tran 2n 14u 0 2n
let err_vtap = abs(v(vtap) / $vtap_final - 1)
let err_b = abs(v(tap_b) / $tap_b_final - 1)
let err_a = abs(v(tap_a) / $tap_a_final - 1)
let err_d = abs(v(tap_d) / $tap_d_final - 1)
let err_upper = (err_vtap + err_b + abs(err_vtap - err_b)) / 2
let err_lower = (err_a + err_d + abs(err_a - err_d)) / 2
let err_taps = (err_upper + err_lower + abs(err_upper - err_lower)) / 2
let err_ref = abs(v(xref.filt) / $ref_final - 1)
let tap_error_3u28 = -1
let tap_error_13u5 = -1
let ref_error_3u28 = -1
let ref_error_13u5 = -1
meas tran tap_error_3u28 find err_taps at=3.28u
meas tran tap_error_13u5 find err_taps at=13.5u
meas tran ref_error_3u28 find err_ref at=3.28u
meas tran ref_error_13u5 find err_ref at=13.5u
print tap_error_3u28 tap_error_13u5 ref_error_3u28 ref_error_13u5
rusage all
.endc
.end
