.subckt tapref vdd vss i_tap tap_pre vtap tap_fb
* REFERENCE
* The bias block's pump reference current, PTAT plus VGS/R, times a resistor of the same poly is flat over
* process and temperature, about 0.9 V. It is taken at 0.9 V and not at the top tap, because a mirror
* from 1.71 V cannot source into 1.45 V without leaving saturation.
xmp_diode i_tap i_tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 10 uA sink
xmp_ref ref i_tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA, so that the reference's own resistance can precharge the filter
xr_ref ref vss vss sky130_fd_pr__res_high_po w=1 l=54.3 $ 18 kOhm for 0.9 V

* FILTER
* A 7.7 kHz pole, far below the loop bandwidth, keeps the bias block's noise off the taps. The capacitor
* is small and the resistor large, so that the precharge settles in about 0.1 us at ss, where 8 pF left
* 1.5 % at the end of bias settling.
xr_filter ref filt vss sky130_fd_pr__res_xhigh_po w=0.35 l=933 $ 6.9 MOhm with the narrow-line correction
xc_filter filt vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF

* PRECHARGE
* tap_pre is asserted by the controller during bias settling and shorts the filter resistor, so
* the filter settles with the reference's 18 kOhm instead of 6.9 MOhm.
xmp_pre ref tap_pre_b filt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pre ref tap_pre filt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_inv tap_pre_b tap_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_inv tap_pre_b tap_pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FOLLOWER
* Unity gain from the filtered reference to the middle tap (tap_fb). The output stage drives the top of
* the ladder, so the top tap is the reference times the ladder's ratio, 1.45 V.
xmp_bias nbias i_tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 uA
xmn_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_in_p first filt tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 160 um by 1 um at 50 uA, 10 nV/rtHz at 1 MHz
xmn_in_n mirror tap_fb tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_load_n mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_p first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_out vtap first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.75 mA of ladder current with 0.26 V across it at 1.71 V

* COMPENSATION
* The top tap's 10 pF sets the second pole near 300 MHz. Miller compensation with a nulling resistor
* gives 11 to 35 MHz of loop bandwidth and at least 58 degrees over corners, supply and temperature, so
* that the top tap recovers from the varactors' charge within about 15 ns at ss.
xc_comp first comp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF
xr_comp comp vtap vss sky130_fd_pr__res_high_po w=1 l=6 $ 2 kOhm
.ends tapref
