* SABRIT model fit, filter elements and amplifier core
.include @HEADER@
.include @NETLIST@

* Supply and bias
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Ibias ibias 0 10u
Rbias ibias 0 10Meg

* MIM unit, measured on its own
Vunit_top unit_top 0 dc 0.6 ac 1
Xunit unit_top unit_bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vunit_bot unit_bot unit_cm 0
Vunit_cm unit_cm 0 0.6

* R2 and R3 at gain code 4, from x to an AC ground at the common mode
* Every filter node rests near the 0.6 V trip point of the amplifier.
Vcm cm 0 0.6
Vr2 r2_x 0 dc 0.6 ac 1
Xr2 r2_g r2_x 0 sabrit_r2
Vr2_g r2_g cm 0
Vr3 r3_x 0 dc 0.6 ac 1
Xr3 r3_x r3_out 0 0 0 0 vdd 0 0 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 sabrit_gain_bank
Vr3_out r3_out cm 0

* Capacitor banks at every code
@BANKS@

* Core with the filter's loads
* Each output carries 2 pF and R3 + R2 (25.1 k + 2.5 k) to the other side's
* virtual ground, drawn as one resistor between the outputs. The loop is closed
* at DC only, through 1 GH, so the AC gain is open loop.
Xcore gp gn outp outn ibias vdd_core 0 sabrit_core
Cloadp outp 0 2p
Cloadn outn 0 2p
Rload outp outn 55.2k
Lfbp outp gp 1G
Lfbn outn gn 1G
Vin inp 0 dc 0 ac 0.5
Ein inn 0 inp 0 -1
Cinp inp gp 1
Cinn inn gn 1

* ALC DAC with its inputs held at the common mode
* Code 0, then every bit on for the end-point steps.
Vdd_alc vdd_alc 0 {vdd}
Valcp alc_inp cm 0
Valcn alc_inn cm 0
Valc_on alc_on 0 0
Balc_off alc_off 0 V = v(vdd_alc) - v(alc_on)
Ralc_byp alc_byp 0 1k
Xalc alc_inp alc_inn ibias alc_on alc_on alc_on alc_on alc_on alc_on alc_on alc_on
+ alc_off alc_off alc_off alc_off alc_off alc_off alc_off alc_off alc_byp vdd_alc vdd_alc 0 sabrit_alc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Core and DAC supply currents, DAC at code 0
op
let idd_core = -i(vcore)
let idd_alc = -i(vdd_alc)
let sink_zero = -i(valcp)
let source_zero = i(valcn)
wrdata model_current.dat idd_core idd_alc sink_zero source_zero

* DAC at full scale
let vdd_level = v(vdd_alc)
alter valc_on dc = $&vdd_level
op
let sink_full = -i(valcp)
let source_full = i(valcn)
wrdata model_alc.dat sink_full source_full
alter valc_on dc = 0

* Elements at 1 MHz
ac lin 1 1Meg 1Meg
let omega = 2 * pi * real(frequency)
let c_unit = abs(imag(i(vunit_bot))) / omega
let r2_ohm = 1 / abs(real(i(vr2)))
let r3_ohm = 1 / abs(real(i(vr3)))
@BANKVECTORS@
wrdata model_elements.dat c_unit r2_ohm r3_ohm @BANKNAMES@

* Open-loop response of the core
ac dec 20 1 1G
let gain = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
wrdata model_core.dat gain
.endc
.end
