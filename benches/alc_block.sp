SABRIT ALC DAC alone, every code
* The inputs are held at 0.46 V, the lowest input common mode at slow: the
* trip point less the 66 mV that a full-scale sink-against-source error moves
* it at gain code 7.

* Supply and inputs
Vdd vdd 0 {vdd}
.param hold=0.46
Vinp inp 0 {hold}
Vinn inn 0 {hold}

* Header line
* A diode like the core's reference carries the bench's 10 uA.
Iref ibias 0 10u
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Code bits from one swept level, each through 1 kOhm
Vcode code 0 0
Ba7 a7_d 0 V = v(vdd) * (floor(v(code)/128 + 1e-6) - 2*floor(v(code)/256 + 1e-6))
Ba6 a6_d 0 V = v(vdd) * (floor(v(code)/64 + 1e-6) - 2*floor(v(code)/128 + 1e-6))
Ba5 a5_d 0 V = v(vdd) * (floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
Ba4 a4_d 0 V = v(vdd) * (floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
Ba3 a3_d 0 V = v(vdd) * (floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
Ba2 a2_d 0 V = v(vdd) * (floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
Ba1 a1_d 0 V = v(vdd) * (floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
Ba0 a0_d 0 V = v(vdd) * (floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
Bab7 ab7_d 0 V = v(vdd) - v(a7_d)
Bab6 ab6_d 0 V = v(vdd) - v(a6_d)
Bab5 ab5_d 0 V = v(vdd) - v(a5_d)
Bab4 ab4_d 0 V = v(vdd) - v(a4_d)
Bab3 ab3_d 0 V = v(vdd) - v(a3_d)
Bab2 ab2_d 0 V = v(vdd) - v(a2_d)
Bab1 ab1_d 0 V = v(vdd) - v(a1_d)
Bab0 ab0_d 0 V = v(vdd) - v(a0_d)
Ra7 a7_d a7 1k
Ra6 a6_d a6 1k
Ra5 a5_d a5 1k
Ra4 a4_d a4 1k
Ra3 a3_d a3 1k
Ra2 a2_d a2 1k
Ra1 a1_d a1 1k
Ra0 a0_d a0 1k
Rab7 ab7_d ab7 1k
Rab6 ab6_d ab6 1k
Rab5 ab5_d ab5 1k
Rab4 ab4_d ab4 1k
Rab3 ab3_d ab3 1k
Rab2 ab2_d ab2 1k
Rab1 ab1_d ab1 1k
Rab0 ab0_d ab0 1k

* Bypass open, as between loads
Rbyp byp 0 1k
Vbypb bypb_d 0 {vdd}
Rbypb bypb_d bypb 1k

Xalc inp inn ibias a7 a6 a5 a4 a3 a2 a1 a0 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0 byp bypb vdd 0
+ sabrit_alc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep every code
dc Vcode 0 255 1
let sink = -i(vinp)
let source = i(vinn)
let supply = -i(vdd)
wrdata alc_block.dat sink source supply
.endc
.end
