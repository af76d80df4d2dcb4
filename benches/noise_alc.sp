SABRIT input noise with the ALC DAC cancelling an ambient
.include @HEADER@
.include @NETLIST@
.param gain_code=4 cap_code=3
.param alc_code=@CODE@ ambient=0
@FIXTURE@
.options klu=0

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Photocurrent as the noise input
Iph inn inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
@BALANCE@
* The code against its ambient
reset
op
let residual = v(outp) - v(outn)
echo "full_residual_v = $&residual" > noise_alc.txt
echo "full_ambient_a = $balanced" >> noise_alc.txt
noise v(outp, outn) Iph lin 1 100k 100k
let level = inoise_spectrum
echo "full_inoise = $&level" >> noise_alc.txt
destroy all

* Code 0 without ambient
alterparam alc_code = 0
alterparam ambient = 0
reset
noise v(outp, outn) Iph lin 1 100k 100k
let level = inoise_spectrum
echo "zero_inoise = $&level" >> noise_alc.txt
.endc
.end
