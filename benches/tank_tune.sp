* tank_tune: top of the tuning range with the drawn tank, beside the schematic tank
.include header.spice
.include cells_merged.spice
.include tank_schematic.spice
.include circuits/lc_core.spice
.include circuits/coil.spice
.include circuits/bias.spice
.include circuits/cml2cmos.spice
.include circuits/tank_buses.spice

.option method=trap

* SUPPLY AND CODE
* Code 0 gives the top of the range, so the bank inputs are held at vss.
vdd vdd 0 {vdd}
vpd pd 0 0
vb4 bank4 0 0
vb3 bank3 0 0
vb2 bank2 0 0
vb1 bank1 0 0
vb0 bank0 0 0

* TAP DRIVE
* The tank's own configuration holds no taps' reference and follower, so an ideal source holds vtap at
* the reference's nominal 1.45 V, shared by both tanks, and each ladder sets its own tap_b.
vtap vtap 0 1.45

* VCTRL STAIRCASE
* 4 ns start-up at 0.2 V, then 0.3 to 1.5 V in 0.1 V steps of 9 ns with 0.2 ns edges. Each point is
* read over the last 1.6 ns of its step, after the gate bias has settled.
vctrl vctrl 0 pwl(0 0.2 4n 0.2 4.2n 0.3 13.0n 0.3 13.2n 0.4 22.0n 0.4 22.2n 0.5 31.0n 0.5
+ 31.2n 0.6 40.0n 0.6 40.2n 0.7 49.0n 0.7 49.2n 0.8 58.0n 0.8 58.2n 0.9 67.0n 0.9 67.2n 1.0
+ 76.0n 1.0 76.2n 1.1 85.0n 1.1 85.2n 1.2 94.0n 1.2 94.2n 1.3 103.0n 1.3 103.2n 1.4 112.0n 1.4
+ 112.2n 1.5 121.0n 1.5)

* OSCILLATORS
* Two complete oscillators, each with its own bias block, buffer and load: one on the extracted tank
* of cells.spice with its fingers merged and its buses' resistance, which the capacitance-only
* extraction leaves out, and one on the renamed schematic copy with no wiring at all. The bias
* outputs that the pump and comparators use are held by diode-connected loads as in the loop.
.subckt tank_oscillator vdd vctrl bank4 bank3 bank2 bank1 bank0 pd outp outn
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_cp i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_amp i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_cmp i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The core's precharge is closed for the operating point and the first nanosecond, so that a transient
* fallback of the operating point cannot leave the tail gate's 14 us filter unsettled.
vpre tap_pre 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xcore vdd 0 outp outn i_vco tap_pre lc_core
xcoil outp outn 0 coil
xbuf vdd 0 outp outn i_buf clk_adc clk_div cml2cmos
cdiv_in clk_div 0 5f
cw_clkdiv clk_div 0 10f
cw_adc clk_adc 0 20f
cadc clk_adc 0 150f
.ends tank_oscillator

xosc_extracted vdd vctrl bank4 bank3 bank2 bank1 bank0 pd outp_extracted outn_extracted tank_oscillator
xbuses_extracted outp_extracted outn_extracted pin_p pin_n tank_buses
xtank_extracted vdd 0 pin_p pin_n vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_extracted tank
ikick_extracted 0 outp_extracted pulse(0 200u 0 10p 10p 200p)

xosc_schematic vdd vctrl bank4 bank3 bank2 bank1 bank0 pd outp_schematic outn_schematic tank_oscillator
xtank_schematic vdd 0 outp_schematic outn_schematic vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_schematic tank_schematic
ikick_schematic 0 outp_schematic pulse(0 200u 0 10p 10p 200p)

.control
let steps = 13
save outp_extracted outn_extracted outp_schematic outn_schematic vctrl
tran 8.333p 121n 0 8.333p
let vd_extracted = v(outp_extracted) - v(outn_extracted)
let vd_schematic = v(outp_schematic) - v(outn_schematic)
echo "code vctrl_v freq_hz" > tune_extracted.tsv
echo "code vctrl_v freq_hz" > tune_schematic.tsv

let step = 0
while step < steps
  let t_end = 13e-9 + step*9e-9
  let t_window = t_end - 1.6e-9
  let vctrl_v = 0.3 + 0.1*step
  foreach tank extracted schematic
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd_{$tank}=0 rise=1 td=$&t_window
    meas tran t_last when vd_{$tank}=0 rise=4 td=$&t_window
    let freq = 0
    if t_last > t_first
      let freq = 3/(t_last - t_first)
    end
    echo "0 $&vctrl_v $&freq" >> tune_{$tank}.tsv
  end
  let step = step + 1
end
.endc
.end
