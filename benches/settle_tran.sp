* SABRIT ALC code loads through the search logic
.include @HEADER@
.include @NETLIST@
@POWERUP@

* Ambient photocurrent, cancelled at 200 and then between 127 and 128
Iambient inn inp pwl(@AMBIENT@)

* ALC code and load from the host, set half a cycle before the edge that takes them
@CODES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(cal_done) v(alc_load) v(alc_bypass) v(alc7) v(alc0)
tran 5n @STOP@ 0 5n
linearize v(outp) v(outn) v(cal_done) v(alc_load) v(alc_bypass)
wrdata settle.dat v(outp) v(outn) v(cal_done) v(alc_load) v(alc_bypass)
.endc
.end
