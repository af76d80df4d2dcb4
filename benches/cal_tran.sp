* SABRIT power-up, calibration search and multitone response
.include @HEADER@
.include @NETLIST@

@POWERUP@

* ALC code 0, never loaded
Valc_load alc_load 0 0
Valc_in0 alc_in0 0 0
Valc_in1 alc_in1 0 0
Valc_in2 alc_in2 0 0
Valc_in3 alc_in3 0 0
Valc_in4 alc_in4 0 0
Valc_in5 alc_in5 0 0
Valc_in6 alc_in6 0 0
Valc_in7 alc_in7 0 0

* Multitone photocurrent through a sense source
@TONES@
Vsense pd_a inp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) i(vsense) i(vdd) v(cap2) v(cap1) v(cap0) v(cal_done)
+ v(xdut.vrep) v(xdut.vhalf) v(cmp_clk) v(cmp_logic)
tran 5n @STOP@ 0 5n

* Keep the search waveforms at the simulator's own steps
wrdata search.dat v(xdut.vrep) v(xdut.vhalf) v(cmp_clk) v(cmp_logic) v(cap2) v(cap1) v(cap0)
+ v(cal_done)

* Resample the response on a uniform grid
linearize v(outp) v(outn) i(vsense) i(vdd) v(cap2) v(cap1) v(cap0) v(cal_done)
wrdata tran.dat v(outp) v(outn) i(vsense) i(vdd) v(cap2) v(cap1) v(cap0) v(cal_done)
.endc
.end
