* noise_tail_gain: carrier frequency against the tail's gate and current at the locked point
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include lock.spice

.option method=trap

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

* START-UP KICK
ikick 0 outp pulse(0 200u 0 10p 10p 200p)

xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* TAIL STEPS
* The tail's gate is held at its operating point through 1 ohm, so that a step reaches the device at
* once and the gate filter's slow settling from the start-up stays out of the run. After 300 ns, five
* windows of 70 ns: the second lifts the gate by 1 mV and the fourth draws 30 uA more from the tail
* node, each read against the mean of its neighbours so that the oscillator's slow drift cancels.
vsel_g sel_g 0 pwl(0 0 370n 0 371n 1 440n 1 441n 0)
vsel_t sel_t 0 pwl(0 0 510n 0 511n 1 580n 1 581n 0)
vhold base 0 dc 0
egate hold base sel_g 0 1m
rhold hold xvco.xcore.gate_tail 1e12
vdraw xvco.xcore.tail draw 0
gdraw draw 0 sel_t 0 30u

* BUFFER AND ADC INPUT
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* GATE HOLD
* The hold stays open for the operating point and closes at the gate's own voltage.
op
let gate_op = v(xvco.xcore.gate_tail)
alter vhold dc = $&gate_op
alter rhold = 1
destroy all

save outp outn xvco.xcore.gate_tail hold base vdraw#branch
tran 8.333p 650n 200n 8.333p
let vd = v(outp) - v(outn)
let mid_v = (v(outp) + v(outn)) / 2
let gate_v = v(xvco.xcore.gate_tail)
let lift_v = v(hold) - v(base)
let draw_a = i(vdraw)
wrdata noise_tail_gain.txt vd mid_v gate_v lift_v draw_a
.endc
.end
