* calibration: a fixed transistor-level run that times this machine against the one that set the CPU budget
.include build/calibration/header.spice
.include circuits/bias.spice
.include circuits/lc_core.spice
.include circuits/coil.spice
.include circuits/tank.spice
.include circuits/tapref.spice
.include circuits/vco.spice

.option method=trap

* OSCILLATOR AT THE TYPICAL LOCK POINT
vdd vdd 0 1.8
vpd pd 0 0
vpre tap_pre 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vb4 bank4 0 0
vb3 bank3 0 1.8
vb2 bank2 0 1.8
vb1 bank1 0 0
vb0 bank0 0 1.8
vctrl vctrl 0 0.9
ikick 0 outp pulse(0 200u 0 10p 10p 200p)
xvco vdd 0 vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn vco

.control
set num_threads=1
tran 8p 480n 0 8p
meas tran cycles trig v(outp) val=0.9 rise=1000 targ v(outp) val=0.9 rise=1100
let frequency_ghz = 100 / cycles / 1e9
echo "calibration_frequency_ghz = $&frequency_ghz"
.endc
.end
