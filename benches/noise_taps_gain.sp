* noise_taps_gain: carrier frequency against the varactor taps at the locked point
.include header.spice
.include cells.spice
.include circuits/tank_buses.spice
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

* OSCILLATOR
* The vco's children are placed here as circuits/vco.spice places them, so that a step source can sit
* between the follower's feedback input and tap_b.
xcore vdd 0 outp outn i_vco tap_pre lc_core
xcoil outp outn 0 coil
xbuses outp outn tank_p tank_n tank_buses
xtank vdd 0 tank_p tank_n vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b tank
xtaps vdd 0 i_tap tap_pre vtap tap_fb tapref
* The precharge is closed for the operating point and the first nanosecond, so that a transient fallback
* of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* TAP STEPS
* After 60 ns of start-up, nine windows of 70 ns: the odd ones each apply one step, the even ones none,
* so that each step is read against the mean of its neighbours and the oscillator's slow drift cancels.
* The follower takes about 20 ns to settle, so the windows are long.
* The series step lowers every tap by the ladder's ratio. The currents into tap_b, tap_a and tap_d move
* the taps in other proportions, because the follower holds tap_b.
vstep tap_fb tap_b pwl(0 0 130n 0 131n 10m 200n 10m 201n 0)
vsel_b sel_b 0 pwl(0 0 270n 0 271n 1 340n 1 341n 0)
vsel_a sel_a 0 pwl(0 0 410n 0 411n 1 480n 1 481n 0)
vsel_d sel_d 0 pwl(0 0 550n 0 551n 1 620n 1 621n 0)
ginject_b 0 tap_b sel_b 0 30u
ginject_a 0 xtank.tap_a sel_a 0 20u
ginject_d 0 xtank.tap_d sel_d 0 20u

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
save outp outn vtap tap_b tap_fb xtank.tap_a xtank.tap_d sel_b sel_a sel_d
tran 8.333p 690n 100n 8.333p
let vd = v(outp) - v(outn)
let vtap_v = v(vtap)
let tap_b_v = v(tap_b)
let tap_a_v = v(xtank.tap_a)
let tap_d_v = v(xtank.tap_d)
let step_v = v(tap_fb) - v(tap_b)
let sel_b_v = v(sel_b)
let sel_a_v = v(sel_a)
let sel_d_v = v(sel_d)
wrdata noise_taps_gain.txt vd vtap_v tap_b_v tap_a_v tap_d_v step_v sel_b_v sel_a_v sel_d_v
.endc
.end
