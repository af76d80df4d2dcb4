SABRIT comparator offset, drawn comparator alone
.param ramp_span=10m ramp_centre=0.9

* Comparator with the decision buffer's input as its load
* The load is the A pin of sky130_fd_sc_hd__buf_2 (1.8 fF) and 10 fF of wire.
Xcmp vrep vhalf cmp_clock pd cmp_out vdd 0 sabrit_comparator
Cload cmp_out 0 12f

* Supply
Vdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1

* Powered up, as pd from a logic output
Rpd pd 0 1k

* Half-supply input
* The divider is two 20 kOhm halves, 10 kOhm seen from vhalf. Its reservoir
* copies the replica bank at every code, so both inputs carry the bank's 8 pF
* at code 0, where the slow corner decides, and the kicks match.
Vhalf half 0 {vdd / 2}
Rhalf half vhalf 10k
Chalf vhalf 0 8p

* Replica input, a slow ramp through 20 kOhm on the replica's 8 pF
* The ramp moves 0.4 mV from one strobe to the next. Strobes come every
* 1.2 us as in the search, so each input settles between them.
Vramp ramp 0 pwl(0 {ramp_centre - ramp_span} 1u {ramp_centre - ramp_span}
+ 61u {ramp_centre + ramp_span} 121u {ramp_centre - ramp_span})
Rramp ramp vrep 20k
Crep vrep 0 8p

* Strobe, one clock period high every 1.2 us, with 1 ns edges from 200 Ohm
Vstrobe strobe 0 pulse(0 {vdd} 1.1u 1n 1n 99n 1.2u)
Rstrobe strobe cmp_clock 200

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Centre the ramp on the divider
op
let centre = v(vhalf)
alterparam ramp_centre = $&centre
reset

save v(vrep) v(vhalf) v(cmp_clock) v(cmp_out)
tran 2n 121u 0 10n
wrdata comparator_block.dat v(vrep) v(vhalf) v(cmp_clock) v(cmp_out)
.endc
.end
