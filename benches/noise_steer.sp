* noise_steer: capacitance of the pump's steering nodes at the locked point
.include header.spice
.include cells.spice
.include lock.spice
.include pump_code.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOCKED ICP CODE, LEGS STEERED INTO THE REPLICA
vi5 icp5 0 {icp5*vdd}
vi4 icp4 0 {icp4*vdd}
vi3 icp3 0 {icp3*vdd}
vi2 icp2 0 {icp2*vdd}
vi1 icp1 0 {icp1*vdd}
vi0 icp0 0 {icp0*vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xpump vdd 0 up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 hi lo lo lo pump
vhold vctrl 0 {vlock}

* STEERING SWITCHES HELD OFF
* Sources on the switch gates inside the pump open both switches of each pair, so that a source on
* the common node sees its capacitance alone and the legs' current.
vga xpump.xcore.ga_out 0 {vdd}
vgb xpump.xcore.gb_rep 0 {vdd}
vgc xpump.xcore.gc_out 0 0
vgd xpump.xcore.gd_rep 0 0
vsp xpump.xcore.src_p 0 dc {vlock} ac 1
vsn xpump.xcore.src_n 0 dc {vlock} ac 0

.control
set num_threads=1

* SUSCEPTANCE AT 1 GHZ
* Read where a switching edge moves the charge. Below about 100 MHz the nodes read up to four times
* more, through paths far too slow for an edge of 300 ps.
ac lin 1 1g 1g
let cap = imag(-i(vsp))/(2*pi*1e9)
echo "src_p_f = $&cap" > steer.txt
unlet cap
destroy all
alter vsp acmag = 0
alter vsn acmag = 1
ac lin 1 1g 1g
let cap = imag(-i(vsn))/(2*pi*1e9)
echo "src_n_f = $&cap" >> steer.txt
unlet cap
.endc
.end
