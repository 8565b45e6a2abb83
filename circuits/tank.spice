.subckt tank vdd vss outp outn vctrl bank4 bank3 bank2 bank1 bank0
* FIXED CAPACITANCE
xc_fixed outp outn sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ sets the top code near 2.70 GHz

* SWITCHED BANK
* An off bit has both switch nodes pulled to vdd so the switch junctions stay reverse
* biased through the swing. An on bit pulls sw_p low, and the switch pulls sw_n after it.
xc_bank0_p outp sw0_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=1 $ unit 71 fF, about 17 MHz step
xc_bank0_n outn sw0_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=1
xms_bank0 sw0_p bank0 sw0_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 m=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series switch, 9 um per unit trades on-resistance for off-state capacitance
xmd_bank0 sw0_p bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ DC path only, overrides the pull-ups
xr_pull0_p vdd sw0_p vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 9 uA when the bit is on
xr_pull0_n vdd sw0_n vss sky130_fd_pr__res_high_po w=0.35 l=200

xc_bank1_p outp sw1_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=2 $ unit 71 fF, about 17 MHz step
xc_bank1_n outn sw1_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=2
xms_bank1 sw1_p bank1 sw1_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 m=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series switch, 9 um per unit trades on-resistance for off-state capacitance
xmd_bank1 sw1_p bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ DC path only, overrides the pull-ups
xr_pull1_p vdd sw1_p vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 9 uA when the bit is on
xr_pull1_n vdd sw1_n vss sky130_fd_pr__res_high_po w=0.35 l=200

xc_bank2_p outp sw2_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=4 $ unit 71 fF, about 17 MHz step
xc_bank2_n outn sw2_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=4
xms_bank2 sw2_p bank2 sw2_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series switch, 9 um per unit trades on-resistance for off-state capacitance
xmd_bank2 sw2_p bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ DC path only, overrides the pull-ups
xr_pull2_p vdd sw2_p vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 9 uA when the bit is on
xr_pull2_n vdd sw2_n vss sky130_fd_pr__res_high_po w=0.35 l=200

xc_bank3_p outp sw3_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=8 $ unit 71 fF, about 17 MHz step
xc_bank3_n outn sw3_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=8
xms_bank3 sw3_p bank3 sw3_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 m=8 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series switch, 9 um per unit trades on-resistance for off-state capacitance
xmd_bank3 sw3_p bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ DC path only, overrides the pull-ups
xr_pull3_p vdd sw3_p vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 9 uA when the bit is on
xr_pull3_n vdd sw3_n vss sky130_fd_pr__res_high_po w=0.35 l=200

xc_bank4_p outp sw4_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=16 $ unit 71 fF, about 17 MHz step
xc_bank4_n outn sw4_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=16
xms_bank4 sw4_p bank4 sw4_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 m=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series switch, 9 um per unit trades on-resistance for off-state capacitance
xmd_bank4 sw4_p bank4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ DC path only, overrides the pull-ups
xr_pull4_p vdd sw4_p vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, 9 uA when the bit is on
xr_pull4_n vdd sw4_n vss sky130_fd_pr__res_high_po w=0.35 l=200

* VARACTOR
* Three staggered sections in accumulation. Wells sit on vctrl and the p+ diffusions on
* vss, so the diffusions stay reverse biased and no channel can form. Section a is the
* largest because the tank is largest at low vctrl, where each femtofarad moves less.
* Gate bias pole at 2.5 MHz, lag = atan(w*R*(Cc+Cv)) - atan(w*R*Cc), where R is the 670 Ohm
* gate resistor plus twice the tap resistance (both gates of a section share a tap), Cc 1.37 pF:
*   a: R 1.67 kOhm, Cv 1.00 pF in accumulation, 0.55 pF mid-transition, lag 1.5 / 0.8 deg
*   b: R 1.74 kOhm, Cv 0.43 / 0.24 pF, lag 0.7 / 0.4 deg
*   c: R 1.12 kOhm, Cv 0.52 / 0.29 pF, lag 0.5 / 0.3 deg
* Section a exceeds 1 deg only below vctrl 0.3 V, where it is in full accumulation and
* adds little gain. The gate resistors load each side with about 270 Ohm at vctrl 1.6 V,
* which lowers the tank's parallel resistance by about a third at Q 10.
xc_couple_a_p outp gate_a_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_a_p vss gate_a_p vss vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=46 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 115 um2, sets the gain below 0.6 V
xr_gate_a_p gate_a_p tap_a vss sky130_fd_pr__res_high_po w=1.41 l=1.7 $ 670 Ohm, bias pole under 1 deg at 2.5 MHz
xc_couple_a_n outn gate_a_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_a_n vss gate_a_n vss vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=46 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 115 um2, sets the gain below 0.6 V
xr_gate_a_n gate_a_n tap_a vss sky130_fd_pr__res_high_po w=1.41 l=1.7
xc_couple_b_p outp gate_b_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_b_p vss gate_b_p vss vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 um2, sets the chord gain
xr_gate_b_p gate_b_p tap_b vss sky130_fd_pr__res_high_po w=1.41 l=1.7
xc_couple_b_n outn gate_b_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_b_n vss gate_b_n vss vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 um2, sets the chord gain
xr_gate_b_n gate_b_n tap_b vss sky130_fd_pr__res_high_po w=1.41 l=1.7
xc_couple_c_p outp gate_c_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_c_p vss gate_c_p vss vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 um2, sets the gain above 1.2 V
xr_gate_c_p gate_c_p tap_c vss sky130_fd_pr__res_high_po w=1.41 l=1.7
xc_couple_c_n outn gate_c_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_c_n vss gate_c_n vss vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 um2, sets the gain above 1.2 V
xr_gate_c_n gate_c_n tap_c vss sky130_fd_pr__res_high_po w=1.41 l=1.7

* GATE BIAS LADDER
* Taps at 0.6, 1.1 and 1.6 V at 1.8 V. The ladder draws 0.8 mA so that its tap resistance
* stays near 0.5 kOhm and the bias pole stays low.
xr_ladder_3 vdd tap_c vss sky130_fd_pr__res_high_po w=2.85 l=0.94
xr_ladder_2 tap_c tap_b vss sky130_fd_pr__res_high_po w=2.85 l=4.23
xr_ladder_1 tap_b tap_a vss sky130_fd_pr__res_high_po w=2.85 l=4.23
xr_ladder_0 tap_a vss vss sky130_fd_pr__res_high_po w=2.85 l=5.32
.ends tank
