SABRIT transimpedance bench
.param gain_code=4 cap_code=3
.param alc_code=0 ambient=0
.include $ROOT/benches/sabrit_fixture.inc

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Photocurrent
Iph inn inp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Sweep every gain code
foreach code 0 1 2 3 4 5 6 7
  alterparam gain_code = $code
  reset
  ac lin 1 10k 10k
  let zt_ohm = mag(v(outp) - v(outn))
  wrdata zt_code$code zt_ohm
  destroy all
end

* Bandwidth at gain code 4, untrimmed
alterparam gain_code = 4
reset
ac dec 40 10k 10Meg
let zt_ohm = mag(v(outp) - v(outn))
wrdata zt_sweep.dat zt_ohm
.endc
.end
