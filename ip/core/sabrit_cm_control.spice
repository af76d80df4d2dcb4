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

.ends sabrit_cm_control
