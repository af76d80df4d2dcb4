SABRIT two-tone intermodulation bench
.param gain_code=4 cap_code=3
.param alc_code=0 ambient=0
.param amp_low=10n amp_high=10n
.param amplitude_scale=1
.include $ROOT/benches/sabrit_fixture.inc

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Photocurrent: AC probe and two tones
Iac inn inp dc 0 ac 1
Ilow inn inp dc 0 sin(0 {amp_low} 200k)
Ihigh inn inp dc 0 sin(0 {amp_high} 360k)

* Tone scale, read back from the .ac run
* The amplitude sweep scales both tones from the specification's 0.5 Vpp.
Vscale scale 0 dc 0 ac {amplitude_scale}
Rscale scale 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Size each tone for 0.25 V peak differential at the output
ac lin 9 200k 360k
let zt = mag(v(outp) - v(outn))
let scale = mag(v(scale))
let amp_low = 0.25 * scale[0] / zt[0]
let amp_high = 0.25 * scale[0] / zt[8]
let low_na = amp_low * 1e9
let high_na = amp_high * 1e9
echo "tone_current_low_na = $&low_na"
echo "tone_current_high_na = $&high_na"
alterparam amp_low = $&amp_low
alterparam amp_high = $&amp_high
reset

* Settle 10 us, then one 25 us window of whole periods and some margin
tran 5n 36u 0 5n
linearize v(outp) v(outn)
wrdata imd3.dat v(outp) v(outn)
.endc
.end
