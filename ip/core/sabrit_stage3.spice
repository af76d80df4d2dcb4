* SABRIT output stage

.subckt sabrit_stage3 inp inn outp outn h vss

* Output inverters, 350 uA from each PMOS
* The NMOS takes only 50 uA of it and the common-mode sinks take the rest. The
* input common mode then moves the output little, which keeps the loop through
* the crossed capacitor weak.
* The header node sits one PMOS gate-source voltage above n2p, and at the fast
* corner that voltage is small. The PMOS is kept narrow so that its source stays
* far enough above the output's upper peak to hold it in saturation.
XMnp outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 50 uA, common-mode gain of the stage 0.34
XMpp outp inp h h sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 7.3 uA/um, lifts h3 0.48 V above the output at fast
XMnn outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMnp
XMpn outn inn h h sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as XMpp

.ends sabrit_stage3
