* SABRIT header bias

.subckt sabrit_bias ibias h1 h2 h3 ha hc vdd

* Reference diode, 10 uA drawn out of ibias
* Every header is 1 um long because the reference sits near 0.7 V VSD and the
* headers near 0.3 V at slow. At 0.5 um the mirror lost 16% there.
* At the fast corner the reference sits near 0.5 V and the headers near 0.9 V,
* so the headers run up to 8% high. That costs only current at fast, where no
* row bounds it, so the headers are not lengthened further.
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA/um, overdrive near 0.1 V

* Stage 1 and its network, 142 uA
XMh1a h1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57 l=1 ad=16.53 as=16.53 pd=114.58 ps=114.58 $ 71 uA
XMh1b h1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57 l=1 ad=16.53 as=16.53 pd=114.58 ps=114.58 $ 71 uA

* Stage 2 and its network, 700 uA
XMh2a h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh2b h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh2c h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh2d h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh2e h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh2f h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh2g h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA

* Stage 3 and the common-mode sinks, 700 uA
XMh3a h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh3b h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh3c h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh3d h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh3e h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh3f h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA
XMh3g h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA

* Common-mode error amplifier, 42 uA and 75 uA
XMha ha ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ replica and its load at the stage-1 density
XMhc hc ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 25 uA and 50 uA inverters

.ends sabrit_bias
