* tank, extracted by Magic
.subckt cell vdd vss a b g
X0 vss g vss b sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=656.13 ps=5.3868k w=5 l=0.5
X1 vss g vss b sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
X2 vss g vss b sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
X3 b g a vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 as=1.3 ps=9.0 w=9 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1.3 pd=9.0 as=2.61 ps=18.58 w=9 l=0.15
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=1.3 pd=9.0 as=2.61 ps=18.58 w=9 l=0.3
X6 a b sky130_fd_pr__cap_mim_m3_1 l=5.8 w=5.8
X7 a b sky130_fd_pr__cap_mim_m3_1 l=5.8 w=5.8
X8 a vss vss sky130_fd_pr__res_high_po_0p35 l=50
C0 a b 1.2e-16
.ends cell
