* The cells of bench noise
* sabrit_core, extracted by Magic
.subckt sabrit_core gp gn outp outn ibias vdd vss
.ends
