.subckt bias vdd vss pd i_vco i_cp i_amp i_buf i_cmp i_tap

* CONSTANT-GM CORE
Xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; W/L 40 keeps 2.5 uA in weak inversion
Xmn2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; eight units of mn1, ln(8) sets the PTAT drop
Xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=90 ; 30 kOhm for 2.5 uA, the same poly as the loop filter resistor
Xmp3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit PMOS, 2.5 uA at about 0.65 V VSG
Xmp4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit PMOS

* START-UP
* st is pulled up while the core is off and the injector sinks current from vp.
* Once running, mns2 holds st near vss and the injector is cut off.
Xmps1 st pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 uA, well below what mns2 sinks
Xmns2 st vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copy of mn1, sinks 2.5 uA
Xmns3 vp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; injector

* PTAT OUTPUT REFERENCE
Xmp10 nr vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit PMOS
Xmn10 nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit output NMOS, long for output resistance

* VGS/R LOOP
* mn6 servoes x until mn5 carries the PTAT current, so r2 carries VGS(mn5)/r2.
Xmp20 y vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit PMOS
Xmn5 y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; moderate inversion, VGS about 0.69 V
Xmn6 z y x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low VGS keeps mp20 saturated at 1.71 V
Xr2 x vss vss sky130_fd_pr__res_high_po w=1 l=248 ; 81 kOhm for 8.6 uA, the same poly as the loop filter resistor
Xmp7 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four units for the VGS/R current

* PUMP REFERENCE
* 1 uA of PTAT current is added to the VGS/R current so that the product with a res_high_po
* resistor is flat over temperature. The PTAT share was fitted at the tt, ss and ff corners.
Xmp11 nc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 of a unit
Xmp21 nc z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copy of mp7
Xmn11 nc nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the output stage

* OUTPUT SINKS
* The oscillator's sink takes one PTAT unit and three units of the pump reference. The mix is
* nearly flat over temperature, 8.6 to 12.2 uA over corners against 7.2 to 14.9 uA for PTAT alone,
* which holds the oscillator's amplitude inside the oxide limit.
Xmo1 i_vco nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one PTAT unit, 2.5 uA
Xmo6 i_vco nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three pump units, 7.5 uA
Xmo2 i_amp nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units, 10 uA
Xmo3 i_buf nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units, 10 uA
Xmo4 i_cmp nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units, 10 uA
Xmo5 i_cp nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 with mn11
Xmo7 i_tap nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; varactor taps' reference, its I*R flat like the pump's

* POWER-DOWN
* y must be pulled low as well, otherwise mn6 conducts from the raised z into x.
Xmpd0 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
Xmnd0 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xmpd1 vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmpd2 z pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmnd1 vn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmnd2 st pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmnd3 nr pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmnd4 nc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmnd5 x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch
Xmnd6 y pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static switch

.ends bias
