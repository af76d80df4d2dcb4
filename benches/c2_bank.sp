SABRIT C2 bank levels and parasitic at g

* Supply and code
Vdd vdd 0 {vdd}
.param code = 3

* Drive g and hold out, both at the trip point
* The current in Vout is C2 alone; the current in Vg adds the parasitic from
* g to every other node, which sits at AC ground.
Vg g 0 dc 0.6 ac 1
Vout out 0 dc 0.6

* Thermometer lines through 1 kOhm
Vt0 t0_drive 0 {vdd * (code > 0)}
Vt1 t1_drive 0 {vdd * (code > 1)}
Vt2 t2_drive 0 {vdd * (code > 2)}
Vt3 t3_drive 0 {vdd * (code > 3)}
Vt4 t4_drive 0 {vdd * (code > 4)}
Vt5 t5_drive 0 {vdd * (code > 5)}
Vt6 t6_drive 0 {vdd * (code > 6)}
Vtb0 tb0_drive 0 {vdd * (code <= 0)}
Vtb1 tb1_drive 0 {vdd * (code <= 1)}
Vtb2 tb2_drive 0 {vdd * (code <= 2)}
Vtb3 tb3_drive 0 {vdd * (code <= 3)}
Vtb4 tb4_drive 0 {vdd * (code <= 4)}
Vtb5 tb5_drive 0 {vdd * (code <= 5)}
Vtb6 tb6_drive 0 {vdd * (code <= 6)}
Rt0 t0_drive t0 1k
Rt1 t1_drive t1 1k
Rt2 t2_drive t2 1k
Rt3 t3_drive t3 1k
Rt4 t4_drive t4 1k
Rt5 t5_drive t5 1k
Rt6 t6_drive t6 1k
Rtb0 tb0_drive tb0 1k
Rtb1 tb1_drive tb1 1k
Rtb2 tb2_drive tb2 1k
Rtb3 tb3_drive tb3 1k
Rtb4 tb4_drive tb4 1k
Rtb5 tb5_drive tb5 1k
Rtb6 tb6_drive tb6 1k

Xbank g out t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 sabrit_c2_bank

.control
* Measure every code at 10 kHz
let levels = vector(8)
let totals = vector(8)
let code = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 1 10k 10k
  let levels[code] = imag(i(vout)) / (2 * pi * 10k)
  let totals[code] = -imag(i(vg)) / (2 * pi * 10k)
  let code = code + 1
end

* Compare the levels with the 1.0845 series
let errors = vector(8)
let code = 0
while code < 8
  let errors[code] = 100 * (levels[code] / levels[0] / 1.0845 ^ code - 1)
  let code = code + 1
end
print levels errors
let worst = vecmax(abs(errors))
let c2_code0_pf = levels[0] * 1e12
let c2_code3_pf = levels[3] * 1e12
let parasitic = 100 * (totals[3] - levels[3]) / levels[3]
echo "level_error_pct = $&worst"
echo "c2_code0_pf = $&c2_code0_pf"
echo "c2_code3_pf = $&c2_code3_pf"
echo "g_parasitic_pct = $&parasitic"
.endc
.end
