* SABRIT calibration path fixture

* Replica, divider and comparator, wired as in sabrit_top
Xreplica vrep vhalf chgb dis pd pdb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0
+ sabrit_replica
Xcomparator vrep vhalf cmp_clock pd cmp_out vdd 0 sabrit_comparator

* Drivers and decision buffer, the kit cells of sabrit_top
Xcmp_clock_buf cmp_clk 0 0 vdd vdd cmp_clock sky130_fd_sc_hd__clkbuf_2
Xdecision_buf cmp_out 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2
Xcharge_inv rep_chg 0 0 vdd vdd chgb sky130_fd_sc_hd__inv_2
Xdischarge_buf rep_dis 0 0 vdd vdd dis sky130_fd_sc_hd__buf_2
Xpower_buf cal_pd 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xpower_inv cal_pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_2

* Wire loads of sabrit_top
Cwvrep vrep 0 10f
Cwvhalf vhalf 0 10f

* Logic input on the decision
* A flip-flop data pin and its wire, about as much as a clock input of the top level.
Cdecision cmp_logic 0 30f

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Calibration powered up, replica held
* Every held line comes through 1 kOhm, as from a logic output.
Rcal_pd cal_pd 0 1k
Rrep_chg rep_chg 0 1k
Rrep_dis rep_dis 0 1k

* Capacitor code of the replica and the reservoir
Vt0 t0_d 0 {(cap_code > 0) ? vdd : 0}
Vt1 t1_d 0 {(cap_code > 1) ? vdd : 0}
Vt2 t2_d 0 {(cap_code > 2) ? vdd : 0}
Vt3 t3_d 0 {(cap_code > 3) ? vdd : 0}
Vt4 t4_d 0 {(cap_code > 4) ? vdd : 0}
Vt5 t5_d 0 {(cap_code > 5) ? vdd : 0}
Vt6 t6_d 0 {(cap_code > 6) ? vdd : 0}
Vtb0 tb0_d 0 {(cap_code > 0) ? 0 : vdd}
Vtb1 tb1_d 0 {(cap_code > 1) ? 0 : vdd}
Vtb2 tb2_d 0 {(cap_code > 2) ? 0 : vdd}
Vtb3 tb3_d 0 {(cap_code > 3) ? 0 : vdd}
Vtb4 tb4_d 0 {(cap_code > 4) ? 0 : vdd}
Vtb5 tb5_d 0 {(cap_code > 5) ? 0 : vdd}
Vtb6 tb6_d 0 {(cap_code > 6) ? 0 : vdd}
Rt0 t0_d t0 1k
Rt1 t1_d t1 1k
Rt2 t2_d t2 1k
Rt3 t3_d t3 1k
Rt4 t4_d t4 1k
Rt5 t5_d t5 1k
Rt6 t6_d t6 1k
Rtb0 tb0_d tb0 1k
Rtb1 tb1_d tb1 1k
Rtb2 tb2_d tb2 1k
Rtb3 tb3_d tb3 1k
Rtb4 tb4_d tb4 1k
Rtb5 tb5_d tb5 1k
Rtb6 tb6_d tb6 1k
