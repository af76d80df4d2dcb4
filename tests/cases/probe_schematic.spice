* Test case written by tools/gen_probe_cases.py from ip/core/sabrit_core.spice
* Hierarchical schematic of the core

* SABRIT amplifier core

* SABRIT header bias

.subckt sabrit_bias ibias h1 h2 h3 ha hc vdd

* Reference diode, 10 uA drawn out of ibias
* Every header is 1 um long because the reference sits near 0.7 V VSD and the
* headers near 0.3 V at slow. At 0.5 um the mirror lost 16% there.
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

* Wire load of the header rails
Cwh1 h1 vdd 50f
Cwh2 h2 vdd 30f
Cwh3 h3 vdd 80f

.ends sabrit_bias
* SABRIT input stage

.subckt sabrit_stage1 inp inn outp outn h vss

* Input inverters, 21 uA each
* Every NMOS in the path carries about 2.1 uA per um of width, at 0.3 um or
* 0.6 um length alike, so each node rests at one trip point (0.58 V at tt).
XMnp outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm 0.7 mS with the PMOS, sets the loop UGF with Cc
XMpp outp inp h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for gain and flicker noise
XMnn outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMnp
XMpn outn inn h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMpp

* Wire load to the compensation capacitors
Cwp outp vss 30f
Cwn outn vss 30f

.ends sabrit_stage1
* SABRIT second stage

.subckt sabrit_stage2 inp inn outp outn h vss

* Inverters, 100 uA each
XMnp outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm for the inner Miller loop, L for 60 dB at fast
XMpp outp inp h h sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches the NMOS width, header near 1.25 V
XMnn outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as XMnp
XMpn outn inn h h sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as XMpp

* Wire load to the output stage gates
Cwp outp vss 30f
Cwn outn vss 30f

.ends sabrit_stage2
* SABRIT output stage

.subckt sabrit_stage3 inp inn outp outn h vss

* Output inverters, 350 uA from each PMOS
* The NMOS takes only 50 uA of it and the common-mode sinks take the rest. The
* input common mode then moves the output little, which keeps the loop through
* the crossed capacitor weak.
XMnp outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 50 uA, common-mode gain of the stage 0.34
XMpp outp inp h h sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 1.8 uA/um, VDsat under 0.1 V at 0.85 V out
XMnn outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMnp
XMpn outn inn h h sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ as XMpp

* Wire load to the filter banks
Cwp outp vss 60f
Cwn outn vss 60f

.ends sabrit_stage3
* SABRIT common-mode network 1

.subckt sabrit_network1 p n h vss

* Self-loaded inverters, 25 uA each
XMnsp p p vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2.4 times the stage current, common-mode gain 0.39 at slow
XMpsp p p h h sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as the stage PMOS density
XMnsn n n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMnsp
XMpsn n n h h sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMpsp

* Cross-coupled inverters
* They match the self-loaded pair, so the differential load is only gds.
XMncp p n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to XMnsp
XMpcp p n h h sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to XMpsp
XMncn n p vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to XMnsp
XMpcn n p h h sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to XMpsp

.ends sabrit_network1
* SABRIT common-mode network 2

.subckt sabrit_network2 p n h vss

* Self-loaded inverters, 124 uA each
XMnsp p p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 2.5 times the stage current, common-mode gain 0.42 at slow
XMpsp p p h h sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as the stage PMOS density
XMnsn n n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as XMnsp
XMpsn n n h h sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as XMpsp

* Cross-coupled inverters
* They match the self-loaded pair, so the differential load is only gds.
XMncp p n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ equal to XMnsp
XMpcp p n h h sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ equal to XMpsp
XMncn n p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ equal to XMnsp
XMpcn n p h h sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ equal to XMpsp

.ends sabrit_network2
* SABRIT Miller compensation

.subckt sabrit_miller n1p n1n n2p n2n outp outn vss

* Around stage 2
XCap n1p n2p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 0.1 pF, more costs phase margin at fast
XCan n1n n2n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ equal to XCap

* Around stage 3
* The 1.25 kOhm in series damps the inner loop through stages 2 and 3, which
* otherwise peaks near 150 MHz and leaves under 4 dB of gain margin at fast.
XCbp dp outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF, splits the stage-2 and output poles
XCbn dn outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ equal to XCbp
XRdp1 n2p dp vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ two units in parallel, 1.25 kOhm
XRdp2 n2p dp vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ as XRdp1
XRdn1 n2n dn vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ as XRdp1
XRdn2 n2n dn vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ as XRdp1

* Around stages 2 and 3, crossed
* Two stages do not invert, so each capacitor lands on the other output.
XCcp n1p outn sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 $ 1.8 pF, loop UGF 45 to 53 MHz over corners
XCcn n1n outp sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 $ equal to XCcp

.ends sabrit_miller
* SABRIT output common-mode sense

.subckt sabrit_cm_sense outp outn sense vss

* Average the outputs
XRp outp sense vss sky130_fd_pr__res_high_po w=0.69 l=250 $ about 118 kOhm, loads each output by under 1%
XRn outn sense vss sky130_fd_pr__res_high_po w=0.69 l=250 $ equal to XRp

* Bypass the resistors
* Without them the sense node pole falls near 20 MHz, inside the control loop.
XCp outp sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, twice the sense node load
XCn outn sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ equal to XCp

.ends sabrit_cm_sense
* SABRIT output common-mode control

.subckt sabrit_cm_control sense outp outn ha hc vss

* Compare with the trip point of a stage-1 replica
* Its self-loaded twin sets the gain near -1 and holds err at the trip point.
XMna err sense vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the stage-1 NMOS
XMpa err sense ha ha sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the stage-1 PMOS
XMnl err err vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to XMna
XMpl err err ha ha sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to XMpa

* Invert again, gain near -0.5
XMnc ctrl err vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the load, sets the loop UGF near 70 MHz
XMpc ctrl err hc hc sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to the NMOS width
XMnd ctrl ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same density as the sinks it mirrors
XMpd ctrl ctrl hc hc sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to the NMOS width

* Sink the output current
XMsp outp ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 300 uA, six times the stage-3 NMOS
XMsn outn ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ equal to XMsp

* Wire load of the sense line
Cws sense vss 10f

.ends sabrit_cm_control

.subckt sabrit_core gp gn outp outn ibias vdd vss

* Header bias
Xbias ibias h1 h2 h3 ha hc vdd sabrit_bias

* Signal path
Xstage1 gp gn n1p n1n h1 vss sabrit_stage1
Xnetwork1 n1p n1n h1 vss sabrit_network1
Xstage2 n1p n1n n2p n2n h2 vss sabrit_stage2
Xnetwork2 n2p n2n h2 vss sabrit_network2
Xstage3 n2p n2n outp outn h3 vss sabrit_stage3
Xmiller n1p n1n n2p n2n outp outn vss sabrit_miller

* Output common mode
Xsense outp outn sense vss sabrit_cm_sense
Xcontrol sense outp outn ha hc vss sabrit_cm_control

.ends sabrit_core
