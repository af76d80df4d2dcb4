* The cells of bench cal
* sabrit_core, extracted by Magic
.subckt sabrit_core gp gn outp outn ibias vdd vss
.ends
* sabrit_r2, extracted by Magic
.subckt sabrit_r2 g x vss
.ends
* sabrit_c2_bank, extracted by Magic
.subckt sabrit_c2_bank g out t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
