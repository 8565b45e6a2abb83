* Pump unit current from the bias block times the loop filter's resistor
.include header.spice
.include cells.spice
.include filter_r.spice

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias

* CONSUMERS
* Each pin is held by a diode-connected PMOS as in its block. i_cp returns through a copy of
* the filter resistor, so the drop across it is the unit current times R.
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cp i_cp i_cp top vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr_cp vdd top 0 filter_r

.control
op
let ir_v = v(vdd) - v(top)
print ir_v > ir.txt
.endc
.end
