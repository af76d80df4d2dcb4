SABRIT input capacitor bank levels and input parasitics
.param code=0 drive_p=1 drive_n=0

* Bank with the photodiode across it
Xbank xp xn t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 sabrit_c1_bank
Cpd xp xn 5p

* Supply
Vdd vdd 0 {vdd}

* Inputs at the input common mode
* Each input is held by its own source, so its current gives the capacitance
* to the other input and to ground. The AC drive moves from one input to the
* other between runs.
Vp xp 0 dc 0.6 ac {drive_p}
Vn xn 0 dc 0.6 ac {drive_n}

* Thermometer code from logic outputs through 1 kOhm
Vt0 t0_d 0 {(code > 0) ? vdd : 0}
Vt1 t1_d 0 {(code > 1) ? vdd : 0}
Vt2 t2_d 0 {(code > 2) ? vdd : 0}
Vt3 t3_d 0 {(code > 3) ? vdd : 0}
Vt4 t4_d 0 {(code > 4) ? vdd : 0}
Vt5 t5_d 0 {(code > 5) ? vdd : 0}
Vt6 t6_d 0 {(code > 6) ? vdd : 0}
Vtb0 tb0_d 0 {(code > 0) ? 0 : vdd}
Vtb1 tb1_d 0 {(code > 1) ? 0 : vdd}
Vtb2 tb2_d 0 {(code > 2) ? 0 : vdd}
Vtb3 tb3_d 0 {(code > 3) ? 0 : vdd}
Vtb4 tb4_d 0 {(code > 4) ? 0 : vdd}
Vtb5 tb5_d 0 {(code > 5) ? 0 : vdd}
Vtb6 tb6_d 0 {(code > 6) ? 0 : vdd}
Rt0 t0_d t0 1k
Rt1 t1_d t1 1k
Rt2 t2_d t2 1k
Rt3 t3_d t3 1k
Rt4 t4_d t4 1k
Rt5 t5_d t5 1k
Rt6 t6_d t6 1k
Rtb0 tb0_d tb0 1k
Rtb1 tb1_d tb1 1k
Rtb2 tb2_d tb2 1k
Rtb3 tb3_d tb3 1k
Rtb4 tb4_d tb4 1k
Rtb5 tb5_d tb5 1k
Rtb6 tb6_d tb6 1k

.control
set omega = 62831.853
set worst_level = 0
set worst_mismatch = 0

* C2's unit counts at each code (C2_LEVELS in tools/gen_filter_banks.py)
* C1 with the photodiode follows C2's level table, so C1 over C2, and with it
* Q, holds at every code.
compose c2_levels values 28 30 33 36 39 42 46 50

* Measure every code at 10 kHz, driving xp and then xn
* With one input driven, the current of the held input gives the capacitance
* between the inputs, and the driven input's current that plus its own to
* ground. The differential-mode capacitance that the filter sees is the one
* between the inputs plus a quarter of the two to ground.
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam drive_p = 1
  alterparam drive_n = 0
  reset
  ac lin 1 10k 10k
  let between = imag(i(vn)) / $omega
  let to_ground_p = -imag(i(vp)) / $omega - between
  set between = "$&between"
  set to_ground_p = "$&to_ground_p"
  alterparam drive_p = 0
  alterparam drive_n = 1
  reset
  ac lin 1 10k 10k
  let to_ground_n = -imag(i(vn)) / $omega - $between
  let differential = $between + ($to_ground_p + to_ground_n) / 4
  if $code = 0
    set first = "$&differential"
  end

  * Compare the level with C2's and keep the worst figures
  let level_error = 100 * (differential / $first / (c2_levels[$code] / c2_levels[0]) - 1)
  let mismatch = 100 * abs($to_ground_p - to_ground_n) / max($to_ground_p, to_ground_n)
  if abs(level_error) > abs($worst_level)
    set worst_level = "$&level_error"
  end
  if mismatch > $worst_mismatch
    set worst_mismatch = "$&mismatch"
  end
  let differential_pf = differential * 1e12
  let parasitic_p_ff = $to_ground_p * 1e15
  let parasitic_n_ff = to_ground_n * 1e15
  echo "code = $code"
  echo "differential_pf = $&differential_pf"
  echo "parasitic_xp_ff = $&parasitic_p_ff"
  echo "parasitic_xn_ff = $&parasitic_n_ff"
end

echo "level_error_pct = $worst_level"
echo "parasitic_mismatch_pct = $worst_mismatch"
.endc
.end
