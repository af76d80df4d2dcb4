SABRIT replica charge at code 3 against the half supply

* Supply
Vdd vdd 0 {vdd}

* Discharge for 0.2 us, then charge for 8 cycles of the 10 MHz clock
* The logic drives every switch gate through a kit buffer; 1 kOhm and 0.5 ns
* edges stand in for it.
Vdis dis_drive 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
Vchgb chgb_drive 0 pwl(0 {vdd} 250n {vdd} 250.5n 0 1050n 0 1050.5n {vdd})
Rdis dis_drive dis 1k
Rchgb chgb_drive chgb 1k

* Divider on, code 3 on the thermometer lines
Vpd pd_drive 0 0
Vpdb pdb_drive 0 {vdd}
Rpd pd_drive pd 1k
Rpdb pdb_drive pdb 1k
Von on 0 {vdd}
Voff off 0 0
Rt0 on t0 1k
Rt1 on t1 1k
Rt2 on t2 1k
Rt3 off t3 1k
Rt4 off t4 1k
Rt5 off t5 1k
Rt6 off t6 1k
Rtb0 off tb0 1k
Rtb1 off tb1 1k
Rtb2 off tb2 1k
Rtb3 on tb3 1k
Rtb4 on tb4 1k
Rtb5 on tb5 1k
Rtb6 on tb6 1k

Xreplica vrep vhalf chgb dis pd pdb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 sabrit_replica

* Comparator inputs and the wires to them
* Each input is the comparator's input device with its drain and tail held
* high, as in the comparator's reset, and the top level's wire estimate.
XMloadp vdd vrep vdd 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMloadn vdd vhalf vdd 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwvrep vrep 0 10f
Cwvhalf vhalf 0 10f

.control
save v(vrep) v(vhalf) v(chgb)
tran 1n 1.2u
* Read the held replica one cycle after it is isolated
meas tran vrep_v find v(vrep) at=1.15u
meas tran vhalf_v find v(vhalf) at=1.15u
let replica_mv = 1000 * (vrep_v - vhalf_v)
echo "replica_mv = $&replica_mv"
echo "vhalf_v = $&vhalf_v"
.endc
.end
