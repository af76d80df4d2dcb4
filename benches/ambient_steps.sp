SABRIT ALC steps near 200 uA in the whole circuit
.include @HEADER@
.include @NETLIST@
.param gain_code=4 cap_code=3
.param alc_code=200 ambient=0
@FIXTURE@

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

.control
set num_threads=1
option numdgt=9
@BALANCE@
* Transimpedance at the balance, from 1 uA more ambient
reset
op
let first = v(outp) - v(outn)
set first = "$&first"
let more = $balanced + 1e-6
alterparam ambient = $&more
reset
op
let slope = (v(outp) - v(outn) - $first) / 1e-6
echo "slope_ohm = $&slope" > ambient_steps.txt
echo "balanced_a = $balanced" >> ambient_steps.txt
@POINTS@
.endc
.end
