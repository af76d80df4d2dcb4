SABRIT core open-loop gain
* The loop is closed at DC only, through 1 GH from each output to its own
* input, so each side rests at its trip point and the AC gain is open loop.

* Supply and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Rbias ibias 0 10Meg

* Core with the filter's loads
* Each output carries 2 pF and R3 + R2 (25.1 k + 2.5 k) to the other side's
* virtual ground, drawn here as one resistor between the outputs.
Xcore gp gn outp outn ibias vdd 0 sabrit_core
Cloadp outp 0 2p
Cloadn outn 0 2p
Rload outp outn 55.2k

* DC feedback and differential drive
Lfbp outp gp 1G
Lfbn outn gn 1G
Vin inp 0 dc 0 ac 0.5
Ein inn 0 inp 0 -1
Cinp inp gp 1
Cinn inn gn 1

.control
ac dec 20 1 1G
let gain = db((v(outp) - v(outn)) / (v(gp) - v(gn)))
meas ac gain_db find gain at=100
meas ac ugf_hz when gain=0
.endc
.end
