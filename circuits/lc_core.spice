.subckt lc_core vdd vss outp outn i_vco pre
* CROSS-COUPLED PAIRS
* nmos low-Vt and wide for gm and tail headroom at 1.71 V
xmn_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_n outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The PMOS pair is low-Vt, which lifts the output common mode and leaves the tail 0.19 V at rest at ss,
* 1.71 V and -40 C, where the regular pair left 28 mV. At its minimum length of 0.35 um it is 250 um wide
* for the gm that ss at 125 C needs. Each further 50 um gave about 3 % more amplitude there and 1.6 % less
* top frequency (development runs on the first redrawn tank with 0.1 ohm a side of bus resistance).
xmp_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAIL
xmt tail gate_tail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=200 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100x the diode, 3.0 mA, for the start at ss and 125 C within the power budget

* BIAS MIRROR
xmp_in i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the 10 uA sink, long for matching
xmp_mir diode i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 uA into the NMOS diode
xmn_diode diode diode vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same cell as the tail

* TAIL GATE FILTER
* The corner sits near 12 kHz with the tail's own gate capacitance, far below the loop bandwidth,
* because the carrier moves by about 1.3 MHz per mV on the tail gate and the bias block's and mirror's
* noise would otherwise pass into the band above the loop. The filter's 14 us would not settle within
* the controller's bias wait, so the precharge shorts the resistor while tap_pre is asserted. The
* mirror's 30 uA then slews the capacitor from power-up in about 0.4 us. 30 pF was still 17 mV short
* at the end of the wait at ss.
xr_filter diode gate_tail vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 800 kOhm, 1.3 nV/rtHz of its own on the gate at 1 MHz
xc_filter gate_tail vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 $ 15 pF
xm_pre diode pre gate_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt, so that it conducts at 0.8 V at ss and -40 C; no current flows through it once open
.ends lc_core
