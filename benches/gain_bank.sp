SABRIT gain resistor R3 against the 2 dB ladder
* Each copy of the bank has one gain code's switches closed. The amplifier
* holds out at the 0.6 V common mode, and a 1 uA photocurrent enters x, so
* x sits 10 to 50 mV above it. The ladder starts at 4 kit units at gain
* code 0 and rises 2 dB a code. The unit is simulated beside the banks and
* carries the same current as a unit of the string.

Vdd vdd 0 {vdd}
Vout out 0 0.6

* Banks at gain codes 0 to 7, ports x out s0..s7 sb0..sb7 vdd vss
Xb0 x0 out vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 sabrit_gain_bank
Xb1 x1 out 0 vdd 0 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd 0 sabrit_gain_bank
Xb2 x2 out 0 0 vdd 0 0 0 0 0 vdd vdd 0 vdd vdd vdd vdd vdd vdd 0 sabrit_gain_bank
Xb3 x3 out 0 0 0 vdd 0 0 0 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 sabrit_gain_bank
Xb4 x4 out 0 0 0 0 vdd 0 0 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 sabrit_gain_bank
Xb5 x5 out 0 0 0 0 0 vdd 0 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 sabrit_gain_bank
Xb6 x6 out 0 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd vdd 0 vdd vdd 0 sabrit_gain_bank
Xb7 x7 out 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 sabrit_gain_bank
I0 0 x0 1u
I1 0 x1 1u
I2 0 x2 1u
I3 0 x3 1u
I4 0 x4 1u
I5 0 x5 1u
I6 0 x6 1u
I7 0 x7 1u

* One kit unit
Xunit u out 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
Iunit 0 u 1u

.control
op
let unit_ohm = (v(u) - v(out)) / 1u
echo "unit_ohm = $&unit_ohm"
let worst = 0
foreach code 0 1 2 3 4 5 6 7
  let r3 = (v(x$code) - v(out)) / 1u
  let error = 20 * log10(r3 / (4 * unit_ohm * 10^($code / 10)))
  echo "r3_ohm_code$code = $&r3"
  echo "error_db_code$code = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo "ladder_error_db = $&worst"
.endc
.end
