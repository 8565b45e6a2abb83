.subckt lpf vctrl vss
Xr vctrl mid vss sky130_fd_pr__res_high_po w=2 l=31.6 $ 5.33 kOhm, 2 MHz crossover with 400 uA and 150 MHz/V
* C1 STACK
* The m3_2 plate is reversed because both MIMs share met4: mid sits on met4 between vss on met3 and met5.
Xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=118.91 l=118.91 $ half of C1, 28.35 pF, zero at 2 MHz / 3.8
Xc1b vss mid sky130_fd_pr__cap_mim_m3_2 w=118.91 l=118.91 $ other half, same size, plates swapped
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=26.97 l=26.97 $ 1.475 pF, with 50 fF of wire and the tank's 2.26 pF at the locked 0.87 V the pole is 16 times the zero
.ends
