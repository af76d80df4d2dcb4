* SABRIT ambient-light cancellation DAC
.subckt sabrit_alc inp inn ibias a7 a6 a5 a4 a3 a2 a1 a0 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0 byp bypb
+ vdd vss

* Sink reference, 8 uA from the header line
* The copy sits at 1 um like the core's headers. Its VSD is 0.3 V above the
* core's reference diode, so it runs 5 % over the width ratio and the width is
* trimmed for 1.01 uA a step at tt.
XMCOPY nref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.1 l=1 ad=1.769 as=1.769 pd=13.38 ps=13.38
XMND nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ two sink units

* Source reference, the sink's 8 uA turned round
* The cascode holds the copy's drain near 0.5 V, where the sink units sit behind
* their switches, so the copy loses the sink's share to channel-length
* modulation. The diode's own switch copy puts its drain where the source units'
* drains sit. Without both, sink and source differed by 1.3 % at ff.
XMCAS xc nbias pref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC xc nref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ two sink units
XMPD pdx pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two source units
XMPDC pref vss pdx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight switch widths

* Filter bias of the sink line
* About 25 nA flows into nref through a wide diode, so the filter's gate sits one
* weak-inversion VGS above the line at every corner and its resistance tracks.
* The current joins the sink diode and reaches sink and source alike.
XMNBS nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB nbias nbias nref vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Filter bias of the source line
* A 1 uA replica of pref carries the same diode, so pref itself gives no current
* away. Its stacks of four units make a quarter unit. The line falls to 0.58 V
* at ss, which leaves no room for a PMOS filter below it, so both filters are
* NMOS.
XMRC1 prep nref rc1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRC2 rc1 nref rc2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRC3 rc2 nref rc3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRC4 rc3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRQ1 prep prep rp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRQ2 rp1 prep rp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRQ3 rp2 prep rp3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRQ4 rp3 prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBS pbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pbias pbias prep vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Filter resistors, 0.1 to 1 GOhm over the corners
* The resistor's own noise dominates the line at 100 kHz and falls as its value
* rises, so it must be far above any poly resistor that fits. Gmin and junction
* leakage of about 2 pA then shift the line by 0.2 mV at most.
XMRN1 nref nbias nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 nmid nbias ngate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP1 pref pbias pmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP2 pmid pbias pgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Filter bypass after a load
* Units switching on release a third of their channel charge onto the line, up
* to 0.1 V for 200 units. Closed, the line settles through its diode in about
* 0.3 us. Low-threshold devices keep the switch on at mid-rail at ss, where a
* minimum pair left the line 95 mV high.
XMBN1 nref byp ngate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 nref bypb ngate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 pref byp pgate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 pref bypb pgate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink units on inp, 4 uA each, binary weighted
* gm/Id is 4.5 to 6.0 over the corners, not 7: the kit's NMOS shows 1.75 times
* the long-channel thermal noise, and at 7 the sink alone would take 19 % of
* the shot noise it cancels. The units saturate from 0.27 V at ss.
* A 4 uA unit draws one device where four 1 uA units drew four, and every
* device of the extracted DAC costs the whole circuit's transients as much as
* a device of the amplifier. Bits 0 and 1 are stacks of four and two units in
* series, because narrow 1 uA devices ran 10 % off the wide units' density.
XMS0A sd0 ngate s0a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS0B s0a ngate s0b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS0C s0b ngate s0c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS0D s0c ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1A sd1 ngate s1a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1B s1a ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS2 sd2 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMS3 sd3 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XMS4 sd4 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
XMS5 sd5 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
XMS6 sd6 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16
XMS7 sd7 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32

* Sink switches
* Each is in triode and drops under 5 mV. Its width grows with the bit's
* current, in fingers of at most 8 um.
XMSW0 inp a0 sd0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW1 inp a1 sd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW2 inp a2 sd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW3 inp a3 sd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSW4 inp a4 sd4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSW5 inp a5 sd5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSW6 inp a6 sd6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSW7 inp a7 sd7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Source units into inn, 4 uA each, binary weighted
* gm/Id near 3.5 halves their noise against 7, and the source has the headroom.
* Bits 0 and 1 are stacks as in the sink.
XMO0A od0 pgate o0a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO0B o0a pgate o0b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO0C o0b pgate o0c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO0D o0c pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1A od1 pgate o1a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B o1a pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 od2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMO3 od3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMO4 od4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMO5 od5 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMO6 od6 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XMO7 od7 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32

* Source switches
* Each is a cascode, so its gate at vss puts the unit's drain one VSG below
* vdd whatever inn does. A low-threshold switch leaked 35 uA at ff with every
* bit off, so it is the standard device.
XMOW0 inn ab0 od0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOW1 inn ab1 od1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOW2 inn ab2 od2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOW3 inn ab3 od3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOW4 inn ab4 od4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOW5 inn ab5 od5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOW6 inn ab6 od6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOW7 inn ab7 od7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sabrit_alc
