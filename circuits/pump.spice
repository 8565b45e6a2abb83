* LOGIC GATES
* mb sizes the b input's pair of a two-input gate on its own, so a gate given m needs mb too.
.subckt pump_inv a y vdd vss m=1
* minimum logic
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={m} mult={m}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m}
.ends pump_inv

.subckt pump_nand2 a b y vdd vss m=1 mb=1
* stacked nmos, twice the inverter
Xna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m}
Xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={mb} mult={mb}
* pmos as the inverter
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={mb} mult={mb}
.ends pump_nand2

.subckt pump_nor2 a b y vdd vss m=1 mb=1
* stacked pmos, twice the inverter
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={m} mult={m}
Xpb y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={mb} mult={mb}
* nmos as the inverter
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={m} mult={m}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={mb} mult={mb}
.ends pump_nor2

.subckt pump_oai21 a b c y vdd vss m=1 mb=1
* y = not((a or b) and c): a NOR2 of a and b whose output c can hold high.
* stacked pmos as the NOR2
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={m} mult={m}
Xpb y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={mb} mult={mb}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m} $ static hold only
* nmos twice the NOR2, over the series enable
Xna y a z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m}
Xnb y b z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={mb} mult={mb}
Xnc z c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m} $ series enable, as wide as the pair above
.ends pump_oai21

.subckt pump_aoi21 a b c y vdd vss m=1 mb=1
* y = not((a and b) or c): a NAND2 of a and b whose output c can hold low.
* stacked nmos as the NAND2
Xna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m}
Xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={mb} mult={mb}
Xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={m} mult={m} $ static hold only
* pmos twice the NAND2, under the series enable
Xpa y a z vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={m} mult={m}
Xpb y b z vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={mb} mult={mb}
Xpc z c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={m} mult={m} $ series enable, as wide as the pair below
.ends pump_aoi21

.subckt pump_tgate a b on off vdd vss m=1
Xn a on b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={m} mult={m} $ carries no dc
Xp a off b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={m} mult={m} $ same on-resistance as the nmos
.ends pump_tgate

* PUMP LEG
* mult beside m gives the kit's mismatch the leg's whole area, as it does in every gate here.
* The mirror gates stay on the reference diodes at all times and the leg is switched at its drain,
* so a leg delivers its current within a few ns of being enabled.
.subckt pump_leg vdd vss gp gn on off src_p src_n m=1
Xsrc dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m={m} mult={m} $ as the reference diode, long for matching
Xswp src_p off dp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={m} mult={m} $ about 10 mV at 10 uA
Xsnk dn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={m} mult={m} $ as the reference diode, long for matching
Xswn src_n on dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={m} mult={m} $ about 10 mV at 10 uA
.ends pump_leg

* REPLICA BUFFER
* Folded cascode with both input pairs and a class-A output. The sink is a copy of the pump unit,
* so it stays above the largest pump current at every corner.
.subckt pump_buffer vdd vss inp inn out i_amp sink_bias

* BIAS
* one 10 uA unit each
Xbias i_amp i_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcpn nb i_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcpc vbc i_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, sets the cascode gate one vdsat up

* INPUT PAIRS
Xtp tail_p i_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 20 uA tail
Xtn tail_n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 20 uA tail
* low-vt pmos pair works down to the low rail
Xip1 f1 inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xip2 f2 inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nmos pair covers the high rail
Xin1 dl inn tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin2 o1 inp tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDED CASCODE
* 30 uA a side, more than the whole pmos tail
Xfs1 f1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
Xfs2 f2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* folding cascodes
Xfc1 dl vbc f1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfc2 o1 vbc f2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-vt loads keep o1 high enough for the nmos pair
Xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xl2 o1 dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUT STAGE
Xout out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=35 $ near the load's current density at the sink current, small systematic offset
Xsnk out sink_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=76 $ 76 pump units, 1.2 times code 63 at every corner
Xrz o1 o1z vss sky130_fd_pr__res_high_po w=1 l=4 $ about 1.4 kOhm, zero above the output pole at its lowest current
Xcc o1z out sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ Miller capacitor, 3 pF
.ends pump_buffer

* PUMP CORE
* The replica loop is closed in the parent (fbk to rep), so that the replica bench can open it on
* this very netlist.
.subckt pump_core vdd vss up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 en enb preset presetb bin rep
+ fbk

* UNIT REFERENCE
Xpref i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, long for matching and low vdsat
Xpcpy nbias i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit copied to the nmos diode
Xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, long for matching and low vdsat
Xpcps sbias i_cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit for the replica sink
Xnsb sbias sbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own diode, keeps replica kicks off the leg gates

* LEG ENABLES
* A leg follows its icp bit alone and runs into the replica node while the pump is held, so enable
* moves no leg drain. Switching the legs at enable kicked the shared mirror gates through the sinks'
* gate-drain capacitance, and the legs gave up to twice their current for tens of ns.
Xg0 icp0 lb0 vdd vss pump_inv
Xg1 icp1 lb1 vdd vss pump_inv
Xg2 icp2 lb2 vdd vss pump_inv
Xg3 icp3 lb3 vdd vss pump_inv
Xg4 icp4 lb4 vdd vss pump_inv
Xg5 icp5 lb5 vdd vss pump_inv
Xi0 lb0 l0 vdd vss pump_inv
Xi1 lb1 l1 vdd vss pump_inv
Xi2 lb2 l2 vdd vss pump_inv
Xi3 lb3 l3 vdd vss pump_inv
Xi4 lb4 l4 vdd vss pump_inv
Xi5 lb5 l5 vdd vss pump_inv

* LEGS
Xleg0 vdd vss i_cp nbias l0 lb0 src_p src_n pump_leg m=1
Xleg1 vdd vss i_cp nbias l1 lb1 src_p src_n pump_leg m=2
Xleg2 vdd vss i_cp nbias l2 lb2 src_p src_n pump_leg m=4
Xleg3 vdd vss i_cp nbias l3 lb3 src_p src_n pump_leg m=8
Xleg4 vdd vss i_cp nbias l4 lb4 src_p src_n pump_leg m=16
Xleg5 vdd vss i_cp nbias l5 lb5 src_p src_n pump_leg m=32

* SWITCH DRIVE
* Cross-coupled pairs make each switch pair make-before-break: the pmos gates are never both high
* and the nmos gates never both low, so the source nodes never float during a crossover. While en is
* low the first gate of each pair holds its vctrl switch off and the twin then steers into rep. UP
* and DN still pass one gate, so the pulses keep the timing of the plain pairs.
* Each gate is four times as strong as the input that its twin presents, so that a switch gate
* settles within about 100 ps. Equal gates loaded each other, and at ss the DN switch gate crept
* up for 400 ps, the source node sagged and the leg's current overshot by 40 %.
Xnup up gb_rep en ga_out vdd vss pump_oai21 m=16 mb=4
Xnupr upb ga_out gb_rep vdd vss pump_nor2 m=16 mb=4
Xndn dnb gd_rep enb gc_out vdd vss pump_aoi21 m=16 mb=4
Xndnr dn gc_out gd_rep vdd vss pump_nand2 m=16 mb=4

* STEERING
* Each switch has a twin into rep; both are sized for a small drop at 630 uA.
Xwup vctrl ga_out src_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xwupr rep gb_rep src_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xwdn vctrl gc_out src_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xwdnr rep gd_rep src_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* REPLICA NODE
Xbuf vdd vss bin fbk rep i_amp sbias pump_buffer
Xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, absorbs the unbalanced part of each pulse

* PRESET DRIVE
Xdrive rep vctrl preset presetb vdd vss pump_tgate m=12 $ a few hundred ohms into the filter
.ends pump_core

.subckt pump vdd vss up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 pump_en preset preset_sel1 preset_sel0

* ENABLES
Xipre preset presetb vdd vss pump_inv
Xgen pump_en presetb enb vdd vss pump_nand2
Xien enb en vdd vss pump_inv

* CORE
Xcore vdd vss up upb dn dnb vctrl i_cp i_amp icp5 icp4 icp3 icp2 icp1 icp0 en enb preset presetb bin rep rep
+ pump_core

* PRESET DECODE
* 01 selects vdd/3, 10 selects 2vdd/3, anything else vdd/2.
Xis1 preset_sel1 s1b vdd vss pump_inv
Xis0 preset_sel0 s0b vdd vss pump_inv
Xgt3 s1b preset_sel0 third_b vdd vss pump_nand2
Xgt23 preset_sel1 s0b twothird_b vdd vss pump_nand2
Xgth third_b twothird_b half_b vdd vss pump_nand2
Xit3 third_b third vdd vss pump_inv
Xit23 twothird_b twothird vdd vss pump_inv
Xith half_b half vdd vss pump_inv

* LADDER
Xlhead lad6 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ladder on in preset only, 0.1 % drop
* six equal segments of 29 kOhm
Xlad0 lad1 vss vss sky130_fd_pr__res_high_po w=0.69 l=60
Xlad1 lad2 lad1 vss sky130_fd_pr__res_high_po w=0.69 l=60
Xlad2 lad3 lad2 vss sky130_fd_pr__res_high_po w=0.69 l=60
Xlad3 lad4 lad3 vss sky130_fd_pr__res_high_po w=0.69 l=60
Xlad4 lad5 lad4 vss sky130_fd_pr__res_high_po w=0.69 l=60
Xlad5 lad6 lad5 vss sky130_fd_pr__res_high_po w=0.69 l=60

* INPUT SELECT
Xtt3 lad2 tap third third_b vdd vss pump_tgate
Xtt2 lad3 tap half half_b vdd vss pump_tgate
Xtt23 lad4 tap twothird twothird_b vdd vss pump_tgate
Xtin vctrl bin presetb preset vdd vss pump_tgate
Xtinp tap bin preset presetb vdd vss pump_tgate
.ends pump
