.subckt cml2cmos vdd vss inp inn i_buf clk_adc clk_div
* BIAS SINK
* Every stage biases itself, so the bias block's sink only needs a defined load.
Xpb i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, holds the 10 uA sink out of triode

* INPUT AMPLIFIERS
Xa1 vdd vss inp a1 cml2cmos_amp
Xb1 vdd vss inn b1 cml2cmos_amp
Xa2 vdd vss a1 a2 cml2cmos_amp
Xb2 vdd vss b1 b2 cml2cmos_amp

* SLICERS
Xa3 vdd vss a2 a3 cml2cmos_slicer
Xb3 vdd vss b2 b3 cml2cmos_slicer

* DUTY RESTORATION
* Both halves are loaded alike up to the last stage, so each cross-coupled pair pulls the
* complementary edges together.
Xa4 vdd vss a3 a4 cml2cmos_inv m=2 $ fanout 2 from the slicer
Xb4 vdd vss b3 b4 cml2cmos_inv m=2
Xla4 vdd vss a4 b4 cml2cmos_inv m=1 $ half the driver, weak enough for slow slicer edges
Xlb4 vdd vss b4 a4 cml2cmos_inv m=1
Xa5 vdd vss a4 a5 cml2cmos_inv m=3 $ fanout 2 with the latch
Xb5 vdd vss b4 b5 cml2cmos_inv m=3 $ matches a5, keeps both halves loaded alike
Xla5 vdd vss a5 b5 cml2cmos_inv m=1 $ a third of the driver is enough, its inputs are full swing
Xlb5 vdd vss b5 a5 cml2cmos_inv m=1

* OUTPUTS
Xa6 vdd vss a5 clk_adc cml2cmos_inv m=8 $ 170 fF of ADC input and wire, about 1.7 times its own gate
Xb6 vdd vss b5 clk_div cml2cmos_inv m=1 $ first divider stage and 10 fF of wire
.ends cml2cmos

.subckt cml2cmos_amp vdd vss in out
* The feedback resistor holds the gate at the stage's own trip point, so the duty needs no trim.
Xc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about six times the gate, so the tank sees about 5 fF
Xr out g vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 290 kOhm, corner far below the band
Xg vdd vss g out cml2cmos_gain m=2
.ends cml2cmos_amp

.subckt cml2cmos_slicer vdd vss in out
Xc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
Xr out g vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 290 kOhm
Xg vdd vss g out cml2cmos_inv m=1 $ standard devices, so its trip point tracks the stages after it
.ends cml2cmos_slicer

.subckt cml2cmos_gain vdd vss in out m=1
* Low-threshold devices on both sides: at ss, 1.71 V and -40 C the standard thresholds add up to
* nearly the supply, and a standard inverter biased at its trip point carries about 5 uA.
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={m} mult={m} $ minimum length of the low-Vt PMOS
Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={m} mult={m} $ half the PMOS width puts the trip point near vdd/2
.ends cml2cmos_gain

.subckt cml2cmos_inv vdd vss in out m=1
* m is passed on as a parameter because ngspice drops m on an instance whose subcircuit is
* defined ahead of its parent, which is the order of the generated cell file. mult carries the same
* count into the kit's mismatch, which otherwise treats m copies as one small device.
* The NMOS is one 2 um finger rather than four of 0.5 um. The kit scales a short, narrow NMOS's
* threshold mismatch by about 3.6 over its area law (1.8 at 2 um), and that mismatch set the duty's spread.
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 m={m} mult={m} $ 2.2 times the NMOS, sets the output duty between corners
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={m} mult={m} $ unit of the taper
.ends cml2cmos_inv
