.param model_temp=125
.param osc_cold_0=1.707534e-19
.param osc_cold_1=-2.116777e-20
.param osc_cold_2=9.840390e-22
.param osc_cold_3=0.000000e+00
.param osc_cold_4=0.000000e+00
.param osc_cold_5=0.000000e+00
.param osc_cold_6=0.000000e+00
.param osc_room_0=1.736111e-19
.param osc_room_1=-2.170139e-20
.param osc_room_2=1.017253e-21
.param osc_room_3=0.000000e+00
.param osc_room_4=0.000000e+00
.param osc_room_5=0.000000e+00
.param osc_room_6=0.000000e+00
.param osc_hot_0=1.765412e-19
.param osc_hot_1=-2.225309e-20
.param osc_hot_2=1.051879e-21
.param osc_hot_3=0.000000e+00
.param osc_hot_4=0.000000e+00
.param osc_hot_5=0.000000e+00
.param osc_hot_6=0.000000e+00
.param osc_kb0=2.459491e-21
.param osc_kb1=4.918981e-21
.param osc_kb2=9.837963e-21
.param osc_kb3=1.967593e-20
.param osc_kb4=3.935185e-20
.param osc_code_ref=16
.param osc_tau_pole=4e-09
.param osc_tau_zero=1e-09
.param osc_cv0=2.5e-12
.param osc_cv1=-1.5e-12
.param osc_cv2=1.0e-12
.param osc_cv3=0
.param osc_cv4=0
.param pump_up_b0=1.060000e-05
.param pump_up_b1=2.120000e-05
.param pump_up_b2=4.240000e-05
.param pump_up_b3=8.480000e-05
.param pump_up_b4=1.696000e-04
.param pump_up_b5=3.392000e-04
.param pump_dn_b0=1.113000e-05
.param pump_dn_b1=2.226000e-05
.param pump_dn_b2=4.452000e-05
.param pump_dn_b3=8.904000e-05
.param pump_dn_b4=1.780800e-04
.param pump_dn_b5=3.561600e-04
.param pump_q0=-4.4e-14
.param preset_r=2000
.param preset_v1=0.6
.param preset_v2=0.9
.param preset_v3=1.2
.param pfd_reset=2e-10
.param div_delay=3e-10
.param lpf_r=5.649800e+03
.param lpf_c1=5.67e-11
.param lpf_c2=2.33e-12
.param cmp_lo_v=0.342
.param cmp_hi_v=1.53
.param cmp_hyst=0.02
