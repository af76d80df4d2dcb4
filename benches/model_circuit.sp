* SABRIT response at every capacitor code, gain code 4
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
foreach code 0 1 2 3 4 5 6 7
  alterparam cap_code = $code
  reset
  ac dec 40 10k 10Meg
  let zt_ohm = mag(v(outp) - v(outn))
  wrdata circuit_code$code zt_ohm
  destroy all
end
.endc
.end
