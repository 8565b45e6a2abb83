* noise_tail: slow noise of the tail's current and gate at the locked point
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include lock.spice
.include tail_gain.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOCKED CODE AND VCTRL
vb4 bank4 0 {bit4*vdd}
vb3 bank3 0 {bit3*vdd}
vb2 bank2 0 {bit2*vdd}
vb1 bank1 0 {bit1*vdd}
vb0 bank0 0 {bit0*vdd}
vctrl vctrl 0 {vlock}

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
vpre tap_pre 0 0

* BUFFER AND ADC INPUT
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

* HELD TANK NODES
* Both outputs sit at the running oscillator's common mode. Well below the carrier the tail node follows
* them, so the tail device's drain current reaches the held nodes whole: their summed current is the
* tail's short-circuit noise current.
vp outp 0 {mid_v}
vn outn 0 {mid_v}

* CARRIER FREQUENCY FROM THE TAIL
* The tail's current and its gate, each times the carrier's measured pushing, in MHz.
bcarrier_tail carrier_tail 0 v = k_tail*(i(vp) + i(vn))
bcarrier_gate carrier_gate 0 v = k_gate*v(xvco.xcore.gate_tail)

* NOISE INPUT
* .noise needs an input source with an AC value. Its input-referred figures are not used.
vsource source 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
option numdgt=10

* SPECTRA, 1 KHZ TO 100 MHZ
* A .noise on a new output needs the circuit reset first.
noise v(carrier_tail) vsource dec 10 1e3 1e8 1
setplot previous
write tail_current.raw
destroy all
reset
noise v(carrier_gate) vsource dec 10 1e3 1e8 1
setplot previous
write tail_gate.raw
.endc
.end
