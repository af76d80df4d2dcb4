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
* The replica keeps capacitor code 3, where its capacitance matches the divider's
* reservoir. Every held line comes through 1 kOhm, as from a logic output.
Rcal_pd cal_pd 0 1k
Rrep_chg rep_chg 0 1k
Rrep_dis rep_dis 0 1k
Vhigh high 0 {vdd}
Rt0 high t0 1k
Rt1 high t1 1k
Rt2 high t2 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Rt6 t6 0 1k
Rtb0 tb0 0 1k
Rtb1 tb1 0 1k
Rtb2 tb2 0 1k
Rtb3 high tb3 1k
Rtb4 high tb4 1k
Rtb5 high tb5 1k
Rtb6 high tb6 1k
