# SABRIT

SABRIT is a filtering photodiode transimpedance amplifier for a wearable pulse-oximetry chip, built on SKY130. It converts the current of a photodiode into a differential voltage with 94 dBΩ of gain and a second-order low-pass response at 1 MHz, and it calibrates that bandwidth at every power-up. It runs from 1.71 to 1.89 V over −20 to 85 °C.

The signal path is a fully differential multiple-feedback (MPFB) low-pass filter around a pseudo-differential amplifier of three inverter stages with nested and reversed nested Miller compensation. Inverter networks hold the common mode of the first two stages, and a resistor-sensed inverter loop holds the output common mode. R3 sets the gain in eight steps of 2 dB, and the two filter capacitors are 3-bit banks switched by one code, so Q holds while the pole moves. At power-up a replica of the C2 bank and the resistor unit is charged for eight cycles of the 10 MHz clock and compared with half the supply, and the search logic picks the capacitor code.

```
                        +----------- R3 (gain bank) -----------+
                        |                                      |
                        |            +---- C2 bank ----+       |
                        |            |                 |       |
  inp  o----+---------- x+ --R2----- g+ --+-------+    |       |
            |           |                 | core  |----+-------+----o outp
        photodiode   C1 bank              | 3 inv |
         (5 pF)         |                 | stages|----+-------+----o outn
            |           |                 |       |    |       |
  inn  o----+---------- x- --R2----- g- --+-------+    |       |
                        |            |                 |       |
                        |            +---- C2 bank ----+       |
                        +----------- R3 (gain bank) -----------+

  replica RC + VDD/2 divider --> StrongARM comparator --> sabrit_cal --> capacitor code
       ^                                                     |           (C1, C2, replica)
       +------------- charge, discharge, strobe -------------+
```

## Blocks

| Block | Schematic and layout | What it holds |
|---|---|---|
| sabrit_core | ip/core/sabrit_core.spice, layout/sabrit_core.tcl | Amplifier, inverter common-mode networks, output common-mode loop, header bias |
| sabrit_gain_bank | ip/filter/sabrit_gain_bank.spice, layout/sabrit_gain_bank.tcl | R3 tap string of one side, codes 0 to 7 |
| sabrit_r2 | ip/filter/sabrit_r2.spice, layout/sabrit_r2.tcl | R2 of one side, four resistor units |
| sabrit_c1_bank | ip/filter/sabrit_c1_bank.spice, layout/sabrit_c1_bank.tcl | Input capacitor bank, a fixed part and seven thermometer segments of the 10 µm MIM unit, switched on both plates |
| sabrit_c2_bank | ip/filter/sabrit_c2_bank.spice, layout/sabrit_c2_bank.tcl | Feedback capacitor bank of one side, the same unit, switched on the g side |
| sabrit_replica | ip/cal/sabrit_replica.spice, layout/sabrit_replica.tcl | Replica of C2's bank with its charge string, charge and discharge switches, VDD/2 divider with a reservoir that copies the replica bank |
| sabrit_comparator | ip/cal/sabrit_comparator.spice, layout/sabrit_comparator.tcl | StrongARM comparator with SR latch |
| sabrit_top | ip/sabrit_top.spice | Analog top level with the gain decoder and switch drivers in kit standard cells |
| sabrit_cal | rtl/sabrit_cal.sv, rtl/sabrit_reset_sync.sv | Successive-approximation search, reset synchroniser, thermometer decoder, power-down and clock gating |
| sabrit_model | model/sabrit_model.sv | Real-number model of the filter, replica, comparator and supply current, fitted at each corner by the model bench |

## Ports and use

The datasheet, `doc/datasheet.rst`, lists the ports, the operating conditions, the power-up and calibration sequence with its timing, and the electrical characteristics over the corners, with the main curves.

## Getting started

You need this machine kind's tools on the path: ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and `signoff`, the project's sign-off command, with the SKY130 PDK under `$PDK_ROOT`. `signoff` judges the benches against the locked limits, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand in the pending list, `signoff/pending`.

Run the main job, the power-up calibration at the typical corner:

```
python3 -m pip install -r requirements.txt && make cal
```

Run the tests and the whole sign-off:

```
bash .ci/run
```

`make check` draws every analog block, runs the measurement tests and runs `signoff run` on each configuration in `signoff/`. `make` alone builds the search logic for co-simulation, `make layout` draws the seven analog blocks into `build/layout/CELL.gds`, and `make layout-png` renders each into `doc/CELL_layout.png`.

`make cal` runs the one calibration at the typical corner and leaves the mismatch samples of the calibration rows to `make check`, which runs them at the slow corner. Three longer runs stay outside CI. `doc/crossings.rst` records the first two and `doc/imd3_sweep.rst` the third. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (about 21 minutes on three cores), `make mismatch` runs the calibration with 30 mismatch samples at the slow and at the fast corner (about 75 minutes on three cores), and `make imd3-sweep` runs the IMD3 bench at five tone amplitudes at the slow corner (about a minute). Two more records run on the model and are kept in Records on the model: `make model-mismatch` draws the calibration path's errors 1000 times at slow, tt and fast (about 6 minutes on two cores), and `make model-gain` gives the response at every gain code (about 2 minutes).

`make datasheet` draws the datasheet's plots, `doc/datasheet_*.png`, and also stays outside CI. It runs the calibration and the responses at every gain and capacitor code (`datasheet/sabrit_datasheet.toml`) at the three corners, the loop gain at the typical corner, the noise spectrum at the fast corner and the IMD3 sweep, two runs at a time, into `build/datasheet/`. Then `tools/datasheet_plots.py` draws the plots from those runs alone and stops with an error when a run or a record is missing or garbled. Each plot names its corner, its run folder and which blocks are extracted. The whole target took 7 minutes 40 seconds on two cores of a shared machine.

## Results

The figures below come from one run, `bash .ci/run` (which runs `make check`) on a clean clone of commit 2cb8df0 on 2026-12-23, with an empty HOME and nothing beside the clone, with signoff 1.6c. It took 6 min 35 s on 8 cores. Both configurations end in SIGNOFF PASS: `signoff/sabrit.toml` (report `build/signoff/sabrit/report.json`, 27 of 27 rows and 4 of 4 planted faults) and `signoff/sabrit_core.toml` (report `build/signoff/sabrit_core/report.json`). `signoff/pending` is empty. With nothing beside the clone, sign-off had no lock to compare and marked that check N/A. `signoff lock`, run in the working copy beside the locked files, gave LOCK PASS. Later commits change only this README and the datasheet's text.

In every analog bench the amplifier core is its extracted layout (capacitance only). The filter banks, the replica, the comparator and the kit's standard cells are schematics with junction areas and estimated wire loads, so sign-off prints "met on the schematic" for those rows. The model rows compare the real-number model with that circuit. The logic rows come from RTL simulation in Icarus, and the flow rows from the routed layout with the flow's own extraction. Worst is the figure nearest its limit over the corners (tt, slow at ss, 1.71 V and −20 °C, fast at ff, 1.89 V and 85 °C).

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| Transimpedance, gain code 4, untrimmed | 92 to 96 dBΩ | 92.97 dBΩ | fast | 92.97 to 94.90 | met |
| Bandwidth after calibration | 0.88 to 1.12 MHz | 0.981 MHz | tt | 0.981 to 1.008 | met |
| Peaking after calibration | ≤ 1 dB | 0.099 dB | fast | 0.081 to 0.099 | met |
| Bandwidth error before calibration (printed) | none | | | −21.7% to +25.7% (−1.9% at tt) | printed |
| Bandwidth after calibration, 5 mismatch samples | 0.88 to 1.12 MHz | 1.011 MHz | slow, sample 5 | 1.005 to 1.011 | met |
| Peaking after calibration, 5 mismatch samples | ≤ 1 dB | 0.102 dB | slow, sample 4 | 0.073 to 0.102 | met |
| Whole circuit after calibration, typical | 92 to 96 dBΩ | 94.01 dBΩ | tt | 94.01 | met |
| Whole circuit after calibration | 92 to 96 dBΩ | 92.97 dBΩ | fast | 92.97 to 94.90 | met |
| Phase margin, every gain code, capacitor codes 0 and 7 | ≥ 50° | 66.1° | fast, gain 7, cap 7 | 66.1 to 80.7 | met |
| Common-mode loop peak | ≤ −6 dB | −22.9 dB | fast, gain 7, cap 0 | −24.0 to −22.9 | met |
| Start-up time | ≤ 20 µs | 0.93 µs | slow | 0.83 to 0.93 | met |
| IMD3, slow corner | ≤ −60 dBc | −97.2 dBc | slow | −97.2 | met |
| IMD3, typical (stretch) | ≤ −70 dBc | −88.0 dBc | tt | −88.0 | met |
| Input-referred noise at 100 kHz, hot | ≤ 2 pA/√Hz | 1.071 pA/√Hz | fast | 1.071 | met |
| Supply current after calibration | ≤ 3 mA | 1.682 mA | tt | 1.682 | met |
| Model against the circuit, worst bandwidth error over the capacitor codes | ≤ 10% | 0.21% | slow, code 0 | 0.14 to 0.21 | met |
| Logic bench failures | 0 | 0 | 369 checks | | met |
| Unknown outputs after reset | 0 | 0 | 6549 samples | | met |
| Setup slack, slow and fast, 5% derate | ≥ 0 ns | 9.510 ns | slow | 9.510 and 9.600 | met |
| Hold slack, slow and fast, 5% derate | ≥ 0 ns | 0.103 ns | fast | 0.212 and 0.103 | met |
| Routing violations | 0 | 0 | 151 cells, 1505 µm² | | met |
| Model's bandwidth after its own calibration (project row) | 0.88 to 1.12 MHz | 0.981 MHz | tt | 0.981 to 1.006 (codes 3, 0, 6) | met |
| IMD3, every corner (project row) | ≤ −60 dBc | −70.5 dBc | fast | −97.2 to −70.5 | met |
| Start-up time, 8 mismatch samples at slow and fast (project row) | ≤ 20 µs | 1.30 µs | slow, sample 2 | 0.82 to 1.30 | met |
| Gain step, smallest (project row) | ≥ 1.7 dB | 1.937 dB | tt | 1.937 to 1.938 | met |
| Gain step, largest (project row) | ≤ 2.3 dB | 2.054 dB | fast | 2.053 to 2.054 | met |
| Comparator offset, mean ± 3σ of 30 samples (project row) | ±5 mV | −2.86 mV | slow | −2.86 to +2.73 | met |
| Comparator decision time, 2.8 mV input (project row) | ≤ 90 ns | 3.51 ns | slow | 3.51 | met |
| Divider ratio error, mean ± 3σ of 30 samples (project row) | ±0.5% of VDD | +0.173% | slow | −0.118 to +0.173 | met |
| Calibrated code (printed) | none | | | 0 at slow, 3 at tt, 6 at fast, 0 in all 5 samples at slow | printed |
| Core open-loop gain with its loads, `signoff/sabrit_core.toml` (project row) | ≥ 60 dB | 60.99 dB | fast | 60.99 to 67.90 | met |
| Core DRC (KLayout and Magic) and LVS, area 49,957 µm² | 0 errors, match | | | | met |

The same run planted five faults in copies of the project, and each was caught. Exchanging the switches of gain codes 6 and 7 fails the smallest gain step (−1.92 dB). Opening the bias mirror in the schematic, which the layout script then draws too, fails the transimpedance row at 106 dBΩ. Starting the C2 bank at 20 units instead of 31 leaves the replica and so the code unchanged, and the model's bandwidth after its own calibration rises to 1.217 to 1.424 MHz at every corner, above its row. A charge count one cycle long gives the logic bench 104 failures. Typing outp for outn in the list of the layout's right-hand trunks leaves outp open, and LVS of the core fails.

Five records are made outside CI. `make crossings` (doc/crossings.rst) meets every binding row at four crossings of supply, temperature and passives, with the extracted core. `make mismatch` (doc/crossings.rst) gives 1.005 to 1.011 MHz at slow and 0.985 to 0.992 MHz at fast over 30 samples each, with no code changed by mismatch. `make imd3-sweep` (doc/imd3_sweep.rst) gives −110.3, −97.2 and −78.0 dBc at half, once and twice the specification's amplitude at slow. `make model-mismatch` and `make model-gain` (doc/model_records.rst) run on the model: over 1000 draws of the comparator offset, the divider ratio and the replica-against-filter error at the spreads that their benches measure, no draw changes the code at any corner, and the model's transimpedance is within 0.004 dB of the zt bench at every gain code.

![Layout of the amplifier core](doc/sabrit_core_layout.png)

The core is mirrored about a vertical axis, with the p side on the left. From the top, the rows hold the header bias with the reference at the centre, stage 1 and network 1 in a mirrored array with dummies, stage 2 with network 2, stage 3 with the common-mode sinks, the common-mode control, the resistors with their dummies, and the capacitors in mirrored pairs.

## Probes in the core

The stability and start-up benches are command benches. Each reads sabrit_core from the netlist that signoff hands it, extracted or schematic, flattens it when it is the hierarchical schematic, and writes a probed copy into the run folder with `benches/sabrit_probe.py`. A probe moves device terminals, found by their nets, onto a probe net.

| Probe | Devices moved | Their other nets | Probe net |
|---|---|---|---|
| n1p, n1n | Stage-2 inputs: gate on n1p (n1n), channel on n2p (n2n) | vss or h2 | n1bp, n1bn, ports of sabrit_core_probed |
| sense | Sense inverter of the control: gate on sense | its inner net, vss or ha | senseb, a port of sabrit_core_probed |
| h1, h2, h3, ha, hc | Headers: channel between the net and vdd | gate on ibias, bulk on vdd | h1_probe and so on, with a 0 V source vprobe_h1 and so on back to the net |

Stage 1, network 1 and the Miller capacitors stay on n1p and n1n, and the sense resistors and capacitors stay on sense. Each role states how many devices the schematic holds. Because extraction may split or merge fingers, the netlist under test must hold the schematic's total width and lengths in each role rather than its count. A probe that finds no device, another width, or a device on an unexpected net fails the run. You can run the step alone, for example `python3 benches/sabrit_probe.py NETLIST OUTPUT --probe stage1 --probe sense`.

On the schematic core, the rewritten stability bench gives the same figures as the earlier deck, which built its loops from the core's parts, at all 16 pairs of gain and capacitor codes at tt, slow and fast. The start-up windows and the reason for each are kept in `benches/startup.py`, and the header targets come from the widths of the schematic's mirror.

## Search logic and its flow

sabrit_cal runs the 3-bit search with the most significant bit first. Each trial discharges the replica, charges it for 8 clock cycles, holds it for one cycle and strobes the comparator. After the third bit the code is held, cal_done is asserted, the replica, divider and comparator are powered down, and the logic's clock is stopped by the kit's clock gate (sky130_fd_sc_hd__dlclkp_1). The reset is asserted at once and released through a two-stage synchroniser on the free clock, so the search starts on a clean edge even when rst_n rises next to one, and a reset after cal_done starts a new search. cal_done rises on the 39th rising clock edge after a release between edges.

| File | What it holds |
|---|---|
| rtl/sabrit_cal.sv | Search, thermometer decoder, power-down and clock gate |
| rtl/sabrit_reset_sync.sv | Reset synchroniser |
| rtl/sabrit_kit_defines.svh | Defines that select the functional views of the kit's cells in Icarus |

Icarus and d_cosim take the clock gate's Verilog from the kit under `$PDK_ROOT`. The variable RTL of the Makefile lists the defines, the kit's Verilog and the two modules in the order that Icarus needs, and `make sources` prints that list with the model. The model is read from `model/sabrit_model.sv`, and you can point the benches at another copy with `MODEL=PATH`.

| Bench | What it does | Figures |
|---|---|---|
| logic | Runs the search against the model with the replica's time constant inside every code, 0.5% to each side of every decision threshold and far outside the range, resets in the middle of a search, and releases the reset next to a clock edge. It checks the held code, cal_done, the thermometer lines, the power-down, the stopped clock, the charge time and the cycle count, and names every failed check. | checks, failures |
| reset | Starts with every input unknown, asserts rst_n while the clock is still unknown, starts the clock and releases rst_n. From 1 ps after the assertion it samples every output bit at each change and every nanosecond, and counts the bits that were ever X or Z. | samples, unknown_outputs |
| flow | Runs `make flow` and reads the flow's reports after routing. | setup_slack_ns, hold_slack_ns (the worse of the two corners, and each corner alone), route_violations, cell_count, cell_area_um2 |

`make flow` runs `flow/run_flow.sh`, which calls the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` with `flow/config.mk` on two threads and writes everything under `build/flow`. Synthesis reads the RTL with read_slang. The constraints in `flow/constraint.sdc` set the 10 MHz clock, the drivers and loads of the analog top level, 90 ns for the comparator's decision after the strobe (the limit of its decision-time row), 10 ns for the outputs, and a 5% derate, early and late, on cells and wires. rst_n is bounded to 10 ns without a hold check, because its release passes the synchroniser. Timing is repaired and judged at two corners. The kit has no Liberty at the ends of the specification's range, so the flow takes the nearest views outside it, ss at 1.60 V and ff at 1.95 V, both at −40 °C. At 1.60 V the cold view is the slower one. At 1.95 V the cold view gave the routed block less hold slack than the view at 100 °C (0.104 against 0.118 ns) in a one-off timing check of the routed block, which is not kept in the project.

The figures of the logic bench, the reset test and the flow are in the results above. In the cal bench, rst_n rises on a rising clock edge at 2.0 µs, and the synchroniser takes the release on that edge, so cal_done rises at 5.803 µs at every corner, on the 39th edge counted from the release.

## Documents

- `doc/datasheet.rst` is the datasheet, with its plots `doc/datasheet_*.png`, drawn by `make datasheet`.
- `doc/design_review.rst` keeps the review of the plan and the test that covers each finding.
- `doc/failures.rst` keeps each design failure met so far with its cause and fix.
- `doc/crossings.rst` records the runs at the crossing corners and the mismatch sweep of the calibration.
- `doc/imd3_sweep.rst` records IMD3 against tone amplitude at the slow corner.
- `doc/model_records.rst` describes the model and its fit, and records the calibration spread and the response at every gain code on the model.
- `signoff/pending` lists every row that is not met yet and every part that is not built. It is empty.
