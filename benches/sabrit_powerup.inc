* SABRIT power-up with the search logic through d_cosim
* The deck that fills this in drives alc_in7 to alc_in0 and alc_load.

* Device under test
Xdut vdd 0 inp inn outp outn ibias gain2 gain1 gain0 clk clk_logic cmp_logic
+ t6 t5 t4 t3 t2 t1 t0 rep_chg rep_dis cmp_clk cal_pd alc7 alc6 alc5 alc4 alc3 alc2 alc1 alc0
+ alc_bypass sabrit_top

* Supply ramp, 0 to vdd in 1 us
Vdd vdd_s 0 pwl(0 0 1u {vdd})
Rvdd vdd_s vdd 0.1

* Photodiode and loads
Cpd inp inn 5p
Cloadp outp 0 2p
Cloadn outn 0 2p

* Bias current drawn out of ibias
Vnominal nominal 0 {vdd}
Bbias ibias 0 I = 10u * min(max(v(vdd) / v(nominal), 0), 1)
Rbias ibias 0 10Meg

* Gain code 4
Bgain2 gain2_s 0 V = v(vdd)
Rgain2 gain2_s gain2 1k
Rgain1 gain1 0 1k
Rgain0 gain0 0 1k

* Clock, 10 MHz with 1 ns edges
Vclk clk_s 0 pulse(0 {vdd} 1.2u 1n 1n 49n 100n)
Rclk clk_s clk 50

* Reset released on a rising clock edge
* The reset synchroniser of the logic takes the release at this edge or the next.
Vrst rst_s 0 pwl(0 0 @RELEASE@ 0 {@RELEASE@ + 1n} {vdd})
Rrst rst_s rst_n 50

* Search logic
Abridge_in [clk_logic rst_n cmp_logic alc_in7 alc_in6 alc_in5 alc_in4 alc_in3 alc_in2 alc_in1 alc_in0
+ alc_load]
+ [dclk drst_n dcmp dalc7 dalc6 dalc5 dalc4 dalc3 dalc2 dalc1 dalc0 dalc_load] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.2n fall_delay=0.2n
Acal [dclk drst_n dcmp dalc7 dalc6 dalc5 dalc4 dalc3 dalc2 dalc1 dalc0 dalc_load]
+ [dcap2 dcap1 dcap0 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ddone dchg ddis dcmpclk dpd
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dbypass] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["@VVP@"]
Abridge_out [dcap2 dcap1 dcap0 dt6 dt5 dt4 dt3 dt2 dt1 dt0 ddone dchg ddis dcmpclk dpd
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dbypass]
+ [cap2 cap1 cap0 t6 t5 t4 t3 t2 t1 t0 cal_done rep_chg rep_dis cmp_clk cal_pd
+ alc7 alc6 alc5 alc4 alc3 alc2 alc1 alc0 alc_bypass] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
