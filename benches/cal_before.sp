* SABRIT response at the reset code, before calibration
.include @HEADER@
.include @NETLIST@
.param gain_code=4 cap_code=3
.param alc_code=0 ambient=0
@FIXTURE@

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Photocurrent
Iph inn inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 40 10k 10Meg
let zt_ohm = mag(v(outp) - v(outn))
wrdata before.dat zt_ohm
.endc
.end
