.subckt block a b
xn a b b b sky130_fd_pr__nfet_01v8 w=two l=1
.ends block
