.subckt leaf a b m=1
xn a b b b sky130_fd_pr__nfet_01v8 w=2 l=1 m={m} mult={m} $ one finger
.ends leaf

.subckt block a b
xleaf a b leaf m=3
xc a b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr a b b sky130_fd_pr__res_high_po w=1
+ l=10 ; poly
cw a b 10f
.ends block
