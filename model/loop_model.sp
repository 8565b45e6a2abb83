* Behavioural loop blocks, included by the model decks after the run settings and the fitted parameters

* OSCILLATOR
.model oscillator osc
+ osc_cold_0={osc_cold_0} osc_cold_1={osc_cold_1} osc_cold_2={osc_cold_2} osc_cold_3={osc_cold_3}
+ osc_cold_4={osc_cold_4} osc_cold_5={osc_cold_5} osc_cold_6={osc_cold_6}
+ osc_room_0={osc_room_0} osc_room_1={osc_room_1} osc_room_2={osc_room_2} osc_room_3={osc_room_3}
+ osc_room_4={osc_room_4} osc_room_5={osc_room_5} osc_room_6={osc_room_6}
+ osc_hot_0={osc_hot_0} osc_hot_1={osc_hot_1} osc_hot_2={osc_hot_2} osc_hot_3={osc_hot_3}
+ osc_hot_4={osc_hot_4} osc_hot_5={osc_hot_5} osc_hot_6={osc_hot_6}
+ osc_kb0={osc_kb0} osc_kb1={osc_kb1} osc_kb2={osc_kb2} osc_kb3={osc_kb3} osc_kb4={osc_kb4}
+ osc_code_ref={osc_code_ref} osc_tau_pole={osc_tau_pole} osc_tau_zero={osc_tau_zero}
+ osc_cv0={osc_cv0} osc_cv1={osc_cv1} osc_cv2={osc_cv2} osc_cv3={osc_cv3} osc_cv4={osc_cv4}
+ vdd={vdd} fscale={fscale} steps={steps} lead={lead}
noscillator carrier fout vctrl temp bank4 bank3 bank2 bank1 bank0 oscillator prescale={prescale}

* FILTER
.model filter lpf lpf_r={lpf_r} lpf_c1={lpf_c1} lpf_c2={lpf_c2}
nfilter vctrl mid 0 filter
cwire vctrl 0 50f

* DIVIDER
* The fitted delay runs from the carrier's rising crossing to the feedback edge. The bridge sees the
* crossing one lead late and adds 1 ps, so the divider takes the rest.
acarrier [carrier] [carrier_d] carrier_bridge
.model carrier_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivider carrier_d fb_d divider
.model divider d_fdiv(div_factor={24/prescale} high_cycles={max(floor(12/prescale), 1)} i_count=0
+ rise_delay={max(div_delay - lead - 1p, 1p)} fall_delay={max(div_delay - lead - 1p, 1p)})

* PHASE DETECTOR
* Each deck drives the reference ref_d itself.
aup pfd_one ref_d pfd_zero pfd_reset up_d up_n pfd_flop
adn pfd_one fb_d pfd_zero pfd_reset dn_d dn_n pfd_flop
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
areset [up_d dn_d] pfd_reset pfd_and
.model pfd_and d_and(rise_delay={max(pfd_reset - 2p, 1p)} fall_delay=1p)
apfd_one pfd_one pfd_high
.model pfd_high d_pullup(load=0)
apfd_zero pfd_zero pfd_low
.model pfd_low d_pulldown(load=0)

* PUMP SWITCHES
* The legs see UP and DN only while pump_en is high. Gating them here keeps the idle phase detector
* from placing time points during calibration, where the legs are off anyway.
aup_gate [up_d pump_en_d] up_g pump_gate
adn_gate [dn_d pump_en_d] dn_g pump_gate
.model pump_gate d_and(rise_delay=1p fall_delay=1p)
.param pump_edge=10p
apump [up_g dn_g] [up dn] pump_dac
.model pump_dac dac_bridge(out_low=0 out_high=1 t_rise={pump_edge} t_fall={pump_edge})

* PUMP
* Legs from the icp bits, UP into vctrl and DN out of it. The overlap carries the zero-error charge
* less the legs' own mismatch over the overlap, so that the total per cycle is the fitted one.
* In preset the legs are off and vctrl is driven from the measured tap through the fitted resistance.
* The leg sums and the tap are nodes of their own because they change only with the codes, and one
* long expression costs more on every iteration.
bleg_up leg_up 0 v={pump_up_b5*v(icp5) + pump_up_b4*v(icp4) + pump_up_b3*v(icp3)
+ + pump_up_b2*v(icp2) + pump_up_b1*v(icp1) + pump_up_b0*v(icp0)}
bleg_dn leg_dn 0 v={pump_dn_b5*v(icp5) + pump_dn_b4*v(icp4) + pump_dn_b3*v(icp3)
+ + pump_dn_b2*v(icp2) + pump_dn_b1*v(icp1) + pump_dn_b0*v(icp0)}
btap tap 0 v={preset_v1*v(sel0)*(1 - v(sel1)) + preset_v3*v(sel1)*(1 - v(sel0))
+ + preset_v2*(1 - v(sel0)*(1 - v(sel1)) - v(sel1)*(1 - v(sel0)))}
* The legs lose their current within 0.15 V of either rail, as the transistor legs do, so that a loop
* pushed past the tuning range during acquisition comes back instead of running vctrl away.
bpump 0 vctrl i={(1 - v(preset))*(v(leg_up)*v(up)*min(max((vdd - v(vctrl))/0.15, 0), 1)
+ - v(leg_dn)*v(dn)*min(max(v(vctrl)/0.15, 0), 1)
+ + (pump_q0 - (v(leg_up) - v(leg_dn))*pfd_reset)/(pfd_reset - pump_edge/3)*v(up)*v(dn))
+ + v(preset)*(v(tap) - v(vctrl))/preset_r}

* WINDOW COMPARATORS
* Each trips at its rising point and returns cmp_hyst lower. cmp_lo is asserted below its window edge.
alo_sense vctrl lo_above lo_hysteresis
.model lo_hysteresis hyst(in_low={cmp_lo_v - cmp_hyst/2 - 1e-4} in_high={cmp_lo_v - cmp_hyst/2 + 1e-4}
+ hyst={cmp_hyst/2} out_lower_limit=0 out_upper_limit=1 input_domain=1e-4 fraction=false)
ahi_sense vctrl hi_above hi_hysteresis
.model hi_hysteresis hyst(in_low={cmp_hi_v - cmp_hyst/2 - 1e-4} in_high={cmp_hi_v - cmp_hyst/2 + 1e-4}
+ hyst={cmp_hyst/2} out_lower_limit=0 out_upper_limit=1 input_domain=1e-4 fraction=false)
acompare [lo_above hi_above] [lo_above_d cmp_hi_d] compare_bridge
.model compare_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
alo_invert lo_above_d cmp_lo_d compare_invert
.model compare_invert d_inverter(rise_delay=1p fall_delay=1p)
