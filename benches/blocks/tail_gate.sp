* Oscillator tail gate from power-up, through the precharge of its filter
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY, BIAS AND PRECHARGE
* As in the taps' bench: the supply ramps in 0.2 us, and tap_pre is high for the 128 cycles of bias
* settling counted from the start of the ramp.
vsup vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
vpd pd 0 0
vpre tap_pre 0 dc 0 pwl(0 0 0.2u {vdd} 1.28u {vdd} 1.281u 0)
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_tap i_tap i_tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CORE WITH ITS OUTPUTS HELD
* The outputs follow the supply to the running oscillator's common mode, so that the tail carries its
* current with its drain where it runs.
vp outp 0 dc {0.69*vdd} pwl(0 0 0.2u {0.69*vdd})
vn outn 0 dc {0.69*vdd} pwl(0 0 0.2u {0.69*vdd})
xcore vdd 0 outp outn i_vco tap_pre lc_core

.control
set noaskquit

* FINAL VALUE
op
let tail_gate_final_v = v(xcore.gate_tail)
print tail_gate_final_v
set gate_final = "$&tail_gate_final_v"

* POWER-UP
* The gate's departure from its final value when the precharge opens, at the first count's start and
* 10.2 us later. The dc values of the supply and tap_pre are zeroed, so that the run starts unpowered.
alter vsup dc = 0
alter vpre dc = 0
alter vp dc = 0
alter vn dc = 0
tran 2n 14u 0 2n
let departure = 1e3 * abs(v(xcore.gate_tail) - $gate_final)
let tail_gate_error_1u28_mv = -1
let tail_gate_error_3u28_mv = -1
let tail_gate_error_13u5_mv = -1
meas tran tail_gate_error_1u28_mv find departure at=1.28u
meas tran tail_gate_error_3u28_mv find departure at=3.28u
meas tran tail_gate_error_13u5_mv find departure at=13.5u
print tail_gate_error_1u28_mv tail_gate_error_3u28_mv tail_gate_error_13u5_mv
.endc
.end
