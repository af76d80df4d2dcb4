* SABRIT replica RC and half-supply divider
.subckt sabrit_replica vrep vhalf chgb dis pd pdb t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss

* Charge and discharge switches
XMCHG stop chgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; under 0.3 % of the string
XMDIS vrep dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clears 11 pF within a cycle

* Charge string, 53 units and three quarters
* The bank is a copy of C2, so the string sits half a geometric step (1.042) short
* of the level it copies and the search rounds to the nearest code. One unit moves
* the target by 1.8 % of the time constant; the quarter steps come from the unit
* in parallel with three in series.
XRS01 stop s01 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS02 s01 s02 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS03 s02 s03 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS04 s03 s04 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS05 s04 s05 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS06 s05 s06 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS07 s06 s07 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS08 s07 s08 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS09 s08 s09 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS10 s09 s10 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS16 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS17 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS18 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS19 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS20 s19 s20 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS21 s20 s21 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS22 s21 s22 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS23 s22 s23 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS24 s23 s24 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS25 s24 s25 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS26 s25 s26 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS27 s26 s27 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS28 s27 s28 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS29 s28 s29 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS30 s29 s30 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS31 s30 s31 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS32 s31 s32 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS33 s32 s33 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS34 s33 s34 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS35 s34 s35 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS36 s35 s36 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS37 s36 s37 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS38 s37 s38 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS39 s38 s39 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS40 s39 s40 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS41 s40 s41 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS42 s41 s42 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS43 s42 s43 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS44 s43 s44 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS45 s44 s45 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS46 s45 s46 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS47 s46 s47 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS48 s47 s48 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS49 s48 s49 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS50 s49 s50 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS51 s50 s51 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS52 s51 s52 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS53 s52 s53 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF1 s53 vrep vss sky130_fd_pr__res_high_po w=1.41 l=9.65 ; three quarters of a unit
XRF2 s53 f1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF3 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF4 f2 vrep vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* Replica bank, C2's unit and unit counts
* The top plate is on vrep. An open segment has its lower plate tied to vrep, so
* it holds no charge and never floats.
* Fixed part, 28 units
XCRF01 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF02 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF03 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF04 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF05 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF06 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF07 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF08 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF09 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF10 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF11 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF12 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF13 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF14 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF15 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF16 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF17 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF18 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF19 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF20 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF21 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF22 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF23 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF24 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF25 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF26 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF27 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF28 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 0, 2 units
XMSW0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE0 b0 tb0 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS0a vrep b0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS0b vrep b0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 1, 3 units
XMSW1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE1 b1 tb1 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS1a vrep b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS1b vrep b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS1c vrep b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 2, 3 units
XMSW2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE2 b2 tb2 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS2a vrep b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS2b vrep b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS2c vrep b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 3, 3 units
XMSW3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE3 b3 tb3 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS3a vrep b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS3b vrep b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS3c vrep b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 4, 3 units
XMSW4 b4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE4 b4 tb4 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS4a vrep b4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS4b vrep b4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS4c vrep b4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 5, 4 units
XMSW5 b5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE5 b5 tb5 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS5a vrep b5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS5b vrep b5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS5c vrep b5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS5d vrep b5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 6, 4 units
XMSW6 b6 t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMTIE6 b6 tb6 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCRS6a vrep b6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS6b vrep b6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS6c vrep b6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRS6d vrep b6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Half-supply divider, 2 x 32 units
* Each half is two strings of 16 units in parallel (20 kOhm). vhalf settles on its reservoir with a
* time constant of 0.11 us at code 7, well within the 1 us from a code change to the next strobe.
* Upper and lower units alternate along the row, so a gradient cancels in the ratio.
XRUA01 vdd ua01 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA01 vhalf la01 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB01 vdd ub01 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB01 vhalf lb01 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA02 ua01 ua02 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA02 la01 la02 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB02 ub01 ub02 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB02 lb01 lb02 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA03 ua02 ua03 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA03 la02 la03 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB03 ub02 ub03 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB03 lb02 lb03 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA04 ua03 ua04 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA04 la03 la04 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB04 ub03 ub04 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB04 lb03 lb04 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA05 ua04 ua05 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA05 la04 la05 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB05 ub04 ub05 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB05 lb04 lb05 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA06 ua05 ua06 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA06 la05 la06 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB06 ub05 ub06 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB06 lb05 lb06 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA07 ua06 ua07 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA07 la06 la07 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB07 ub06 ub07 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB07 lb06 lb07 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA08 ua07 ua08 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA08 la07 la08 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB08 ub07 ub08 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB08 lb07 lb08 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA09 ua08 ua09 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA09 la08 la09 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB09 ub08 ub09 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB09 lb08 lb09 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA10 ua09 ua10 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA10 la09 la10 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB10 ub09 ub10 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB10 lb09 lb10 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA11 ua10 ua11 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA11 la10 la11 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB11 ub10 ub11 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB11 lb10 lb11 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA12 ua11 ua12 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA12 la11 la12 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB12 ub11 ub12 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB12 lb11 lb12 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA13 ua12 ua13 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA13 la12 la13 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB13 ub12 ub13 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB13 lb12 lb13 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA14 ua13 ua14 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA14 la13 la14 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB14 ub13 ub14 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB14 lb13 lb14 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA15 ua14 ua15 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA15 la14 la15 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB15 ub14 ub15 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB15 lb14 lb15 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUA16 ua15 vhalf vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLA16 la15 dfoot vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRUB16 ub15 vhalf vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRLB16 lb15 dfoot vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* Power-down footer
* With the footer open, the upper half pulls vhalf to vdd and no current flows. pd itself is not needed here.
XMPD dfoot pdb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 30 Ohm, 0.04 % of VDD

* vhalf reservoir, a copy of the replica bank
* The comparator kicks both inputs down at each strobe. vhalf switches the same segments
* as vrep, so the two carry equal capacitance at every code and corner and the kicks match.
* Fixed part, 28 units
XCHF01 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF02 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF03 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF04 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF05 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF06 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF07 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF08 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF09 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF10 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF11 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF12 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF13 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF14 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF15 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF16 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF17 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF18 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF19 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF20 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF21 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF22 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF23 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF24 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF25 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF26 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF27 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHF28 vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 0, 2 units
XMHSW0 h0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE0 h0 tb0 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS0a vhalf h0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS0b vhalf h0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 1, 3 units
XMHSW1 h1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE1 h1 tb1 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS1a vhalf h1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS1b vhalf h1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS1c vhalf h1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 2, 3 units
XMHSW2 h2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE2 h2 tb2 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS2a vhalf h2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS2b vhalf h2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS2c vhalf h2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 3, 3 units
XMHSW3 h3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE3 h3 tb3 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS3a vhalf h3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS3b vhalf h3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS3c vhalf h3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 4, 3 units
XMHSW4 h4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE4 h4 tb4 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS4a vhalf h4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS4b vhalf h4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS4c vhalf h4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 5, 4 units
XMHSW5 h5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE5 h5 tb5 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS5a vhalf h5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS5b vhalf h5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS5c vhalf h5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS5d vhalf h5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Segment 6, 4 units
XMHSW6 h6 t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns with its segment
XMHTIE6 h6 tb6 vhalf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the plate
XCHS6a vhalf h6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS6b vhalf h6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS6c vhalf h6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHS6d vhalf h6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends sabrit_replica
