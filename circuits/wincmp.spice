.subckt wincmp vdd vss vctrl i_cmp lo hi

* THRESHOLD LADDER
* Each comparator's reference input is switched between two taps 20 mV apart by its own output.
* The reference inputs are gates, so the taps carry no switch current and the hysteresis is the
* resistor ratio alone.
Xra vss lo_dn vss sky130_fd_pr__res_high_po w=1 l=339.3 ; 0.1844 vdd at lo_dn, 3 uA ladder
Xrb lo_dn lo_up vss sky130_fd_pr__res_high_po w=1 l=19.34 ; 0.0111 vdd step
Xrc lo_up hi_dn vss sky130_fd_pr__res_high_po w=1 l=1196.9 ; 0.8444 vdd at hi_dn
Xrd hi_dn hi_up vss sky130_fd_pr__res_high_po w=1 l=19.34 ; 0.0111 vdd step
Xre hi_up vdd vss sky130_fd_pr__res_high_po w=1 l=265.5 ; 0.1444 vdd above hi_up

* BIAS
Xmpb i_cmp i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four units hold the 10 uA sink
Xmpt1 tl i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA tail
Xmpt2 nb i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA into the NMOS reference
Xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the tail mnt2

* LOW COMPARATOR
* PMOS input pair because the trip point sits at 0.33 to 0.36 V.
Xmp1a da vctrl tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold leaves the tail headroom at 1.71 V
Xmp1b olo rlo tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches mp1a
Xmn1a da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, 2.5 uA
Xmn1b olo da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
Xmn1c o2 olo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as mn1a for zero systematic offset
Xmp1c o2 i_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 uA load
Xmpi1 lob o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
Xmni1 lob o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xmpi2 lo lob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
Xmni2 lo lob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xmsl1 rlo lo lo_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate load only
Xmsl2 rlo lob lo_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate load only

* HIGH COMPARATOR
* NMOS input pair. Body effect from the raised tail keeps it saturated at 1.61 V and -40 C.
Xmn2a db vctrl th vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; standard VT keeps the drain above VG - VT
Xmn2b ohi rhi th vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches mn2a
Xmnt2 th nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA tail
Xmp2a db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low-VT load holds the drains high
Xmp2b ohi db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; mirror load
Xmp2c o4 ohi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as mp2a for zero systematic offset
Xmn2c o4 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA load
Xmpi3 hi o4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
Xmni3 hi o4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xmpi4 hib hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
Xmni4 hib hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xmsh1 rhi hi hi_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate load only
Xmsh2 rhi hib hi_dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate load only

.ends wincmp
