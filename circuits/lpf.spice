.subckt lpf vctrl vss
Xr vctrl mid vss sky130_fd_pr__res_high_po w=2 l=30.65 $ 5.17 kOhm, a little under 2 MHz of crossover with 400 uA and 150 MHz/V
* C1 STACK
* The m3_2 plate is reversed because both MIMs share met4: mid sits on met4 between vss on met3 and met5.
Xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=143.3 l=143.3 $ half of C1, 41 pF, sized with R for margin on the flat tuning curve
Xc1b vss mid sky130_fd_pr__cap_mim_m3_2 w=143.3 l=143.3 $ other half, same size, plates swapped
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93 $ 0.2 pF; the extracted tank's 3.5 pF on vctrl at 0.9 V is most of C2, the pole 12 to 14 times the zero
.ends
