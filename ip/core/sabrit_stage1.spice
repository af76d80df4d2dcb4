* SABRIT input stage

.subckt sabrit_stage1 inp inn outp outn h vss

* Input inverters, 21 uA each
* Every NMOS in the path carries about 2.1 uA per um of width, at 0.3 um or
* 0.6 um length alike, so each node rests at one trip point (0.58 V at tt).
XMnp outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm 0.7 mS with the PMOS, sets the loop UGF with Cc
XMpp outp inp h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for gain and flicker noise
XMnn outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMnp
XMpn outn inn h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMpp

.ends sabrit_stage1
