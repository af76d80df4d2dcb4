SABRIT R2 against one resistor unit
* R2 is two strings of two units in parallel, so it equals one unit. The
* amplifier holds g at the 0.6 V common mode, and a 10 uA current is forced
* into x and into the free end of a lone kit unit beside it.

* Amplifier input held at the common mode
Vg g 0 0.6

* R2 and one unit, each fed a current
Xr2 g x 0 sabrit_r2
Ir2 0 x 10u
Xunit g u 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
Iunit 0 u 10u

.control
op
let r2_ohm = (v(x) - v(g)) / 10u
let unit_ohm = (v(u) - v(g)) / 10u
let r2_error = 100 * (r2_ohm / unit_ohm - 1)
echo "r2_ohm = $&r2_ohm"
echo "unit_ohm = $&unit_ohm"
echo "r2_error_pct = $&r2_error"
.endc
.end
