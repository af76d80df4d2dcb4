SABRIT start-up bench
.include @HEADER@
.include @NETLIST@
.param gain_code=4 cap_code=3
.param alc_code=0 ambient=0
@FIXTURE@

* Supply ramp, 0 to vdd in 1 us
Vdd vdd_s 0 pwl(0 0 1u {vdd})
Rvdd vdd_s vdd 0.1

* No photocurrent
Iph inn inp dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) @SAVES@

* Start from a dead circuit
tran 2n 30u 0 10n uic

* Header currents by net
@LETS@
linearize v(outp) v(outn) @HEADERS@
wrdata startup.dat v(outp) v(outn) @HEADERS@
.endc
.end
