* SABRIT second stage

.subckt sabrit_stage2 inp inn outp outn h vss

* Inverters, 100 uA each
XMnp outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm for the inner Miller loop, L for 60 dB at fast
XMpp outp inp h h sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches the NMOS width, header near 1.25 V
XMnn outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as XMnp
XMpn outn inn h h sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as XMpp

.ends sabrit_stage2
