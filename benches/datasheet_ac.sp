SABRIT datasheet responses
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

* Sweep every gain code at the reset capacitor code
foreach code 0 1 2 3 4 5 6 7
  alterparam gain_code = $code
  alterparam cap_code = 3
  reset
  ac dec 40 10k 10Meg
  let zt_ohm = mag(v(outp) - v(outn))
  let zt_low_db = db(zt_ohm[0])
  echo "zt_gain{$code}_db = $&zt_low_db"
  wrdata zt_gain{$code}.dat zt_ohm
  destroy all
end

* Sweep every capacitor code at gain code 4
foreach code 0 1 2 3 4 5 6 7
  alterparam gain_code = 4
  alterparam cap_code = $code
  reset
  ac dec 40 10k 10Meg
  let zt_ohm = mag(v(outp) - v(outn))
  wrdata zt_cap{$code}.dat zt_ohm
  destroy all
end
.endc
.end
