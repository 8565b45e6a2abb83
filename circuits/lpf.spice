.subckt lpf vctrl vss
Xr vctrl mid vss sky130_fd_pr__res_high_po w=2 l=31.6 $ 5.33 kOhm, wide for matching
Xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=118.91 l=118.91 $ half of C1, 28.35 pF
Xc1b mid vss sky130_fd_pr__cap_mim_m3_2 w=118.91 l=118.91 $ half of C1, stacked over the first
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33.61 l=33.61 $ 2.28 pF, the rest of C2 is the varactor
.ends
