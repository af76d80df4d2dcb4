SABRIT input noise bench
.param gain_code=4 cap_code=3
.param alc_code=0 ambient=0
.include $ROOT/benches/sabrit_fixture.inc
.options klu=0

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Photocurrent as the noise input
Iph inn inp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Nominal and largest capacitor codes, the point and the spectrum
foreach code 3 7
  alterparam cap_code = $code
  reset
  noise v(outp, outn) Iph lin 1 100k 100k
  wrdata noise_code$code inoise_spectrum
  noise v(outp, outn) Iph dec 20 1k 10Meg
  setplot previous
  wrdata noise_spectrum{$code}.dat inoise_spectrum
  destroy all
end
.endc
.end
