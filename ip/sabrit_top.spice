* SABRIT analog top level

* The leaf blocks and the kit's standard cells are not included here. The
* testbench gets them from the sign-off netlist of the leaf cells, so that each
* block is defined exactly once.

.subckt sabrit_top vdd vss inp inn outp outn ibias gain2 gain1 gain0 clk clk_logic cmp_logic
+ t6 t5 t4 t3 t2 t1 t0 rep_chg rep_dis cmp_clk cal_pd alc7 alc6 alc5 alc4 alc3 alc2 alc1 alc0
+ alc_bypass

* Place amplifier
Xcore gp gn outp outn ibias vdd vss sabrit_core

* Build positive side of filter
Xr3p inp outp s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss sabrit_gain_bank
Xr2p gp inp vss sabrit_r2
Xc2p gp outp tt0 tt1 tt2 tt3 tt4 tt5 tt6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss sabrit_c2_bank

* Build negative side of filter
Xr3n inn outn s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss sabrit_gain_bank
Xr2n gn inn vss sabrit_r2
Xc2n gn outn tt0 tt1 tt2 tt3 tt4 tt5 tt6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss sabrit_c2_bank

* Place input capacitor
Xc1 inp inn tt0 tt1 tt2 tt3 tt4 tt5 tt6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss sabrit_c1_bank

* Place calibration replica and comparator
Xreplica vrep vhalf chgb dis pd pdb tt0 tt1 tt2 tt3 tt4 tt5 tt6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss
+ sabrit_replica
Xcomparator vrep vhalf cmp_clock pd cmp_out vdd vss sabrit_comparator

* Place ambient-light cancellation DAC
Xalc inp inn ibias aa7 aa6 aa5 aa4 aa3 aa2 aa1 aa0 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0 byp bypb vdd vss
+ sabrit_alc

* Invert gain code bits
Xgain_inv0 gain0 vss vss vdd vdd gain0_b sky130_fd_sc_hd__inv_1
Xgain_inv1 gain1 vss vss vdd vdd gain1_b sky130_fd_sc_hd__inv_1
Xgain_inv2 gain2 vss vss vdd vdd gain2_b sky130_fd_sc_hd__inv_1

* Restore true gain code bits
Xgain_buf0 gain0_b vss vss vdd vdd gain0_t sky130_fd_sc_hd__inv_1
Xgain_buf1 gain1_b vss vss vdd vdd gain1_t sky130_fd_sc_hd__inv_1
Xgain_buf2 gain2_b vss vss vdd vdd gain2_t sky130_fd_sc_hd__inv_1

* Decode tap selects
Xdecode0 gain2_b gain1_b gain0_b vss vss vdd vdd s0 sky130_fd_sc_hd__and3_2
Xdecode1 gain2_b gain1_b gain0_t vss vss vdd vdd s1 sky130_fd_sc_hd__and3_2
Xdecode2 gain2_b gain1_t gain0_b vss vss vdd vdd s2 sky130_fd_sc_hd__and3_2
Xdecode3 gain2_b gain1_t gain0_t vss vss vdd vdd s3 sky130_fd_sc_hd__and3_2
Xdecode4 gain2_t gain1_b gain0_b vss vss vdd vdd s4 sky130_fd_sc_hd__and3_2
Xdecode5 gain2_t gain1_b gain0_t vss vss vdd vdd s5 sky130_fd_sc_hd__and3_2
Xdecode6 gain2_t gain1_t gain0_b vss vss vdd vdd s6 sky130_fd_sc_hd__and3_2
Xdecode7 gain2_t gain1_t gain0_t vss vss vdd vdd s7 sky130_fd_sc_hd__and3_2

* Drive PMOS tap gates
Xselect_inv0 s0 vss vss vdd vdd sb0 sky130_fd_sc_hd__inv_2
Xselect_inv1 s1 vss vss vdd vdd sb1 sky130_fd_sc_hd__inv_2
Xselect_inv2 s2 vss vss vdd vdd sb2 sky130_fd_sc_hd__inv_2
Xselect_inv3 s3 vss vss vdd vdd sb3 sky130_fd_sc_hd__inv_2
Xselect_inv4 s4 vss vss vdd vdd sb4 sky130_fd_sc_hd__inv_2
Xselect_inv5 s5 vss vss vdd vdd sb5 sky130_fd_sc_hd__inv_2
Xselect_inv6 s6 vss vss vdd vdd sb6 sky130_fd_sc_hd__inv_2
Xselect_inv7 s7 vss vss vdd vdd sb7 sky130_fd_sc_hd__inv_2

* Make capacitor code complements
Xcode_inv0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_2
Xcode_inv1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_2
Xcode_inv2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_2
Xcode_inv3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_2
Xcode_inv4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_2
Xcode_inv5 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_2
Xcode_inv6 t6 vss vss vdd vdd tb6 sky130_fd_sc_hd__inv_2

* Buffer true capacitor code
* The true lines are driven from the complements so that each logic output
* carries one gate load.
Xcode_buf0 tb0 vss vss vdd vdd tt0 sky130_fd_sc_hd__inv_2
Xcode_buf1 tb1 vss vss vdd vdd tt1 sky130_fd_sc_hd__inv_2
Xcode_buf2 tb2 vss vss vdd vdd tt2 sky130_fd_sc_hd__inv_2
Xcode_buf3 tb3 vss vss vdd vdd tt3 sky130_fd_sc_hd__inv_2
Xcode_buf4 tb4 vss vss vdd vdd tt4 sky130_fd_sc_hd__inv_2
Xcode_buf5 tb5 vss vss vdd vdd tt5 sky130_fd_sc_hd__inv_2
Xcode_buf6 tb6 vss vss vdd vdd tt6 sky130_fd_sc_hd__inv_2

* Make ALC code complements for the source switches
Xalc_inv0 alc0 vss vss vdd vdd ab0 sky130_fd_sc_hd__inv_2
Xalc_inv1 alc1 vss vss vdd vdd ab1 sky130_fd_sc_hd__inv_2
Xalc_inv2 alc2 vss vss vdd vdd ab2 sky130_fd_sc_hd__inv_2
Xalc_inv3 alc3 vss vss vdd vdd ab3 sky130_fd_sc_hd__inv_2
Xalc_inv4 alc4 vss vss vdd vdd ab4 sky130_fd_sc_hd__inv_2
Xalc_inv5 alc5 vss vss vdd vdd ab5 sky130_fd_sc_hd__inv_2
Xalc_inv6 alc6 vss vss vdd vdd ab6 sky130_fd_sc_hd__inv_2
Xalc_inv7 alc7 vss vss vdd vdd ab7 sky130_fd_sc_hd__inv_2

* Drive ALC sink switches from the complements
Xalc_buf0 ab0 vss vss vdd vdd aa0 sky130_fd_sc_hd__inv_2
Xalc_buf1 ab1 vss vss vdd vdd aa1 sky130_fd_sc_hd__inv_2
Xalc_buf2 ab2 vss vss vdd vdd aa2 sky130_fd_sc_hd__inv_2
Xalc_buf3 ab3 vss vss vdd vdd aa3 sky130_fd_sc_hd__inv_2
Xalc_buf4 ab4 vss vss vdd vdd aa4 sky130_fd_sc_hd__inv_2
Xalc_buf5 ab5 vss vss vdd vdd aa5 sky130_fd_sc_hd__inv_2
Xalc_buf6 ab6 vss vss vdd vdd aa6 sky130_fd_sc_hd__inv_2
Xalc_buf7 ab7 vss vss vdd vdd aa7 sky130_fd_sc_hd__inv_2

* Drive ALC filter bypass
Xbypass_inv alc_bypass vss vss vdd vdd bypb sky130_fd_sc_hd__inv_2
Xbypass_buf bypb vss vss vdd vdd byp sky130_fd_sc_hd__inv_2

* Drive replica switches
Xcharge_inv rep_chg vss vss vdd vdd chgb sky130_fd_sc_hd__inv_2
Xdischarge_buf rep_dis vss vss vdd vdd dis sky130_fd_sc_hd__buf_2

* Drive power-down lines
Xpower_buf cal_pd vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
Xpower_inv cal_pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_2

* Buffer clocks and decision
Xcmp_clock_buf cmp_clk vss vss vdd vdd cmp_clock sky130_fd_sc_hd__clkbuf_2
Xclock_buf clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_2
Xdecision_buf cmp_out vss vss vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

* Estimate wire loads
Cwinp inp vss 60f
Cwinn inn vss 60f
Cwgp gp vss 30f
Cwgn gn vss 30f
Cwoutp outp vss 80f
Cwoutn outn vss 80f
Cwvrep vrep vss 10f
Cwvhalf vhalf vss 10f
Cwtt0 tt0 vss 40f
Cwtt1 tt1 vss 40f
Cwtt2 tt2 vss 40f
Cwtt3 tt3 vss 40f
Cwtt4 tt4 vss 40f
Cwtt5 tt5 vss 40f
Cwtt6 tt6 vss 40f
Cwtb0 tb0 vss 40f
Cwtb1 tb1 vss 40f
Cwtb2 tb2 vss 40f
Cwtb3 tb3 vss 40f
Cwtb4 tb4 vss 40f
Cwtb5 tb5 vss 40f
Cwtb6 tb6 vss 40f
Cws0 s0 vss 20f
Cws1 s1 vss 20f
Cws2 s2 vss 20f
Cws3 s3 vss 20f
Cws4 s4 vss 20f
Cws5 s5 vss 20f
Cws6 s6 vss 20f
Cws7 s7 vss 20f
Cwsb0 sb0 vss 20f
Cwsb1 sb1 vss 20f
Cwsb2 sb2 vss 20f
Cwsb3 sb3 vss 20f
Cwsb4 sb4 vss 20f
Cwsb5 sb5 vss 20f
Cwsb6 sb6 vss 20f
Cwsb7 sb7 vss 20f
Cwclk clk_logic vss 30f
Cwaa0 aa0 vss 20f
Cwaa1 aa1 vss 20f
Cwaa2 aa2 vss 20f
Cwaa3 aa3 vss 20f
Cwaa4 aa4 vss 20f
Cwaa5 aa5 vss 20f
Cwaa6 aa6 vss 20f
Cwaa7 aa7 vss 20f
Cwab0 ab0 vss 20f
Cwab1 ab1 vss 20f
Cwab2 ab2 vss 20f
Cwab3 ab3 vss 20f
Cwab4 ab4 vss 20f
Cwab5 ab5 vss 20f
Cwab6 ab6 vss 20f
Cwab7 ab7 vss 20f
Cwbyp byp vss 20f
Cwbypb bypb vss 20f

.ends sabrit_top
