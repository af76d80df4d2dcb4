SABRIT comparator decision time bench
.param input=2.8m input_centre=0.9 cap_code=3
.include $ROOT/benches/cal_block.inc

* Time allowed
* The logic raises cmp_clk at the clock edge that leaves HOLD and reads the decision
* at the next rising edge, where the strobe ends and the next code is loaded, so the
* decision has one period of 100 ns. The launch flip-flop's clock-to-output (0.8 ns),
* the next-code gates and the capture flip-flop's setup (up to 1.8 ns) take under
* 5 ns in the kit's slow Liberty (ss, -40 C, 1.60 V). Another 5 ns is kept for the
* flow's derate and clock skew, so the decision must reach the logic's input (the
* decision buffer's output) within 90 ns of the comparator's clock.

* Smallest input that the search must resolve
* An input under the comparator's 3-sigma offset (2.9 mV at slow, comparator bench)
* is decided by the offset anyway, so the search needs a prompt decision only from
* there up. The bench applies 2.8 mV of either sign at the pins, just under it.

* Replica input, low before the first strobe, then high, then low again
* 20 kOhm on the replica's 7.9 pF settles each step within 1 us and leaves vrep
* almost free during the 100 ns strobe.
Vstep step 0 pwl(0 {input_centre - input} 1.3u {input_centre - input} 1.301u {input_centre + input}
+ 2.5u {input_centre + input} 2.501u {input_centre - input})
Rstep step vrep 20k

* Strobe, one clock period high every 1.2 us as in the search
Vstrobe strobe 0 pulse(0 {vdd} 1.1u 1n 1n 99n 1.2u)
Rstrobe strobe cmp_clk 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Centre the input on the divider
op
let centre = v(vhalf)
alterparam input_centre = $&centre
reset

* Keep the step at 0.2 ns or less
* Coarser steps shorten the regeneration by up to 20 %. At 0.2 ns the figure lies
* within 4 % of a run at 0.05 ns.
save v(vrep) v(vhalf) v(cmp_clock) v(cmp_logic)
tran 0.02n 4.5u 0 0.2n
wrdata decision.dat v(vrep) v(vhalf) v(cmp_clock) v(cmp_logic)
.endc
.end
