# SABRIT

SABRIT is a filtering photodiode transimpedance amplifier for a wearable pulse-oximetry chip, built on SKY130. It converts the current of a photodiode into a differential voltage with 94 dBΩ of gain and a second-order low-pass response at 1 MHz, and it calibrates that bandwidth at every power-up. It runs from 1.71 to 1.89 V over −20 to 85 °C.

The signal path is a fully differential multiple-feedback (MPFB) low-pass filter around a pseudo-differential amplifier of three inverter stages with nested and reversed nested Miller compensation. Inverter networks hold the common mode of the first two stages, and a resistor-sensed inverter loop holds the output common mode. R3 sets the gain in eight steps of 2 dB, and the two filter capacitors are 3-bit banks switched by one code, so Q holds while the pole moves. An 8-bit current DAC at the inputs cancels up to 255 µA of ambient photocurrent in 1 µA steps, with a sink on inp and a matched source into inn, at the code that the host loads. At power-up a replica of the C2 bank and the resistor unit is charged for eight cycles of the 10 MHz clock and compared with half the supply, and the search logic picks the capacitor code.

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
            |           |            |                 |       |
            |           |            +---- C2 bank ----+       |
            |           +----------- R3 (gain bank) -----------+
            |
   ALC DAC: sink of 1 uA steps on inp, matched source into inn (alc[7:0])

  replica RC + VDD/2 divider --> StrongARM comparator --> sabrit_cal --> capacitor code
       ^                                                     |           (C1, C2, replica)
       +------------- charge, discharge, strobe -------------+           ALC code, bypass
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
| sabrit_alc | ip/alc/sabrit_alc.spice, layout/sabrit_alc.tcl | Ambient-light cancellation DAC: 4 µA units in binary groups with bits 0 and 1 as series stacks, sink on inp and source into inn, references mirrored from the header line, filtered gate lines with their bypass switches |
| sabrit_top | ip/sabrit_top.spice | Analog top level with the gain decoder and the switch drivers of the banks, the replica and the DAC in kit standard cells |
| sabrit_cal | rtl/sabrit_cal.sv, rtl/sabrit_reset_sync.sv | Successive-approximation search, reset synchroniser, thermometer decoder, the DAC's code register and filter bypass, power-down and clock gating |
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

`make check` draws every analog block, runs the measurement tests and runs `signoff run` on each configuration in `signoff/`. `make` alone builds the search logic for co-simulation, `make layout` draws the eight analog blocks into `build/layout/CELL.gds`, and `make layout-png` renders each into `doc/CELL_layout.png`.

`make cal` runs the one calibration at the typical corner and leaves the mismatch samples of the calibration rows to `make check`, which runs them at the slow corner. Three longer runs stay outside CI. `doc/crossings.rst` records the first two and `doc/imd3_sweep.rst` the third. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (52 minutes on three cores of a machine shared with other runs), `make mismatch` runs the calibration with 30 mismatch samples at the slow and at the fast corner (its slow corner took 83 minutes on three cores of a shared machine), and `make imd3-sweep` runs the IMD3 bench at six tone amplitudes at the slow, typical and fast corners (about 10 minutes on three cores). Two more records run on the model and are kept in Records on the model: `make model-mismatch` draws the calibration path's errors 1000 times at slow, tt and fast (about 6 minutes on two cores), and `make model-gain` gives the response at every gain code (about 2 minutes).

`make datasheet` draws the datasheet's plots, `doc/datasheet_*.png`, and also stays outside CI. It runs the calibration and the responses at every gain and capacitor code (`datasheet/sabrit_datasheet.toml`) at the three corners, the loop gain at the typical corner, the noise spectrum at the fast corner and the IMD3 sweep, two runs at a time, into `build/datasheet/`. Then `tools/datasheet_plots.py` draws the plots from those runs alone and stops with an error when a run or a record is missing or garbled. Each plot names its corner, its run folder and which blocks are extracted. The whole target took about 27 minutes on two cores of a machine shared with other runs, with every analog block extracted.

## Results

The figures below come from one run, `bash .ci/run` (which runs `make check`) on a clean clone of commit 4bd9597 on 2026-12-24, with an empty HOME and `../shared` beside the clone, with signoff 1.6c. It took 32 min 10 s on 8 cores. All nine configurations end in SIGNOFF PASS: `signoff/sabrit.toml` (report `build/signoff/sabrit/report.json`, 38 of 38 rows and 5 of 5 planted faults) and the configuration of each drawn block, `signoff/CELL.toml` (report `build/signoff/CELL/report.json`). Every configuration's lock check passed. In that run `signoff/pending` held C1's printed stretch row at slow alone (below).

Every analog block is simulated from its extracted layout (capacitance only) in every bench. The kit's standard cells of the top level are schematics with junction areas, and the wires between the blocks are the top level's estimates until the blocks are joined in one layout. Sign-off prints "met on the schematic" for the rows of `signoff/sabrit.toml`, a configuration of kind models, although its benches simulate the analog blocks' extracted netlists: each run folder's `cells.spice` holds every analog block marked "extracted by Magic", and the kit's cells as schematics. The model rows compare the real-number model with that circuit. The logic rows come from RTL simulation in Icarus, and the flow rows from the routed layout with the flow's own extraction. Worst is the figure nearest its limit over the corners (tt, slow at ss, 1.71 V and −20 °C, fast at ff, 1.89 V and 85 °C). The DAC's rows set its code as their benches say, and every other row runs with the DAC at code 0, its value after reset.

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| Transimpedance, gain code 4, untrimmed | 92 to 96 dBΩ | 92.97 dBΩ | fast | 92.97 to 94.90 | met |
| Bandwidth after calibration | 0.88 to 1.12 MHz | 0.977 MHz | slow | 0.977 to 1.019 | met |
| Peaking after calibration | ≤ 1 dB | 0.124 dB | fast | 0.066 to 0.124 | met |
| Bandwidth error before calibration (printed) | none | | | −18.2% to +29.0% (+1.7% at tt) | printed |
| Bandwidth after calibration, 5 mismatch samples | 0.88 to 1.12 MHz | 0.973 MHz | slow, sample 1 | 0.973 to 0.980 | met |
| Peaking after calibration, 5 mismatch samples | ≤ 1 dB | 0.080 dB | slow, sample 4 | 0.060 to 0.080 | met |
| Whole circuit after calibration, typical | 92 to 96 dBΩ | 94.01 dBΩ | tt | 94.01 | met |
| Whole circuit after calibration | 92 to 96 dBΩ | 92.97 dBΩ | fast | 92.97 to 94.90 | met |
| Phase margin, every gain code, capacitor codes 0 and 7 | ≥ 50° | 65.0° | fast, gain 7, cap 7 | 65.0 to 80.6 | met |
| Common-mode loop peak | ≤ −6 dB | −23.7 dB | fast, gain 7, cap 0 | −24.6 to −23.7 | met |
| Start-up time | ≤ 20 µs | 0.93 µs | slow | 0.83 to 0.93 | met |
| IMD3, slow corner | ≤ −60 dBc | −97.45 dBc | slow | −97.45 | met |
| IMD3, typical (stretch) | ≤ −70 dBc | −88.2 dBc | tt | −88.2 | met |
| Input-referred noise at 100 kHz, hot | ≤ 2 pA/√Hz | 1.066 pA/√Hz | fast | 1.066 | met |
| Supply current after calibration | ≤ 3 mA | 1.699 mA | tt | 1.699 | met |
| Model against the circuit, worst bandwidth error over the capacitor codes | ≤ 10% | 0.24% | fast | 0.06 to 0.24 | met |
| Logic bench failures | 0 | 0 | 516 checks | | met |
| Unknown outputs after reset | 0 | 0 | 9552 samples | | met |
| Setup slack, slow and fast, 5% derate | ≥ 0 ns | 9.334 ns | slow | 9.334 and 9.584 | met |
| Hold slack, slow and fast, 5% derate | ≥ 0 ns | 0.096 ns | fast | 0.207 and 0.096 | met |
| Routing violations | 0 | 0 | 238 cells, 2366 µm² | | met |
| Model's bandwidth after its own calibration (project row) | 0.88 to 1.12 MHz | 1.043 MHz | slow | 1.017 to 1.043 (codes 3, 0, 6) | met |
| IMD3, every corner (project row) | ≤ −60 dBc | −70.65 dBc | fast | −97.45 to −70.65 | met |
| Start-up time, 8 mismatch samples at slow and fast (project row) | ≤ 20 µs | 1.25 µs | slow, sample 5 | 0.83 to 1.25 | met |
| Gain step, smallest (project row) | ≥ 1.7 dB | 1.938 dB | tt | 1.938 to 1.939 | met |
| Gain step, largest (project row) | ≤ 2.3 dB | 2.053 dB | fast | 2.051 to 2.053 | met |
| Comparator offset, mean ± 3σ of 30 samples (project row) | ±5 mV | −2.98 mV | slow | −2.98 to +2.60 | met |
| Comparator decision time, 2.8 mV input (project row) | ≤ 90 ns | 11.4 ns | slow | 11.4 | met |
| Divider ratio error, mean ± 3σ of 30 samples (project row) | ±0.5% of VDD | +0.167% | slow | −0.091 to +0.167 | met |
| ALC end-point step, smaller of sink and source (project row) | ≥ 0.9 µA | 0.981 µA | slow | 0.981 to 1.037 | met |
| ALC end-point step, larger of sink and source (project row) | ≤ 1.1 µA | 1.045 µA | fast | 0.981 to 1.045 | met |
| ALC DNL, every code (project row) | ≤ 0.5 LSB | 0.136 LSB | fast | 0.074 to 0.136 | met |
| ALC monotonic (project row) | every step rises | yes | | yes at every corner | met |
| ALC sink against source, share of 1% of the current plus 0.1 µA (project row) | ≤ 1 | 0.827 | fast | 0.260 to 0.827 | met |
| ALC supply current at code 0 (project row) | ≤ 20 µA | 17.28 µA | tt | 17.28 | met |
| Residual in the largest ALC step near 200 µA, gain code 4 (project row) | ≤ 0.85 µA | 0.592 µA | fast | 0.522 to 0.592 | met |
| IMD3 with that ambient and residual (project row) | ≤ −60 dBc | −70.71 dBc | fast | −95.08 to −70.71 | met |
| Settling to 1 LSB after alc_load (project row) | ≤ 5 µs | 2.74 µs | fast, 0 to 200 | 2.52 to 2.74 | met |
| ALC noise at code 255, share of 2qI (project row) | ≤ 25% | 19.4% | fast | 18.3 to 19.4 | met |
| Phase margin at ALC code 255, gain codes 0 and 7, capacitor codes 0 and 7 (project row) | ≥ 50° | 59.7° | fast, gain 7, cap 7 | 59.7 to 82.9 | met |
| Calibrated code (printed) | none | | | 1 at slow, 3 at tt, 6 at fast, 1 in all 5 samples at slow | printed |

Each drawn block is signed off on its own, with DRC in KLayout and Magic, LVS, extraction and one or two rows on the block alone at tt, slow and fast.

| Block and configuration | Row | Limit | Worst | Range over the corners | Area |
|---|---|---|---|---|---|
| sabrit_core | Open-loop gain with its loads | ≥ 60 dB | 60.99 dB at fast | 60.99 to 67.90 | 49,957 µm² |
| sabrit_gain_bank | Largest error of the eight resistances against the 2 dB ladder | ≤ 0.15 dB | 0.084 dB at slow | 0.076 to 0.084 | 2,599 µm² |
| sabrit_r2 | R2 against one kit unit | ±1% | under 10⁻¹¹ % | | 191 µm² |
| sabrit_c1_bank | Difference of the inputs' parasitics, share of the larger | ≤ 1% | 0.212% at slow | 0.200 to 0.212 | 32,218 µm² |
| sabrit_c2_bank | Worst level against the 1.0845 series | ≤ 2% | 1.45% at fast | 1.39 to 1.45 | 15,689 µm² |
| sabrit_c2_bank | Parasitic from g, share of C2 at code 3 | ≤ 2% | 1.57% at fast | 1.13 to 1.57 | |
| sabrit_replica | Replica against vhalf after the charge time, code 3 | −155 to +220 mV | +200.5 mV at fast | −93.9 to +200.5 | 37,723 µm² |
| sabrit_comparator | Offset of the drawn comparator, mean ± 3σ of 30 samples at slow | ±5 mV | −3.00 mV | −3.00 to +2.84 | 7,920 µm² |
| sabrit_alc | Sink against source over every code, share of 1% of the current plus 0.1 µA, inputs at 0.46 V | ≤ 1 | 0.903 at fast | 0.501 to 0.903 | 17,548 µm² |

R2's row is exact because the drawn unit is the kit's unit and wire resistance is not extracted, so it catches a wrong unit or topology only. The printed stretch row of C1, its levels with the photodiode against C2's, reads +0.82% at tt, +2.15% at slow and −0.63% at fast in the same CI run. At slow it lies outside its ±2% band and is printed as missed, because the fixed 5 pF photodiode is a smaller share where the MIM reads high.

The same CI run planted ten faults in copies of the project, five in `signoff/sabrit.toml` and one in each of the configurations of the core, the gain bank, C1, the replica and the comparator, and each was caught. Exchanging the switches of gain codes 6 and 7 in the gain bank's schematic, which its layout then draws too, fails the smallest gain step (−1.92 dB). Opening the bias mirror fails the transimpedance row at 106 dBΩ. Starting the C2 bank at 17 units instead of 28 leaves the replica and so the code unchanged, and the model's bandwidth after its own calibration rises to 1.280 to 1.528 MHz, above its row at every corner. A charge count one cycle long gives the logic bench 116 failures. Giving the sink's bit 7 the 16 units of bit 6 fails the DAC's DNL row at 85 LSB. In the layouts, typing outp for outn in the core's trunk list, taking every tap stub of the gain bank from the bottom of its column, stopping the replica's top-plate bridges one row short, and placing each stub via of the comparator at the top of its stub all fail LVS of their block. Typing all 60 fixed units of C1 in one orientation fails its parasitic row at 9.5%.

## Layout and areas

Each analog block is drawn by its own short Magic Tcl script in `layout/`, from the kit's device generators, into `build/layout/CELL.gds`. The scripts source `layout/sabrit_layout.tcl`, which reads the block's schematic, generates each distinct kit device once, places it, and finds the terminals of a placed MOS device. Placement and wiring stay in each block's script and take every device and net from the schematic, so a slip in a schematic is drawn too.

| Block | Matching |
|---|---|
| sabrit_gain_bank | 36 units in one row in the string's order with a dummy at each end, each third as three neighbouring units, the tap switches under their taps with x on the inner strips |
| sabrit_r2 | Six units, dummy, R1, R2, R4, R3, dummy, so both strings share one centroid |
| sabrit_c1_bank | 14 × 9 units in mirrored pairs inside a ring of dummy units, the two plate orientations in a checkerboard in every part, vss shields between rows, and equal plate columns for both sides of each segment |
| sabrit_c2_bank | One array with a ring of dummy units, every top plate on g or a segment plate and every bottom plate on out, the switches under their columns |
| sabrit_replica | The replica and its vhalf reservoir in one array on C2's unit cell and pitch (13.05 × 11.6 µm), columns in replica and reservoir pairs with one centroid, one dummy ring; the divider's upper and lower units alternating in one row with dummies, and the charge string in a second row |
| sabrit_alc | A sink array of 7 × 11 units and a source array of 9 × 9 units, each in a dummy ring, with every bit, reference pair and series stack centred on its array's middle (bit 2 in the centre, the stacks of bits 0 and 1 in the centre row); the drain switches in one row a side on the input strap, inp and inn on equal trunks beside the axis, and the filtered gate lines shielded from the switch drives by the supplies |
| sabrit_comparator | The input pair as a cross-coupled quad over two rows, each latch pair in common centroid, all with dummies and mirror-symmetric wiring with the supplies as shields |

The six leaves drawn in this step take 96,340 µm² together, 31,340 µm² (48%) over the 65,000 µm² of SABRIT architecture (section Layout of the filter and the calibration path). The budget assumed a 133 µm² slot for each MIM unit. Magic's rules keep a MIM 1.34 µm from another plate's metal3, and the top plate's contact takes no via4 over it, so C2 and the replica need 151 µm² a slot and C1, whose units are mirrored in pairs, about 147 µm². The replica holds its 100 units in 162 slots with its dummy ring, because each segment takes the foot of one column of a replica and reservoir pair, and its two resistor rows run under the array. The comparator takes 7,920 µm² for its shielded, mirrored channels, which brought its offset from 9.6 mV at slow on its first extraction to under 1 mV without mismatch. With the core, the seven blocks take 146,297 µm², and with the DAC's 17,548 µm² the eight drawn blocks take 163,845 µm² (areas from the CI run above).

![Layout of the amplifier core](doc/sabrit_core_layout.png)

The core is mirrored about a vertical axis, with the p side on the left. From the top, the rows hold the header bias with the reference at the centre, stage 1 and network 1 in a mirrored array with dummies, stage 2 with network 2, stage 3 with the common-mode sinks, the common-mode control, the resistors with their dummies, and the capacitors in mirrored pairs.

| C1 | C2 | Replica and divider |
|---|---|---|
| ![C1](doc/sabrit_c1_bank_layout.png) | ![C2](doc/sabrit_c2_bank_layout.png) | ![Replica](doc/sabrit_replica_layout.png) |

| Gain bank | R2 | Comparator |
|---|---|---|
| ![Gain bank](doc/sabrit_gain_bank_layout.png) | ![R2](doc/sabrit_r2_layout.png) | ![Comparator](doc/sabrit_comparator_layout.png) |

![Layout of the ambient-light cancellation DAC](doc/sabrit_alc_layout.png)

## Calibration against the parasitics

The replica's bank and its vhalf reservoir are copies of C2 in the same 10 µm unit with the same counts, and the half step that makes the search round to the nearest level sits in the charge string (53¾ units). Extraction adds about 7% to C2 and to the replica alike, 4.6% of it between the MIM plates. The table gives the calibration at each corner from `signoff sim signoff/sabrit.toml cal --corner tt,slow,fast --samples 0` with the core alone extracted (on a clone of commit a677c95) and with every block extracted and the first levels (commit 16f2e64), and from the CI run above with the levels moved down.

| Corner | Core alone extracted | Every block, first levels | Every block, levels moved (CI) |
|---|---|---|---|
| tt | −1.9% before, code 3, 0.981 MHz | −8.2% before, code 2, 0.991 MHz | +1.7% before, code 3, 1.017 MHz |
| slow | −21.7% before, code 0, 1.008 MHz | −26.2% before, code 0, 0.945 MHz | −18.2% before, code 1, 0.977 MHz |
| fast | +25.7% before, code 6, 0.989 MHz | +16.6% before, code 5, 0.998 MHz | +29.0% before, code 6, 1.019 MHz |
| fast_high_passives (crossing) | code 0, 0.943 MHz | code 0, 0.884 MHz | code 0, 0.977 MHz |

Where the search had room, the extracted blocks moved the bandwidth after calibration by +1.0% (tt and fast), inside the ±1.5% that the calibration budget leaves for the amplifier, switches and wiring, so the charge string was not re-centred. At slow and at fast_high_passives the search stopped at the lowest level and the bandwidth fell by 6 to 7%, so the levels of all three banks were moved about 1.3 steps down (Design failures in `doc/failures.rst`). The parasitic at g is 1.13 to 1.57% of C2 at code 3 (the row of `signoff/sabrit_c2_bank.toml`), inside the 2% budget.

Five records are made outside CI, all with every analog block extracted. `make crossings` (doc/crossings.rst) meets every binding row at four crossings of supply, temperature and passives; the comparator's offset at fast_high_passives comes nearest its limit, at −4.61 to +2.53 mV. `make mismatch` (doc/crossings.rst) gives 0.973 to 1.045 MHz at slow (code 1 in 26 samples and code 0 in 4) and 1.015 to 1.024 MHz at fast (code 6 in all) over 30 samples each. `make imd3-sweep` (doc/imd3_sweep.rst) finds the largest output of each tone for −60 dBc at 1.15 Vpp at slow, 1.00 Vpp at tt and 0.67 Vpp at fast. `make model-mismatch` and `make model-gain` (doc/model_records.rst) run on the model: over 1000 draws of the comparator offset, the divider ratio and the replica-against-filter error at their measured spreads, 82 draws at slow turn from code 0 to code 1 and none changes the code at tt or fast, every draw stays inside the bandwidth row, and the model's transimpedance is within 0.005 dB of the zt bench at every gain code.

## Ambient-light cancellation DAC

sabrit_alc sinks alc_code steps from inp to vss and sources the same from vdd into inn, about 1 µA a step. Its units are 4 µA devices (nfet_01v8_lvt 3/12 µm for the sink, pfet_01v8_lvt 4/8 µm for the source) in binary groups, and bits 0 and 1 are stacks of four and two units in series, so one device width serves every bit. Each unit is switched at its drain: the sink's NMOS switch is in triode, and the source's standard-threshold PMOS switch, with its gate at vss, is a cascode that holds the unit's drain one VSG below vdd. The sink's reference copies 8 µA from the header line (ibias), and the source's reference turns that current round through a cascoded copy. Each gate line is filtered by two long nfet_01v8_lvt in weak inversion (0.1 to 1 GΩ), whose gate a small current holds one VGS above the line, and a transmission gate across each filter closes for the 32 cycles after a load. At code 0 every unit is off and the DAC draws 17.3 µA at tt (row alc_supply of the CI run above).

The sizes, and the reason for each, are beside the devices in `ip/alc/sabrit_alc.spice`, and `doc/failures.rst` keeps what went wrong on the way: the kit's NMOS noise, the filter resistor's own noise, the source line at ss, the balance of sink and source, the leaking switch, the bypass at mid-rail, and the cost of one device a 1 µA unit in every bench of the whole circuit.

| Bench | What it does | Figures |
|---|---|---|
| alc | Reads the whole circuit's input common mode at gain code 7, holds the DAC alone 66 mV below it (the shift that a full-scale sink-against-source error of 1% plus 0.1 µA gives there) and sweeps all 256 codes at DC | step_min_ua, step_max_ua, dnl_lsb, monotonic, sink_source_ratio, idd_code0_ua |
| ambient | Finds the DAC's current at codes 191, 192, 199, 200, 207 and 208 in the whole circuit at gain code 4 from operating points with a balanced ambient, puts the ambient in the middle of the largest of those three steps at its lower code, and runs the IMD3 bench's two tones on that ambient and residual | residual_ua, imd3_dbc |
| noise_alc | Balances the ambient against code 255 and runs .noise at 100 kHz, then at code 0 without ambient, and takes the DAC's noise power as the difference | dac_noise_share_pct (of 2qI of the current that it cancels) |
| stability | The stability deck with the DAC on the inputs, and at code 255 an ambient balanced against it at gain code 0 | pm_deg at alc_code 255 |
| settle | Loads 127 during the search, then 128, 127, 0 and 200 through the logic in d_cosim with the ambient in the middle of the step from 127 to 128 and then at 200 µA, and times each measured load from alc_load's rise until the output stays within the transimpedance times 1 µA of its value at DC | settle_us, the worst of 127 to 128, 128 to 127 and 0 to 200 |

The ambient bench measures the steps with a carry into bit 3 or above near 200 µA, where a binary DAC's steps differ most, and the alc bench holds every step of the DAC alone. The settling window of each load ends where the next load or the ambient's change begins.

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

The logic also holds the DAC's code. On every rising edge at which alc_load is high it takes alc[7:0] into alc_code[7:0], straight from flip-flops, so every bit changes on that one edge, and it raises alc_bypass for the next 32 cycles. alc_load opens the clock gate itself, so a load after cal_done is taken on the next edge, and the gate stays open until the bypass ends. The reset sets the code to 0 and runs the bypass for 32 cycles after its release.

| File | What it holds |
|---|---|
| rtl/sabrit_cal.sv | Search, thermometer decoder, DAC code register and bypass counter, power-down and clock gate |
| rtl/sabrit_reset_sync.sv | Reset synchroniser |
| rtl/sabrit_kit_defines.svh | Defines that select the functional views of the kit's cells in Icarus |

Icarus and d_cosim take the clock gate's Verilog from the kit under `$PDK_ROOT`. The variable RTL of the Makefile lists the defines, the kit's Verilog and the two modules in the order that Icarus needs, and `make sources` prints that list with the model. The model is read from `model/sabrit_model.sv`, and you can point the benches at another copy with `MODEL=PATH`.

| Bench | What it does | Figures |
|---|---|---|
| logic | Runs the search against the model with the replica's time constant inside every code, 0.5% to each side of every decision threshold and far outside the range, resets in the middle of a search, and releases the reset next to a clock edge. It loads DAC codes after cal_done with the clock gated, in the low half of a cycle, during a bypass, with alc_load held for four edges and during a search, with many bits changing (0 to 200, 127 to 128 and back, 255 to 0). It checks the held code, cal_done, the thermometer lines, the power-down, the stopped clock, the charge time and the cycle count, and for each load the edge that takes it, every bit of alc_code changing on that one gated edge, the 32-cycle bypass from the last load and the stopped clock after it, and names every failed check. | checks, failures |
| reset | Starts with every input unknown, alc and alc_load included, asserts rst_n while the clock is still unknown, starts the clock and releases rst_n with alc_load low, and loads one code late in the run. From 1 ps after the assertion it samples every output bit at each change and every nanosecond, and counts the bits that were ever X or Z. | samples, unknown_outputs |
| flow | Runs `make flow` and reads the flow's reports after routing. | setup_slack_ns, hold_slack_ns (the worse of the two corners, and each corner alone), route_violations, cell_count, cell_area_um2 |

`make flow` runs `flow/run_flow.sh`, which calls the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` with `flow/config.mk` on two threads and writes everything under `build/flow`. The die is 80 µm square, because the DAC's code register and counter raised the utilisation of the earlier 70 µm die to 71%. Synthesis reads the RTL with read_slang. The constraints in `flow/constraint.sdc` set the 10 MHz clock, the drivers and loads of the analog top level, 90 ns for the comparator's decision after the strobe (the limit of its decision-time row), 10 ns for alc and alc_load from the host's registers and for the outputs, and a 5% derate, early and late, on cells and wires. rst_n is bounded to 10 ns without a hold check, because its release passes the synchroniser. Timing is repaired and judged at two corners. The kit has no Liberty at the ends of the specification's range, so the flow takes the nearest views outside it, ss at 1.60 V and ff at 1.95 V, both at −40 °C. At 1.60 V the cold view is the slower one. At 1.95 V the cold view gave the routed block less hold slack than the view at 100 °C (0.104 against 0.118 ns) in a one-off timing check of the routed block, which is not kept in the project.

The figures of the logic bench, the reset test and the flow are in the results above. In the cal bench, rst_n rises on a rising clock edge at 2.0 µs, and the synchroniser takes the release on that edge, so cal_done rises at 5.803 µs at every corner, on the 39th edge counted from the release.

## Documents

- `doc/datasheet.rst` is the datasheet, with its plots `doc/datasheet_*.png`, drawn by `make datasheet`.
- `doc/design_review.rst` keeps the review of the plan and the test that covers each finding.
- `doc/failures.rst` keeps each design failure met so far with its cause and fix.
- `doc/crossings.rst` records the runs at the crossing corners and the mismatch sweep of the calibration.
- `doc/imd3_sweep.rst` records IMD3 against tone amplitude at the slow, typical and fast corners.
- `doc/model_records.rst` describes the model and its fit, and records the calibration spread, the response at every gain code and the residual over the ambient range on the model.
- `signoff/pending` lists every row that is not met yet and every part that is not built. It holds C1's printed level row at slow.
