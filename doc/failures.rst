Design failures
===============

Each design failure met so far is kept here with its cause and its fix. The figures of the first
cut come from block testbenches run in ngspice while the block was designed, at the corner named,
and later entries name the run that gave them. Most of those testbenches are not kept in the project, and the sign-off benches do not
repeat every one of them. The calibration path's figures are the exception. The comparator
bench (benches/comparator.sp) holds the comparator's offset, the decision bench
(benches/decision.sp) its decision time, and the divider bench (benches/divider.sp) the ratio
error of the half-supply divider, each with its own row in the sign-off configuration at the slow
corner.

Amplifier core
--------------

Loop unstable with a strong input stage
   The first cut ran 100 µA a side in stage 1, and the loop crossed at 140 MHz with a phase margin
   of −30° at tt. A larger cross-connected capacitor did not help, because the stage-1 current
   reaches the outputs through the Miller capacitors. Stage 1 now runs 21 µA a side, with the
   cross-connected capacitor at 1.8 pF.

Outputs resting low after lengthening stage 1
   Stage 1 at L = 0.6 µm with the W/L of the 0.3 µm devices tripped 38 mV lower than the rest of
   the path. The output common-mode loop saturated and the outputs sat at 0.41 V. Every NMOS of the
   path is now sized for the same current per µm of width, and the trip points agree within 6 mV
   over the corners.

Open-loop gain below 60 dB
   The first cut had 56.5 dB at tt (53.7 dB at the fast corner in a later version). Stages 1 and
   2 and both inverter networks were lengthened to 0.6 and 0.7 µm.

Common-mode gain of stages 2 and 3 too high
   With the stage-3 NMOS carrying all of the stage current, stages 2 and 3 together had a
   common-mode gain of 0.51 at the slow corner. Of each side's 350 µA, 300 µA now flows in the
   common-mode sinks, which brings the product to 0.14.

Stage-2 network at exactly twice the stage current
   This left a stage-2 common-mode gain of 0.525 at the slow corner. The networks now carry 2.4 and
   2.5 times their stage's current.

Inner-loop peak near 150 MHz
   Under 4 dB of gain margin at the fast corner. A nulling resistor in series with the
   cross-connected capacitor made it worse. 1.25 kΩ in series with the capacitor around stage 3
   raised the margin to about 8 dB.

Header mirror error at the slow corner
   With 0.5 µm headers the mirror lost 16% at the slow corner, because the reference had 0.76 V
   across it and the headers 0.37 V. The headers and the reference are now 1 µm long, and the
   error is within −7% and +8% over the corners.

Output stage out of saturation at the fast corner
   IMD3 at the specification's tones and amplitude was −99.9 dBc at the slow corner but −58.8 dBc
   at the fast corner (ff, 1.89 V, 85 °C), with the same loop gain at both. The operating point at
   fast (``signoff sim``, imd3 bench with ``op``) showed the stage-3 header node h3 at 0.82 V,
   only 0.29 V above the 0.535 V output common mode, because the 192/0.35 µm output PMOS needs
   just 0.29 V of gate-source voltage there. At the upper output peak of 0.78 V the PMOS had
   0.04 V across it and left saturation. The output NMOS and the common-mode sinks kept over
   0.19 V above their saturation voltage at the lower peak. The output PMOS is now 48/0.35 µm.
   Its source then sits 0.48 V above the output common mode at fast, and the slow corner keeps
   0.34 V across the stage-3 header. IMD3 at fast went from −58.8 to −70.8 dBc (−68.7 dBc at
   64 µm, −73.4 dBc at 32 µm, the last with only 0.28 V on the header at slow), −70.5 dBc at fast
   and 1.71 V, and −88.2 dBc at tt. The phase margin at gain code 4 moved by under 2°. The row
   imd3_every_corner now holds −60 dBc at every corner.

Core layout
-----------

Open-loop gain lost to narrow fingers
   With stage 1 and network 1 drawn in 1 µm (NMOS) and 2 µm (PMOS) fingers, the extracted core had
   58.7 dB of open-loop gain at the fast corner against 60.3 dB for the schematic, and stage 1
   alone lost 1.9 dB. Narrow fingers fall into other model bins than the schematic's single
   devices. Each device of stage 1 and network 1 is now drawn as two single-finger halves, and the
   extracted core gives 60.3 dB at the fast corner (core_gain bench,
   ``signoff sim signoff/sabrit_core.toml core_gain --corner fast``).

Narrow output PMOS fingers
   The narrower output PMOS (48/0.35 µm) was first drawn in 16 fingers of 3 µm, and the extracted
   core gave 60.04 dB of open-loop gain at the fast corner against the 60 dB budget. It is now drawn
   in 6 fingers of 8 µm, and the extracted core gives 60.99 dB there, as the schematic does
   (``signoff sim signoff/sabrit_core.toml core_gain --corner fast``).

MIM capacitors too close to other metal3
   With 0.6 µm between neighbouring capacitors, Magic's capm.11 rule (1.34 µm from a capacitor
   to metal3 that is not its own plate) failed 941 times against the next bottom plate and the
   via pads above the row. The capacitor row now keeps 1.6 µm between its slots and below its
   channel.

Calibration path
----------------

Comparator offset too large
   The first comparator had an nfet_01v8_lvt input pair of 8/1 µm and 2/0.5 µm latch devices, and
   its offset reached over 10 mV. The low-threshold device matches worse (a threshold mismatch
   slope of about 5.5 mV·µm against 3.4 mV·µm), so the pair became nfet_01v8 at 16/2 µm with 6/1 µm
   latch devices. The 3σ offset is now about 4 mV at tt and at the slow corner (30 seeds). The
   comparator bench repeated that figure on the comparator_offset row: over 30 mismatch samples
   at the slow corner the offset at the replica and the divider had a mean of 0.82 mV and a
   sigma of 1.03 mV, so the mean ± 3σ lay from −2.28 to +3.92 mV (``signoff sim
   signoff/sabrit.toml comparator --corner slow``). The crossings later showed more at the fast
   corners (see below).

Kickback onto the divider
   With a 40 kΩ divider and 2 pF on the half-supply node, each strobe moved that node by about
   6 mV, which had not recovered by the next decision. The divider now has two parallel strings per
   half and an 8.2 pF reservoir that matches the replica side.

Hysteresis in the SR latch
   A NAND latch loaded the StrongARM outputs with a capacitance that depended on its state (about
   5 mV of hysteresis), and both sides crossing mid-rail glitched the output. One low-threshold
   inverter a side now feeds a NOR latch, and the output is taken from it through two inverters.

Comparator offset at the fast crossings
   The first run at the crossing corners (``make crossings``) put the comparator's mean ± 3σ offset
   at −2.05 to +5.20 mV at fast_high_passives and −1.82 to +4.77 mV at fast_hot_1v71, against
   5 mV. Without mismatch the offset at the fast corner moved with the capacitor code, +2.36 mV at
   code 1, +1.74 mV at code 3 and +0.77 mV at code 7, and it kept its sign with the comparator's
   inputs exchanged, so it came from the inputs' loads and not from the comparator. It was
   kickback. Each strobe pulls both inputs down by about 7 mV, and vrep and the fixed 8.2 pF
   reservoir on vhalf took unequal steps wherever their capacitances differed. The reservoir is now
   a copy of the replica bank, with the same fixed part and the same seven segments switched by the
   same thermometer lines, so both inputs carry equal capacitance at every code and corner. The
   offset without mismatch now lies within ±0.15 mV at codes 1, 3 and 7 at the slow and fast
   corners, and over 30 samples the mean ± 3σ lies from −2.86 to +2.73 mV at slow and from −3.38
   to +2.91 mV at fast_high_passives (``signoff sim crossings/sabrit_crossings.toml comparator
   --corner slow,fast_high_passives --samples 30``).

Replica not built from the filter's capacitor unit
   The first replica bank was a fixed part of four 27.63 µm MIM squares and seven segments of
   squares from 16.00 to 20.45 µm, sized half a step below C2, and its vhalf reservoir copied it.
   C1 and C2 are made of the 10 µm unit alone. A shift δ of the MIM's edge moves a 10 µm unit by
   4δ/10 µm and a 27.63 µm square by 4δ/27.63 µm, 0.26% apart for every 10 nm, and no corner of
   the kit moves the edge on its own, so no corner run could show the error. The bank and the
   reservoir are now copies of C2 in the 10 µm unit with its counts (31 fixed units and segments of
   3, 3, 3, 3, 4, 4 and 4), and the half step moved into the charge string, which fell from 56
   units to 53¾ (the quarter steps come from one unit in parallel with three in series). The
   replica's time constant at tt (``signoff sim model/sabrit_model_records.toml replica_match
   --corner tt --samples 0``) moved by −1.1% at code 0, +0.08% at code 3 and −0.4% at code 7,
   and the calibration on the schematic blocks with the extracted core kept its codes and
   bandwidths at every corner (code 3 and 0.981 MHz at tt, code 0 and 1.008 MHz at slow, code 6
   and 0.989 MHz at fast; ``signoff sim signoff/sabrit.toml cal --corner tt,slow,fast --samples
   0``).

Bank range too high once every block was extracted
   With every analog block extracted, C2 and the replica each carried about 7% more than their
   schematics (4.6% of it between the MIM plates, which every unit has, the rest wiring and the
   open segments' plates), so they still tracked within about 0.5%. The
   search followed at tt and fast (code 2 and 0.991 MHz, code 5 and 0.998 MHz, against code 3 and
   0.981 MHz, code 6 and 0.989 MHz with the core alone extracted), a move of +1.0%, inside the
   ±1.5% that the calibration budget gives the amplifier, switches and wiring, so the charge
   string was left as it is. The low corners had nowhere to go. Slow stayed at code 0 and fell to
   0.945 MHz, and the crossing fast_high_passives fell from 0.943 to 0.884 MHz, 0.4% above the
   row's 0.88 MHz (``signoff sim signoff/sabrit.toml cal --corner tt,slow,fast --samples 0`` and
   ``signoff sim crossings/sabrit_crossings.toml cal --corner fast_high_passives --samples 0``).
   The levels of C1, C2 and the replica were moved down. One step down (C2 from 29 to 51 units)
   brought fast_high_passives back to 0.945 MHz, but the extracted C2 then missed its level row
   (2.3% against 2%), because the fixed part gains about 3.7% more per unit from its wiring than
   a segment unit does and 31/29 already sits 1.4% under the series. C2 is now 28 to 50 units (the
   counts that keep the extracted levels within 1.5% of the series), C1 is 60 to 126 units so that
   C1 with the photodiode follows C2, and the replica copies C2. The range is then about 1.3 steps
   lower than the first cut's. With these levels the same runs gave code 3 and 1.018 MHz at tt,
   code 1 and 0.977 MHz at slow, code 6 and 1.020 MHz at fast, and code 0 and 0.978 MHz at
   fast_high_passives.

Leaf layouts
------------

The figures below come from ``signoff extract`` and ``signoff sim`` runs on each leaf's own
configuration while it was drawn.

Switch widths divided as integers
   The gain bank's script divided each switch's width among its fingers, and the schematic's
   ``w=32`` reached Tcl as an integer, so 32/6 gave 5 and code 0's NMOS was drawn 30 µm wide.
   LVS failed. The width is now divided with ``double()``. The shared schematic reader keeps the
   schematic's text, and its comment says so.

Vias off the grid
   The 5.05 µm fingers of two tap switches put their via centres half a grid step off, the vias
   rounded below the cut size and lost their cut, and the switches' inner strips floated (LVS
   failed). Via centres are now snapped to the 5 nm grid before they are painted, in the shared
   procedures too.

Metal enclosure and spacing at small switches
   KLayout and Magic found metal2 that enclosed via1 too little at gate pads and guard pickups,
   and metal2 runs of a small switch's gate and drain too close, in the gain bank, C2 and the
   replica, and metal5 straps 1.35 µm apart in the replica. Pads of 0.4 µm, runs that pass the
   via, thinner runs and a moved strap cleared them.

Comparator offset from the wiring
   The first extraction of the comparator gave 9.6 mV of offset at slow without mismatch (the
   schematic 1.5 mV). Mirrored slots listed their pickups in different orders, so the clock's
   gate stub ran beside dp's drain stub but not beside dn's (1.22 against 0.75 fF), and the track
   order added more one-sided coupling. The tracks are now nested with the supplies as shields,
   each stub reaches its partner's track, and both halves list their pickups alike. The offset
   without mismatch is now −0.18 mV at slow.

C1's inputs unequal
   The first extraction of C1 gave 5.1% between the parasitics of xp and xn, against 1%. The xp
   trunk ran beside the dummy ring, the two inputs' tracks had different neighbours and lengths,
   and metal5 tracks faced the next row's. Shields and mirrored track orders brought it to 0.6%.
   After the levels moved down, the 126 units no longer filled the 12 × 12 array, dummies sat
   inside it next to two segments, and the two plate columns of a segment had unequal lengths,
   so the difference rose to 0.99%. C1 is now a 14 × 9 array of mirrored pairs with each part in
   a checkerboard of the two orientations and equal columns, at 0.20 to 0.21% and 16% less area.

Planted fault that C1 did not show
   The first planted fault of C1 reversed one segment's orientation and moved the parasitic row
   by only about 0.5%, because with the routing over the units the top plate's parasitic lies
   within about 0.75 fF of the bottom plate's, not 1.0 against 3.8 fF as for a bare unit. The
   fault now reverses the fixed part and is caught at 9.5%.

Ambient-light cancellation DAC
------------------------------

The figures below come from testbenches of the DAC alone run in ngspice while it was designed
(the units at 1 µA, the inputs held by 0 V sources), at the corner named. Those testbenches are
not kept. The signed-off figures come from benches/alc.sp's command bench and the DAC's own
configuration.

Sink noise over budget at gm/Id of 7
   The kit's nfet_01v8 shows about 2.2 times the long-channel thermal noise (1.75 for
   nfet_01v8_lvt) and the source's pfet_01v8_lvt about 0.86. With units at gm/Id near 7 the DAC
   alone took 35% of the shot noise of the 255 µA that it cancels at ff and 85 °C, against 25%.
   The sink units are now nfet_01v8_lvt at gm/Id 4.5 to 6.0, which saturate from 0.27 V at ss,
   and the source units are at gm/Id near 3.5, where their headroom is ample.

Filter resistor noise on the gate lines
   The plan sized the reference filter for the reference's own noise. At 100 kHz the filter
   resistor's own noise dominates the line, and it falls only as the resistance rises. A 17 MΩ
   chain of low-threshold PMOS with its gate at vss put 61% of the shot noise on the DAC at ff. No
   poly resistor of the needed hundreds of megaohms fits, so each filter is now two long
   nfet_01v8_lvt in weak inversion, whose gate sits one VGS above its line from a small current
   into a wide diode, so its resistance tracks the line's voltage over the corners.

PMOS filter off at the slow corner
   A PMOS filter with its gate at vss suits the sink line, which sits near 0.83 V at every corner,
   but the source line falls to 0.58 V at ss. There the filter had teraohms, and the gmin of the
   line's junctions held the line 51 to 116 mV off its diode, so the source delivered 0.56 µA a
   step. Both filters are now NMOS biased from their own line.

Sink against source at 1.3% at ff
   The NMOS copy that feeds the source's diode sat at the PMOS line (0.97 V at ff) while the sink
   units sit behind their switches at the input common mode (0.6 V), so channel-length modulation
   put the source 1.3% above the sink. A cascode biased from the sink filter's gate line now holds
   the copy's drain near the sink units' level, and with the 1 µA units the difference fell to
   0.02 µA at tt and 0.6 µA at ss at full scale.

Source switch leakage at ff
   A low-threshold PMOS drain switch leaked 35 µA into inn at ff with every bit off. The source
   switches are now standard-threshold PMOS with their gates at vss when on, where they act as
   cascodes, and the leakage is under 1 nA.

Bypass switch off at mid-rail at ss
   A minimum transmission gate of standard devices across each filter was nearly off at ss, where
   the sink line sits at 0.85 V between the two thresholds. A load from 0 to 200 left the line
   95 mV high after the bypass, and the sink ran 44% high. The bypass is now nfet_01v8_lvt and
   pfet_01v8_lvt, and with the 1 µA units the same load settled to 1 µA in 1.9 to 3.2 µs over the
   corners with the bypass open after 3.2 µs.

Trapezoidal ringing at the switched drains
   A transient of the DAC alone with 0 V sources right at its switches rang between two values
   on alternate time steps after a code change, which read as a 50 µA error during the bypass.
   The DAC-alone transients were run with Gear integration. In the whole circuit the inputs carry
   capacitance and the ringing does not appear.

Whole-circuit benches twice as slow with the DAC extracted
   The first drawn DAC had one device for each 1 µA unit and each unit's switch, 1,256 devices
   in the extracted netlist. A 9 µs transient of the whole circuit took 151 s with it against
   50 s with the DAC as a schematic, at the same number of time steps, and the settling bench
   took 30 minutes at tt. The switches were first drawn as fingers of up to 8 µm (799 devices,
   99 s), and the units are now 4 µA devices of four times the width, with bits 0 and 1 as
   stacks of four and two units in series.

Narrow units off the wide units' density
   With 1 µA units of the old width kept for bits 0 and 1 beside the new 4 µA units, the kit's
   narrow-width terms put the small units 10% off, which gave 0.62 LSB of DNL at ss and a
   sink-against-source error four times its allowance at code 3. Series stacks of the wide unit
   keep one device width in the array, and their DNL is under 0.14 LSB.

Source diode's drain off the units' drains
   With the 4 µA units the balance of channel-length modulation moved, and sink against source
   reached 1.15 times its allowance at ss. The source diode now has a copy of the source
   switches in series, so its drain sits where the units' drains sit, and the ratio is 0.43 at
   tt, 0.24 at ff and 0.50 at ss with the inputs held 66 mV below the input common mode.

Metal2 spacing at the bypass switch (DAC layout)
   The metal2 jogs from both strips of a 0.15 µm gate ran 0.185 µm past the strip and left
   0.07 µm between them in Magic's DRC. The jog is now 0.32 µm high, so its via1 needs no overlap
   towards the neighbouring strip.

Metal1 sliver at a bias device (DAC layout)
   The bulk via stack on a guard ring landed next to the vdd tie of the source strip. The bulk
   pickup now keeps 0.7 µm from the ties as well.

Poly spacing between the PMOS switch rows (DAC layout)
   The rows were spaced by their metal1 alone, and poly past the diffusion left 0.14 µm against
   the 0.21 µm rule. The rows are now spaced by metal1 and poly.

Sink line shorted to the sink reference (DAC layout)
   The lowest bus of the sink's top channel touched the metal2 gate pads of the top row, because
   the channel's lower edge had no spacing, and LVS found ngate joined to nref. The edge is now
   0.14 µm above the pads.

Reference copy split into fingers (DAC layout)
   XMCOPY drawn as two fingers of 3.05 µm gave a step of 1.136 µA at ff against 1.002 µA at tt,
   and the row on the DAC alone failed at ff (1.17 of its allowance). The kit's pfet_01v8_lvt
   models are binned by width, so every reference and filter device is now one finger at its
   schematic width.

Testbenches
-----------

Parameter expressions in behavioural sources
   The held logic levels were first written as behavioural sources with parameter expressions,
   such as ``V = {(cap_code > 3) ? 1 : 0} * v(vdd)``. ngspice passes such an expression into the
   behavioural source as text, so the product bound tighter than the expression, and the
   comparison read true at ``cap_code = 3``. Every .ac bench then ran at capacitor code 4 and read
   a bandwidth 7% low, which showed as a gap between the .ac and the transient of the calibration
   bench. Each level is now a plain source that the behavioural source scales by the supply node.

Mismatch seed that did nothing
   In the block testbenches a ``.option seed`` placed after the corner header had no effect,
   because the header sets its own seed first and the first one wins. The seed must be set before
   the header is included.

Six copies in one stability deck
   The first stability deck built one copy of the loop for each injection. Under mismatch each copy
   gets its own draw, so the two injections of one loop would have come from different samples. The
   deck now has one circuit, and each injection is a run of its own after a parameter change and a
   reset, which keeps the draw.

Fault on the bias mirror judged on start-up
   The planted fault that opens the bias mirror was first aimed at the start-up row. A circuit that
   never settles gives no start-up value, and sign-off counts a run with no value as an error, not
   as a caught fault, so the fault check failed. The fault is now judged on the transimpedance row,
   which the dead amplifier moves to 106 dBΩ.

Reset released on the first clock edge
   The first settling bench released rst_n at the clock's first rising edge. The logic's reset
   is asynchronous, but in d_cosim its registers only took it at a clock edge while rst_n was
   low, and with no such edge they stayed unknown. The search never ended, so cal_done never rose,
   while loads of the DAC's code still worked. The bench now releases rst_n on the fifth edge, as
   the calibration bench does after four edges in reset.

Settling window across an ambient change
   The first settling bench measured the load from 0 to 200 up to the next load, across the
   change of the ambient to the middle of the step from 127 to 128, and found the output 1.07 V
   off at the window's end. The window now ends where the ambient starts to move.

Coarser multitone that missed the peaking
   To shorten the calibration bench, its multitone was cut to a 10 µs window on a 100 kHz grid,
   which took 37 to 40% less time a run and gave bandwidths 0.2% lower at tt, slow and fast. The
   grid no longer resolves the peaking of a second-order response with a Q of 0.9 (0.652 dB
   against 0.688 dB, where the measurement test allows 0.03 dB), because no tone falls near the
   peak. The bench keeps its 20 µs window on a 50 kHz grid.

Logic image lost in a clone with capitals in its path
   The calibration and settling benches named the search logic's Icarus image by its absolute
   path in the d_cosim model line. ngspice lowercases the strings of a .model line, so in a clone
   under a mktemp folder vvp could not open the image, the logic never ran, and both benches
   failed with no cal_done. The benches now link the image into the run folder under a lowercase
   name and give that name alone.
