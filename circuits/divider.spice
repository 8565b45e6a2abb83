.subckt divider vdd vss ck fb
Xd1 vdd vss ck ck2 div2
Xd2 vdd vss ck2 ck4 div2
Xd3 vdd vss ck4 ck8 div2
Xd4 vdd vss ck8 fb div3

* WIRE LOAD ESTIMATES
Cck2 ck2 vss 10f
Cck4 ck4 vss 10f
Cck8 ck8 vss 10f
Cfb fb vss 10f
.ends
