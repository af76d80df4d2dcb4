* SABRIT model fit, replica charge at every code and comparator current
.include @HEADER@
.include @NETLIST@

* Supplies, one for each block whose current is fitted
Vdd vdd 0 {vdd}
Vrep vdd_rep 0 {vdd}
Vcmp vdd_cmp 0 {vdd}

* Replica switches, as the logic drives them in one trial
* The discharge ends one clock period before the charge starts.
Vdis dis 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Vchgb chgb 0 pwl(0 {vdd} @START@ {vdd} @STARTEND@ 0)
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* Replicas at every code
@REPLICAS@

* Comparator on the code 3 replica, strobed once after every replica has passed half supply
Vstrobe strobe 0 pulse(0 {vdd} @STROBE@ 1n 1n 49n 10u)
Xcomparator vrep3 vhalf3 strobe pd cmp_out vdd_cmp 0 sabrit_comparator
Cdecision cmp_out 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save @SAVED@ i(vrep) i(vcmp)
tran 1n @STOP@ 0 1n
let idd_replicas = -i(vrep)
let idd_comparator = -i(vcmp)
wrdata model_replica.dat @SAVED@ idd_replicas idd_comparator
.endc
.end
