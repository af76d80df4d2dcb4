* Test case written by tools/gen_probe_cases.py from ip/core/sabrit_core.spice
* One stage-2 NMOS finger of the p side has its source on vdd

.subckt sabrit_core gp gn outp outn ibias vdd vss
X0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X1 h1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=16.53 pd=114.6 as=16.53 ps=114.6 w=57 l=1
X2 h1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=16.53 pd=114.6 as=16.53 ps=114.6 w=57 l=1
X3 h2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1 m=7
X4 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X5 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X6 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X7 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X8 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X9 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X10 h3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=160.6 as=23.2 ps=160.6 w=80 l=1
X11 ha ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=9.86 pd=68.58 as=9.86 ps=68.58 w=34 l=1
X12 hc ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=1
X13 n1p gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.6
X14 n1p gp h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.7
X15 n1n gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.6
X16 n1n gn h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.7
X17 n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.6
X18 n1p n1p h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.7
X19 n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.6
X20 n1n n1n h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.7
X21 n1p n1n vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.6
X22 n1p n1n h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.7
X23 n1n n1p vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.6
X24 n1n n1p h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.7
X25 n2p n1p vdd vss sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.6
X26 vss n1p n2p vss sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.6
X27 n2p n1p h2 h2 sky130_fd_pr__pfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=0.7
X28 n2n n1n vss vss sky130_fd_pr__nfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=0.6
X29 n2n n1n h2 h2 sky130_fd_pr__pfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=0.7
X30 n2p n2p vss vss sky130_fd_pr__nfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.6
X31 n2p n2p h2 h2 sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.7
X32 n2n n2n vss vss sky130_fd_pr__nfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.6
X33 n2n n2n h2 h2 sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.7
X34 n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.6
X35 n2p n2n h2 h2 sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.7
X36 n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.6
X37 n2n n2p h2 h2 sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.7
X38 outp n2p vss vss sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.3
X39 outp n2p h3 h3 sky130_fd_pr__pfet_01v8_lvt ad=55.68 pd=384.6 as=55.68 ps=384.6 w=192 l=0.35
X40 outn n2n vss vss sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.3
X41 outn n2n h3 h3 sky130_fd_pr__pfet_01v8_lvt ad=55.68 pd=384.6 as=55.68 ps=384.6 w=192 l=0.35
X42 n1p n2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
X43 n1n n2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
X44 xmiller_dp outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X45 xmiller_dn outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X46 n2p xmiller_dp vss sky130_fd_pr__res_high_po w=1.41 l=9.65
X47 n2p xmiller_dp vss sky130_fd_pr__res_high_po w=1.41 l=9.65
X48 n2n xmiller_dn vss sky130_fd_pr__res_high_po w=1.41 l=9.65
X49 n2n xmiller_dn vss sky130_fd_pr__res_high_po w=1.41 l=9.65
X50 n1p outn sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8
X51 n1n outp sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8
X52 outp sense vss sky130_fd_pr__res_high_po w=0.69 l=250
X53 outn sense vss sky130_fd_pr__res_high_po w=0.69 l=250
X54 outp sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X55 outn sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X56 a_1203_n512# sense vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10
+ l=0.6
X57 ha sense a_1203_n512# ha sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.7
X58 a_1203_n512# a_1203_n512# vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58
+ w=10 l=0.6
X59 ha a_1203_n512# a_1203_n512# ha sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20
+ l=0.7
X60 xcontrol_ctrl a_1203_n512# vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58
+ w=12 l=0.3
X61 hc a_1203_n512# xcontrol_ctrl hc sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58
+ w=12 l=0.35
X62 xcontrol_ctrl xcontrol_ctrl vss vss sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96
+ ps=48.58 w=24 l=0.3
X63 hc xcontrol_ctrl xcontrol_ctrl hc sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58
+ w=24 l=0.35
X64 outp xcontrol_ctrl vss vss sky130_fd_pr__nfet_01v8_lvt ad=41.76 pd=288.6 as=41.76 ps=288.6 w=144
+ l=0.3
X65 outn xcontrol_ctrl vss vss sky130_fd_pr__nfet_01v8_lvt ad=41.76 pd=288.6 as=41.76 ps=288.6 w=144
+ l=0.3
X66 h1 h1 h1 h1 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.7
X67 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.6
X68 sense sense sense vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.6
C0 n1p vss 12.4f
C1 n1n vss 12.1f
C2 sense vss 3.2f
C3 h1 vdd 41.7f
C4 n1p n2p 0.8f
C5 sense outp 1.1f
.ends sabrit_core
