SABRIT input common mode at gain code 7
.include @HEADER@
.include @NETLIST@
.param gain_code=7 cap_code=3
.param alc_code=0 ambient=0
@FIXTURE@

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

.control
set num_threads=1
option numdgt=9
op
let common = (v(inp) + v(inn)) / 2
echo "input_cm_v = $&common" > input_cm.txt
.endc
.end
