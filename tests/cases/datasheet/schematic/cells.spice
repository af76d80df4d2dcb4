* The cells of bench noise
.subckt sabrit_core gp gn outp outn ibias vdd vss
.ends
