.subckt tank vdd vss outp outn vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b
* FIXED CAPACITANCE
* Two halves of opposite orientation, one top plate on each side, so that outp and outn carry the
* same plate parasitics. The layout draws them from the same size.
xc_fixed_p outp outn sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ with its twin, puts the band search at tt near code 14, mid-bank
xc_fixed_n outn outp sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* SWITCHED BANK
* Binary weights by units, passed to m of the capacitors and the switch, so the drawn bank is an
* array of one cell. An m= on the instance would not reach the kit's devices.
xbit0 outp outn bank0 park vdd vss tank_bit units=1
xbit1 outp outn bank1 park vdd vss tank_bit units=2
xbit2 outp outn bank2 park vdd vss tank_bit units=4
xbit3 outp outn bank3 park vdd vss tank_bit units=8
xbit4 outp outn bank4 park vdd vss tank_bit units=16

* VARACTOR
xsec_a outp outn vctrl tap_a vss vss tank_varactor units=46 $ 115 um2, sets the gain below 0.6 V
xsec_b outp outn vctrl tap_b vss vss tank_varactor units=20 $ 50 um2, sets the chord gain
xsec_c outp outn vctrl vtap tap_d vss tank_varactor units=24 $ 60 um2, sets the gain above 1.2 V

* GATE BIAS LADDER
* Driven at the top by the taps' follower (vtap), which holds tap_b at its reference: taps at 1.45, 0.9
* and 0.45 V over every corner and supply. tap_d holds the top section's diffusions at 0.15 V, so that
* its gate, at 1.45 V plus most of the swing, stays under 1.98 V against them, while the diffusions stay
* below the well at vctrl 0.2 V.
xr_ladder_3 vtap tap_b vss sky130_fd_pr__res_high_po w=2.85 l=5.52
xr_ladder_2 tap_b tap_a vss sky130_fd_pr__res_high_po w=2.85 l=4.29
xr_ladder_1 tap_a tap_d vss sky130_fd_pr__res_high_po w=2.85 l=2.45
xr_ladder_0 tap_d vss vss sky130_fd_pr__res_high_po w=5.73 l=2.45 $ twice the width, so that the contacts do not set the bottom tap

* TAP DECOUPLING
* 10 pF a tap, with the ladder's 0.75 mA, sets a tap time constant of a few ns, so that the varactors'
* charge leaves the taps well above the loop bandwidth.
xc_tap_c vtap vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_tap_b tap_b vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_tap_a tap_a vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_tap_d tap_d vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* PARK LEVEL
* vdd/2 for the off bank switches. It carries leakage only, so a 9 uA divider will do.
xr_park_hi vdd park vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_park_lo park vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xc_park park vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tank

.subckt tank_bit outp outn bit park vdd vss units=1
* An off bit parks both switch nodes at park (near vdd/2), so the swing around them stays
* inside the oxide limit against the grounded gate. An on bit takes the bias node to vss and
* the resistors carry no current in either state.
xc_p outp sw_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m={units} $ unit 71 fF, about 17 MHz step
xc_n outn sw_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m={units}
xms sw_p bit sw_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 m={units} ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series switch, 9 um trades on-resistance for off-state capacitance
xr_p sw_p bias vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm, far above the tank
xr_n sw_n bias vss sky130_fd_pr__res_high_po w=0.35 l=200

* BIAS SELECT
xmp_bias bias bit park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes park when off, leakage only
xmn_bias bias bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tank_bit

.subckt tank_varactor outp outn vctrl tap diff vss units=20
* Accumulation only: wells on vctrl and p+ diffusions (diff) at or near vss, below the gate, so no
* channel can form.
* Gate bias pole: lag = atan(w*R*(Cc+Cv)) - atan(w*R*Cc) with R the gate resistor plus twice the
* tap resistance, because both gates of a section share a tap at loop frequencies.
xc_couple_p outp gate_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF, keeps the series loss of range small
xmv_p diff gate_p diff vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m={units} ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_gate_p gate_p tap vss sky130_fd_pr__res_high_po w=0.69 l=3.0 $ 2 kOhm, trades the bias pole's lag against the tank's Q
xc_couple_n outn gate_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xmv_n diff gate_n diff vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m={units} ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_gate_n gate_n tap vss sky130_fd_pr__res_high_po w=0.69 l=3.0
.ends tank_varactor
