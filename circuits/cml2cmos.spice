.subckt cml2cmos vdd vss inp inn i_buf clk_adc clk_div
* BIAS
Xpb i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit for mirror accuracy
Xpt tail i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA average into the input pair
Xct tail vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ reservoir, the mirror sets only the average current

* INPUT COUPLING
Xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, keeps the tank load small
Xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, keeps the tank load small
Xrp op gp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ self bias, corner far below the band
Xrn on gn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ self bias, corner far below the band

* INPUT PAIR
Xp1 op gp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate for low tank load
Xn1 op gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate for low tank load
Xp2 on gn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate for low tank load
Xn2 on gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate for low tank load

* DUTY RESTORATION
Xp3 a2 op vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough to keep threshold mismatch small
Xn3 a2 op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough to keep threshold mismatch small
Xp4 b2 on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough to keep threshold mismatch small
Xn4 b2 on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough to keep threshold mismatch small
Xp5 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ latch at 0.7 of the driver, pulls the edges together
Xn5 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ latch at 0.7 of the driver, pulls the edges together
Xp6 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ latch at 0.7 of the driver, pulls the edges together
Xn6 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ latch at 0.7 of the driver, pulls the edges together
Xp7 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the latch and the next stage
Xn7 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch and the next stage
Xp8 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the latch and the next stage
Xn8 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch and the next stage
Xp9 a3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ latch at 0.7 of the driver, pulls the edges together
Xn9 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ latch at 0.7 of the driver, pulls the edges together
Xp10 b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ latch at 0.7 of the driver, pulls the edges together
Xn10 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ latch at 0.7 of the driver, pulls the edges together

* ADC TAPER
Xp11 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 2
Xn11 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2
Xp12 a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout 2
Xn12 a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2
Xp13 a6 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fanout 2
Xn13 a6 a5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2
Xp14 clk_adc a6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 2 into 170 fF
Xn14 clk_adc a6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2 into 170 fF

* DIVIDER BRANCH
Xp15 b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same load on b3 as on a3
Xn15 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on b3 as on a3
Xp16 clk_div b4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ first divider stage and wire
Xn16 clk_div b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first divider stage and wire
.ends
