* SABRIT bench fixture
.include $ROOT/ip/sabrit_top.spice

* Device under test
Xdut vdd 0 inp inn outp outn ibias gain2 gain1 gain0 clk clk_logic cmp_logic
+ t6 t5 t4 t3 t2 t1 t0 rep_chg rep_dis cmp_clk cal_pd alc7 alc6 alc5 alc4 alc3 alc2 alc1 alc0
+ alc_bypass sabrit_top

* Photodiode and loads
Cpd inp inn 5p
Iambient inn inp dc {ambient}
Cloadp outp 0 2p
Cloadn outn 0 2p

* Bias current drawn out of ibias
* The reference comes up with the supply, as a bandgap-fed source would.
Vnominal nominal 0 {vdd}
Bbias ibias 0 I = 10u * min(max(v(vdd) / v(nominal), 0), 1)
Rbias ibias 0 10Meg

* Held logic levels
* Each level is a 0 or 1 from a plain source, scaled by the supply node so that
* a supply ramp takes it along. Behavioural sources get no parameter
* expressions, because ngspice parses those differently there.
Vgain2_level gain2_level 0 {floor(gain_code/4)}
Vgain1_level gain1_level 0 {floor(gain_code/2) - 2*floor(gain_code/4)}
Vgain0_level gain0_level 0 {gain_code - 2*floor(gain_code/2)}
Vt6_level t6_level 0 {(cap_code > 6) ? 1 : 0}
Vt5_level t5_level 0 {(cap_code > 5) ? 1 : 0}
Vt4_level t4_level 0 {(cap_code > 4) ? 1 : 0}
Vt3_level t3_level 0 {(cap_code > 3) ? 1 : 0}
Vt2_level t2_level 0 {(cap_code > 2) ? 1 : 0}
Vt1_level t1_level 0 {(cap_code > 1) ? 1 : 0}
Vt0_level t0_level 0 {(cap_code > 0) ? 1 : 0}
Bgain2 gain2_s 0 V = v(gain2_level) * v(vdd)
Bgain1 gain1_s 0 V = v(gain1_level) * v(vdd)
Bgain0 gain0_s 0 V = v(gain0_level) * v(vdd)
Bt6 t6_s 0 V = v(t6_level) * v(vdd)
Bt5 t5_s 0 V = v(t5_level) * v(vdd)
Bt4 t4_s 0 V = v(t4_level) * v(vdd)
Bt3 t3_s 0 V = v(t3_level) * v(vdd)
Bt2 t2_s 0 V = v(t2_level) * v(vdd)
Bt1 t1_s 0 V = v(t1_level) * v(vdd)
Bt0 t0_s 0 V = v(t0_level) * v(vdd)
Rgain2 gain2_s gain2 1k
Rgain1 gain1_s gain1 1k
Rgain0 gain0_s gain0 1k
Rt6 t6_s t6 1k
Rt5 t5_s t5 1k
Rt4 t4_s t4 1k
Rt3 t3_s t3 1k
Rt2 t2_s t2 1k
Rt1 t1_s t1 1k
Rt0 t0_s t0 1k

* Held ALC code, bypass open as after a load
Valc7_level alc7_level 0 {floor(alc_code/128) - 2*floor(alc_code/256)}
Valc6_level alc6_level 0 {floor(alc_code/64) - 2*floor(alc_code/128)}
Valc5_level alc5_level 0 {floor(alc_code/32) - 2*floor(alc_code/64)}
Valc4_level alc4_level 0 {floor(alc_code/16) - 2*floor(alc_code/32)}
Valc3_level alc3_level 0 {floor(alc_code/8) - 2*floor(alc_code/16)}
Valc2_level alc2_level 0 {floor(alc_code/4) - 2*floor(alc_code/8)}
Valc1_level alc1_level 0 {floor(alc_code/2) - 2*floor(alc_code/4)}
Valc0_level alc0_level 0 {alc_code - 2*floor(alc_code/2)}
Balc7 alc7_s 0 V = v(alc7_level) * v(vdd)
Balc6 alc6_s 0 V = v(alc6_level) * v(vdd)
Balc5 alc5_s 0 V = v(alc5_level) * v(vdd)
Balc4 alc4_s 0 V = v(alc4_level) * v(vdd)
Balc3 alc3_s 0 V = v(alc3_level) * v(vdd)
Balc2 alc2_s 0 V = v(alc2_level) * v(vdd)
Balc1 alc1_s 0 V = v(alc1_level) * v(vdd)
Balc0 alc0_s 0 V = v(alc0_level) * v(vdd)
Ralc7 alc7_s alc7 1k
Ralc6 alc6_s alc6 1k
Ralc5 alc5_s alc5 1k
Ralc4 alc4_s alc4 1k
Ralc3 alc3_s alc3 1k
Ralc2 alc2_s alc2 1k
Ralc1 alc1_s alc1 1k
Ralc0 alc0_s alc0 1k
Ralc_bypass alc_bypass 0 1k

* Calibration path powered down and replica discharged, as after the search
Bcalpd cal_pd_s 0 V = v(vdd)
Rcalpd cal_pd_s cal_pd 1k
Brepdis rep_dis_s 0 V = v(vdd)
Rrepdis rep_dis_s rep_dis 1k
Rrepchg rep_chg 0 1k
Rcmpclk cmp_clk 0 1k
Rclk clk 0 1k
