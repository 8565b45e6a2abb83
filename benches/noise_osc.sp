* noise_osc: device noise into the tank at the bias points of one cycle
.include header.spice
.include cells.spice
.include circuits/vco.spice
.include lock.spice
.include noise_points.spice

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
* Each device's short-circuit current into outp and outn is weighed by the sensitivity of that node at
* the bias point (rad/pC, held by vgp and vgn), so that the output is the rate of phase that the device
* drives. .noise takes a voltage as its output.
vp outp 0 0.9
vn outn 0 0.9
vgp gp 0 0
vgn gn 0 0
bphase phase_rate 0 v = v(gp)*i(vp) + v(gn)*i(vn)

* PROBES
* .noise gives each device's density without its sign, and a device's effective sensitivity turns over
* during the cycle. A small AC current at each group's own device gives that sign at each bias point.
* .noise ignores the probes.
iprobe_nmos_p outp xvco.xcore.tail dc 0 ac 0
iprobe_nmos_n outn xvco.xcore.tail dc 0 ac 0
iprobe_pmos_p vdd outp dc 0 ac 0
iprobe_pmos_n vdd outn dc 0 ac 0

* NOISE INPUT
* .noise needs an input source with an AC value. It stands alone, so that it leaves the AC runs alone.
vsource source 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
option numdgt=10
set probes = ( nmos_p nmos_n pmos_p pmos_n )
set header = "point phase_rad vp_v vn_v"
foreach probe $probes
  set header = "$header $probe"
end
echo "$header" > noise_osc.tsv

let count = points
let index = 0
while index < count
  let phase = phase_{$&index}
  let level_p = vp_{$&index}
  let level_n = vn_{$&index}
  let weight_p = gp_{$&index}
  let weight_n = gn_{$&index}
  alter vp dc = $&level_p
  alter vn dc = $&level_n
  alter vgp dc = $&weight_p
  alter vgn dc = $&weight_n

  * SIGNS
  * A failed run leaves no transfer behind, so its row is short and the reading fails.
  set row = "$&index $&phase $&level_p $&level_n"
  foreach probe $probes
    alter iprobe_$probe acmag = 1
    ac lin 1 1e4 1e4
    let transfer = real(v(phase_rate))
    set row = "$row $&transfer"
    destroy all
    alter iprobe_$probe acmag = 0
  end
  echo "$row" >> noise_osc.tsv

  * EVERY DEVICE'S SHARE, 7.6 KHZ TO THE CARRIER
  * Two points a decade, placed so that the last is 2.4 GHz, where the white part is read. The
  * coil's loss shows there as its parallel resistance.
  noise v(phase_rate) vsource dec 2 7.58946638e3 2.5e9 1
  setplot previous
  write noise_osc_{$&index}.raw
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
