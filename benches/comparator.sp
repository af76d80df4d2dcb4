SABRIT comparator offset bench
.param ramp_span=10m ramp_centre=0.9 cap_code=3
.include $ROOT/benches/cal_block.inc

* Replica input, a slow ramp through a high impedance
* The ramp moves 0.4 mV from one strobe to the next. 100 kOhm on the replica's
* 7.9 pF leaves vrep almost as free as the held replica during a decision, so the
* kickback acts as it does in the search.
Vramp ramp 0 pwl(0 {ramp_centre - ramp_span} 1u {ramp_centre - ramp_span}
+ 21u {ramp_centre + ramp_span} 41u {ramp_centre - ramp_span})
Rramp ramp vrep 100k

* Strobe, one clock period high in every four
* Three periods of precharge let vhalf recover from the last kick, as it does
* over the eleven cycles between strobes of the search.
Vstrobe strobe 0 pulse(0 {vdd} 1.1u 1n 1n 99n 400n)
Rstrobe strobe cmp_clk 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Centre the ramp on the divider
op
let centre = v(vhalf)
alterparam ramp_centre = $&centre
reset

save v(vrep) v(vhalf) v(cmp_clock) v(cmp_logic)
tran 2n 41u 0 10n
wrdata comparator.dat v(vrep) v(vhalf) v(cmp_clock) v(cmp_logic)
.endc
.end
