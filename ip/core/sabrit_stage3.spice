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

.ends sabrit_stage3
