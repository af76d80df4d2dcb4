Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases through it on paper from the plan's own figures. Nothing was simulated in the review. Each finding below keeps
its failing case, its severity, the fix taken into the design and the run that covers it. A run
that comes with later work is not built yet and stands in the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Header-fed common-mode inverters on the output stage cut off at the peaks of a ±0.25 V
       swing at the slow corner, so the output common mode dips by about 0.2 V and starves stage 1.
     - high
     - Inverter networks on stages 1 and 2 only. The output common mode is sensed by two equal
       resistors and restored by an inverter loop referenced to a replica of the stage-1 inverter.
     - ``imd3`` bench at the slow corner, which prints the lowest and highest value of each
       output, and the project row imd3_every_corner. The run at the corner crossings
       (``make crossings``) is recorded in Crossings and mismatch sweep.
   * - 2
     - With the network carrying the stage current, each stage has a common-mode gain near 1, and
       the cross-connected capacitor closes a common-mode loop of 0.8 to 0.9 (15 to 20 dB of
       peaking).
     - medium
     - Each network carries at least twice its stage's current. Stages 2 and 3 together have a
       common-mode gain of 0.25 or less.
     - Row cm_loop_peak of the ``stability`` bench, every corner, gain code and capacitor code.
   * - 3
     - A phase margin taken only from loops that cross 0 dB never judges a common-mode loop kept
       below unity, so a return ratio of +0.9 at 0° passes.
     - medium
     - pm_deg covers the differential loop and the output common-mode control loop, and
       cm_peak_db is printed and bound on its own.
     - Rows phase_margin and cm_loop_peak of the ``stability`` bench.
   * - 4
     - Switched-off C2 units tied to a fixed node load each output with about 5 pF at capacitor
       code 0. A C1 unit opened on one plate adds about 3 pF that the replica does not see.
     - medium
     - An open C2 segment has its g-side plate tied to its output-side plate. C1 segments switch
       on both plates, and their open plates are tied together.
     - Row phase_margin at capacitor codes 0 and 7, and row model_bandwidth, which compares the
       model with the circuit at every capacitor code.
   * - 5
     - The bandwidth budget after calibration does not close (about 21% against 12%) with a
       linear bank, a two-unit divider, a two-unit R2 and the amplifier's offset.
     - medium
     - Geometric levels, a divider of interleaved units, R2 of four units, a comparator offset of
       5 mV at 3σ, and the amplifier's offset built into the replica target.
     - Rows bandwidth_mismatch and peaking_mismatch of the ``cal`` bench at the slow corner, five
       samples, and the rows of the comparator and divider benches. The sweep of 30 samples at
       the slow and fast corners (``make mismatch``) is recorded in Crossings and mismatch sweep.
   * - 6
     - At 520 kHz the feedback factor is 0.214, so a 30 MHz loop leaves 21.8 dB of loop gain, and
       the output reaches 0.35 V at the slow corner.
     - medium
     - Loop unity-gain frequency of 35 MHz or more, output window 0.35 to 0.85 V, open-loop IM3 of
       −40 dBc or less at ±0.25 V each side at the slow corner.
     - Row imd3 at the slow corner. In place of an open-loop IM3 bench, IMD3 is swept against the
       tone amplitude at the slow corner on the extracted core (``make imd3-sweep``, recorded in
       IMD3 against amplitude), which shows the margin to the row.
   * - 7
     - A start-up bench passes an output latched at a rail, and a search that never runs passes
       at the typical corner, where the reset code is right.
     - medium
     - Start-up counts as settled only inside its windows (output common mode in the output
       window, differential output and every header current near its target), which are sized
       from the spread under mismatch. Every figure of the calibration bench is taken after
       cal_done.
     - Rows startup, startup_mismatch and function, and the tests of the settling criterion on a
       dead mirror and an output held at a rail. The planted fault that opens the bias mirror
       gives the start-up run no value, because its probe step refuses headers whose gates
       leave the mirror. Sign-off counts such a run as an error and not as a catch, so that fault
       is judged on the transimpedance row, which it moves to 106 dBΩ.
   * - 8
     - A maximum over tones above the reference reads −0.001 dB of peaking on a monotonic
       response.
     - low
     - Peaking is the highest response over all tones and the reference.
     - Tests of the measurement: Q = 0.9 gives 0.69 dB, Q = 0.6 gives 0 dB.
   * - 9
     - A fault that both the model and the circuit see leaves their agreement intact, so no
       planted circuit fault moves a model figure.
     - medium
     - The model bench also prints the model's own bandwidth after its own calibration, held by
       a project row, and one circuit fault is aimed there.
     - Row model_bw_mhz and the planted fault ``c2_fixed_part`` aimed at it.
   * - 10
     - With the inverter PMOS bulk at vdd, body effect leaves the header 50 to 100 mV at the slow
       corner.
     - medium
     - The inverter PMOS bulk is tied to its header node.
     - ``startup`` and ``imd3`` at the slow corner, and the run at the corner crossings
       (``make crossings``, recorded in Crossings and mismatch sweep).
   * - 11
     - The current budget did not add up.
     - low
     - The budget was restated item by item.
     - Row supply_current.

Second review
-------------

A second reading of the plan and the specification found the cases below. Each was checked with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Only gain code 4 was measured, so exchanging the taps of codes 6 and 7 (in the string or in
       the decoder) ships a gain control whose last step is −2 dB while every locked row passes.
     - medium
     - The gain decoder belongs to ``sabrit_top``, built from kit standard cells. The ``zt``
       bench sweeps all eight gain codes through that decoder, and two project rows hold every
       signed step between 1.7 and 2.3 dB at every corner.
     - Rows gain_step_low and gain_step_high of the ``zt`` bench, and the planted fault that
       exchanges the taps of codes 6 and 7.

Review of the layout, model, logic and flow
-------------------------------------------

The plan's sections on the layout of the core, the model, the logic and the flow, and the
start-up windows, were read against the specification, the tool notes, the locked limits and
the first cut's netlists and benches, with the measured figures of the first cut at hand. Nothing
was simulated in that reading. The findings are numbered on from the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The start-up bench read the header currents by device name. Extraction renumbers the
       devices, so on the drawn core those vectors do not exist and start-up gives no value at
       any corner.
     - high
     - The start-up bench reads each header current (h1, h2, h3, ha, hc) by net. The probe step
       moves the drains of the header devices, found by their nets, onto a probe net with a 0 V
       source back to the header net.
     - Rows startup, phase_margin and cm_loop_peak on the extracted core at every corner, and
       ``tests/test_probe.py`` on a hierarchical schematic and on extraction-shaped netlists
       (split and merged fingers, exchanged drains, an unnamed inner net), which fails when a
       probe finds no device, a finger is missing or a device lies on a wrong net.
   * - 13
     - Under a layout fault only nets labelled in the top cell keep their names, so with only the
       ports labelled the probe step finds no n1p or sense in the faulted copy and the run fails
       instead of catching the fault.
     - medium
     - The layout labels n1p, n1n, n2p, n2n, sense, h1, h2, h3, ha and hc on metal in the core's
       top cell, as labels and not ports.
     - The test that extracts the faulted copy of the layout and finds every probed net in it,
       and the planted layout fault caught in CI.
   * - 14
     - A slip in the R2 unit count cannot move the model's own bandwidth, because the model fits
       only the resistor unit and the −3 dB frequency hardly depends on R2.
     - medium
     - The fault that must move the model changes C2 by at least 20% at codes 0, 3 and 6 in a way
       that the fit sees, and its shift is computed before it is planted.
     - The planted fault ``c2_fixed_part``, a C2 bank that starts at 17 units instead of 28 (39%,
       31% and 24% less C2 at codes 0, 3 and 6), on row model_bw_mhz. Its shift was computed on
       the fitted model before it was planted: 1.499 MHz at slow, 1.341 MHz at tt and 1.262 MHz
       at fast, all above 1.12 MHz. The first cut's bank started at 31 units and its fault at
       20.
   * - 15
     - The model cannot give IMD3 over amplitude, because its amplifier is linear, and a mismatch
       spread on it would hold rounding alone.
     - medium
     - IMD3 over amplitude stays on transistors. The model's mismatch record draws the divider
       ratio, the comparator offset and the replica-against-filter error from the spreads that
       the block benches measure.
     - ``make imd3-sweep`` at the slow corner on the extracted core, recorded in
       IMD3 against amplitude. The model's mismatch record (``make model-mismatch``), recorded in
       Records on the model, section Mismatch spread of the calibration.
   * - 16
     - The amplifier's offset reaches the output with gain 1 at DC, because no DC current flows in
       R2 or R3, so a window of eleven times the offset passes ten times the real spread.
     - low
     - The window on the differential output is sized from the spread measured under mismatch,
       with a stated margin.
     - Row startup_mismatch at the slow and fast corners, and the tests of the settling criterion
       on a started, a dead and a latched record.

The same reading worked the following parts through and found no fault in them. Each is now
covered by a run, listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part checked
     - Test or run
   * - The search and clock-gate sequence: 37 cycles from the first edge to cal_done, two more
       with the reset synchroniser, and a clean restart on a reset in the middle of a search or
       after cal_done
     - Row logic_bench: the self-checking testbench of the search around the model checks the
       cycle count from the release to cal_done, the charge time, the held code at every code and
       on both sides of every decision threshold, the power-down, the stopped clock and the
       thermometer lines, and resets in the middle of a search. The planted fault
       ``long_charge``, a charge count one cycle long, is aimed at it.
   * - The reset test under unknown inputs
     - Row logic_reset: every input starts at X, rst_n is asserted while the clock is still
       unknown, and every output bit is sampled from 1 ps after the assertion on.
   * - Synthesis with read_slang and the kit's clock gate sky130_fd_sc_hd__dlclkp_1
     - Rows flow_setup, flow_hold and flow_route: the stock OpenROAD flow on sky130_fd_sc_hd reads
       the RTL with read_slang, keeps the kit's clock gate, and is timed at its slow and fast
       corners with a 5% derate after routing.
   * - Rounding headroom at both ends of the bank (slow picks code 0, fast code 6)
     - Rows bandwidth and calibrated_code at every corner, the model's calibration at every
       corner (row model_bw_mhz), and the model's mismatch record, in which no draw changes the
       code.
   * - The CI budget
     - The whole CI run quoted in the README, with its time on 8 cores.

Review of the leaf layouts and the ambient-light cancellation DAC
-----------------------------------------------------------------

The plan's sections on the layout of the filter and the calibration path and on the ambient-light
cancellation DAC were read against the specification and the rest of the plan. Nothing was
simulated in that reading. Finding 21 came from reading the first circuit's replica netlist at the
same time, with one MIM unit of each size extracted in Magic. Findings 17 to 19 are covered by
the DAC's rows, which run at every corner with the DAC from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - A code change of the DAC cannot settle in 5 µs when every unit hangs on one filtered gate
       line. Stepping from 0 to 200 moves several picofarads of gate charge onto it, 5 to 50 LSB,
       which decays with the filter's time constant (0.26 to 0.62 ms to 1 LSB).
     - high
     - The units are switched at their drains. The logic takes the code on one clock edge after
       alc_load and closes a switch across the filter's resistor for 32 cycles, so the line
       settles through the reference diode.
     - Project row alc_settle (benches/settle.py) from alc_load for 0 → 200 and 127 ↔ 128 at
       every corner with the logic through d_cosim, and the logic bench's checks of the load on
       one edge and the 32-cycle bypass. The bypass was also found too weak at mid-rail at ss,
       and the units' channel charge moves the line by up to 0.1 V (Design failures).
   * - 18
     - The residual after the nearest code is not 0.5 µA. A step 10% wide with +0.5 LSB of DNL at
       the MSB is 1.65 µA wide, which leaves 0.83 µA (41 mV at gain code 4) in its middle.
     - medium
     - The residual budget is half the largest step that the DAC's budget allows (about
       0.85 µA), and the IMD3 row with ambient sets the ambient in the middle of that step near
       200 µA.
     - Project rows alc_residual and alc_imd3 (benches/ambient.py) at every corner, with the
       ambient in the middle of the largest step with a carry into bit 3 or above between codes
       190 and 210.
   * - 19
     - A noise bound of gm/Id ≤ 5 is twice too strict and costs the sink its headroom: the unit
       pinches off near 0.31 V, so the sink runs 2.4% low and misses sink against source by
       about 6 µA at full scale.
     - medium
     - Units at gm/Id ≈ 7, flat from 0.3 V, with the sink's headroom taken from the measured
       trip point at each corner less the common-mode shift and the switch. The kit's NMOS shows
       1.75 to 2.2 times the long-channel thermal noise, so the built sink runs at gm/Id 4.5 to
       5.3 (flat from 0.38 V at ss) and the source near 3.5 (Design failures).
     - Project rows alc_sink_source, alc_dnl, alc_monotonic and alc_step_low and _high
       (benches/alc.py, the DAC alone held 66 mV below the circuit's input common mode at gain
       code 7) and alc_noise_share (benches/noise_alc.py) at every corner.
   * - 20
     - The six leaves do not fit 55,000 µm². The dummy rings turn about 300 MIM units into about
       428 slots, and the resistors, switches and comparator bring the total to 62,000 to
       64,000 µm².
     - medium
     - The budget is restated as 65,000 µm² from the slot count. One shared MIM array for C1, C2
       and the replica was not taken, because it merges four leaves and their benches.
     - The area figure of each leaf from its sign-off, summed in the README. The drawn leaves
       come to more than the budget, and the README says by how much and why.
   * - 21
     - The replica was not built from C2's capacitor unit: its fixed part was four 27.63 µm
       squares and its segments 16.00 to 20.45 µm squares. An edge shift of the MIM moves those
       against the 10 µm unit by 0.26% for every 10 nm, which no corner varies on its own.
     - medium
     - The replica's bank and its vhalf reservoir are copies of C2 in the 10 µm unit with C2's
       counts, and the half step is in the charge string (53¾ units). Both are drawn on C2's unit
       cell and pitch.
     - Rows bandwidth, peaking and calibrated_code at every corner and the mismatch rows at slow,
       with every block extracted; the replica's own row replica_at_vhalf; the replica_match
       bench of the model's records.
   * - 22
     - The datasheet gave no maximum load, though more load lowers the phase margin, nor the ALC
       code of the noise and current rows, which grow with it.
     - low
     - 2 pF maximum, and ALC code 0 in both rows.
     - Rows phase_margin, input_noise and supply_current.
