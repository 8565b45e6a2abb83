* noise_taps: noise on the varactor taps from the bias block, the taps' reference, filter, follower and ladder
.include header.spice
.include cells.spice
.include lock.spice
.include taps_gain.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd i_vco i_cp i_amp i_buf i_cmp i_tap bias
xl_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_buf i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* TANK WITH ITS OUTPUTS HELD
* The whole tank is kept, so that the varactor gates load the taps as they do in the oscillator. Its
* outputs are AC grounds at baseband, where the coil shorts them.
vp outp 0 {vdd/2}
vn outn 0 {vdd/2}
xtank vdd 0 outp outn vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b tank
xtaps vdd 0 i_tap tap_pre vtap tap_b tapref
vpre tap_pre 0 0

* CARRIER FREQUENCY FROM THE TAPS
* Each tap times its measured gain, in MHz. The gates' own RC between the taps and the varactors is left
* out, which overstates the noise somewhat above about 20 MHz.
bcarrier carrier 0 v = k_vtap*v(vtap) + k_tap_b*v(tap_b) + k_tap_a*v(xtank.tap_a) + k_tap_d*v(xtank.tap_d)

* FILTER RESISTOR PROBE
ifilter xtaps.ref xtaps.filt dc 0

* NOISE INPUT
* .noise needs an input source. Its input-referred figures are not used.
vsource source 0 dc 0 ac 1
rsource source 0 1k

.control
set num_threads=1
set filetype=ascii
option numdgt=10

* TAPS AND FILTER RESISTANCE
* ngspice gives the body of a res_xhigh_po no noise, because the kit writes it as a voltage-dependent
* expression. Its resistance is taken here from 10 nA forced through it, so that its noise can be added.
op
let tap_vtap = v(vtap)
let tap_b = v(tap_b)
let tap_a = v(xtank.tap_a)
let tap_d = v(xtank.tap_d)
let across = v(xtaps.filt) - v(xtaps.ref)
let head_1 = @r.xtaps.xr_filter.rend1[resistance]
let head_2 = @r.xtaps.xr_filter.rend2[resistance]
echo "vtap_v = $&tap_vtap" > taps_op.txt
echo "tap_b_v = $&tap_b" >> taps_op.txt
echo "tap_a_v = $&tap_a" >> taps_op.txt
echo "tap_d_v = $&tap_d" >> taps_op.txt
echo "filter_idle_v = $&across" >> taps_op.txt
echo "filter_head_ohm = $&head_1" >> taps_op.txt
echo "filter_head_ohm = $&head_2" >> taps_op.txt
destroy all
alter ifilter dc = 10n
op
let across = v(xtaps.filt) - v(xtaps.ref)
echo "filter_forced_v = $&across" >> taps_op.txt
echo "filter_forced_a = 1e-8" >> taps_op.txt
destroy all

* SPECTRA, 1 KHZ TO 100 MHZ
* Every device's share is kept in the raw file. A .noise on a new output needs the circuit reset first.
reset
noise v(vtap) vsource dec 10 1e3 1e8 1
setplot previous
write taps_vtap.raw
destroy all
reset
noise v(tap_b) vsource dec 10 1e3 1e8 1
setplot previous
write taps_tap_b.raw
destroy all
reset
noise v(xtank.tap_a) vsource dec 10 1e3 1e8 1
setplot previous
write taps_tap_a.raw
destroy all
reset
noise v(xtank.tap_d) vsource dec 10 1e3 1e8 1
setplot previous
write taps_tap_d.raw
destroy all
reset
noise v(carrier) vsource dec 10 1e3 1e8 1
setplot previous
write taps_carrier.raw
.endc
.end
