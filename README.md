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

| Block | File | What it holds |
|---|---|---|
| sabrit_core | ip/core/sabrit_core.spice, drawn by layout/sabrit_core.tcl | Amplifier, inverter common-mode networks, output common-mode loop, header bias |
| sabrit_gain_bank | ip/filter/sabrit_gain_bank.spice | R3 tap string of one side, codes 0 to 7 |
| sabrit_r2 | ip/filter/sabrit_r2.spice | R2 of one side, four resistor units |
| sabrit_c1_bank, sabrit_c2_bank | ip/filter/ | Geometric MIM banks, a fixed part and seven thermometer segments |
| sabrit_replica | ip/cal/sabrit_replica.spice | Replica RC, charge and discharge switches, VDD/2 divider with a reservoir that copies the replica bank |
| sabrit_comparator | ip/cal/sabrit_comparator.spice | StrongARM comparator with SR latch |
| sabrit_top | ip/sabrit_top.spice | Analog top level with the gain decoder and switch drivers in kit standard cells |
| sabrit_cal | rtl/sabrit_cal.sv | Successive-approximation search, thermometer decoder, power-down and clock gating |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| inp, inn | analog input | photodiode, held at the output common mode |
| outp, outn | analog output | differential output |
| ibias | analog | 10 µA drawn out of the pin |
| clk | digital input | 10 MHz calibration clock |
| rst_n | digital input | active low, the search starts on release |
| gain[2:0] | digital input | gain code, static |
| cal_done | digital output | the code is held |
| cap[2:0] | digital output | calibrated capacitor code |

## Getting started

You need this machine kind's tools on the path: ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Python 3 and `signoff`, the project's sign-off command, with the SKY130 PDK under `$PDK_ROOT`. `signoff` judges the benches against the locked limits, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand in the pending list, `signoff/pending`.

Run the main job, the power-up calibration at the typical corner:

```
python3 -m pip install -r requirements.txt && make cal
```

Run the tests and the whole sign-off:

```
bash .ci/run
```

`make check` builds the core's layout, runs the measurement tests and runs `signoff run` on each configuration in `signoff/`. `make` alone builds the search logic for co-simulation, `make layout` draws the amplifier core into `build/layout/sabrit_core.gds`, and `make layout-png` renders it into `doc/sabrit_core_layout.png`.

`make cal` runs the one calibration at the typical corner and leaves the mismatch samples of the calibration rows to `make check`, which runs them at the slow corner. Three longer runs stay outside CI. `doc/crossings.rst` records the first two and `doc/imd3_sweep.rst` the third. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (about 21 minutes on three cores), `make mismatch` runs the calibration with 30 mismatch samples at the slow and at the fast corner (about 75 minutes on three cores), and `make imd3-sweep` runs the IMD3 bench at five tone amplitudes at the slow corner (about a minute).

## Results

The figures below come from one run, `bash .ci/run` (which runs `make check`) on a clean clone at commit c426f66 on 2026-12-23 (signoff 1.6c, verdict SIGNOFF OPEN, report `build/signoff/sabrit/report.json`). Every figure is a schematic figure: the blocks are transistors with junction areas and estimated wire loads, and nothing is drawn yet. Worst is the figure nearest its limit over the corners (tt, slow at ss, 1.71 V and −20 °C, fast at ff, 1.89 V and 85 °C).

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| Transimpedance, gain code 4, untrimmed | 92 to 96 dBΩ | 92.97 dBΩ | fast | 92.97 to 94.90 | met |
| Bandwidth after calibration | 0.88 to 1.12 MHz | 0.982 MHz | tt | 0.982 to 1.009 | met |
| Peaking after calibration | ≤ 1 dB | 0.084 dB | fast | 0.069 to 0.084 | met |
| Bandwidth error before calibration (printed) | none | | | −21.6% at slow, −1.8% at tt, +25.8% at fast | printed |
| Bandwidth after calibration, 5 mismatch samples | 0.88 to 1.12 MHz | 1.014 MHz | slow, sample 2 | 1.008 to 1.014 | met |
| Peaking after calibration, 5 mismatch samples | ≤ 1 dB | 0.073 dB | slow, sample 5 | 0.064 to 0.073 | met |
| Whole circuit after calibration, typical | 92 to 96 dBΩ | 94.01 dBΩ | tt | 94.01 | met |
| Whole circuit after calibration | 92 to 96 dBΩ | 92.97 dBΩ | fast | 92.97 to 94.90 | met |
| Phase margin, every gain code, capacitor codes 0 and 7 | ≥ 50° | 72.9° | fast, gain 7, cap 7 | 72.9 to 84.2 | met |
| Common-mode loop peak | ≤ −6 dB | −24.0 dB | fast, gain 7, cap 0 | −24.8 to −24.0 | met |
| Start-up time | ≤ 20 µs | 1.02 µs | slow | 0.95 to 1.02 | met |
| IMD3, slow corner | ≤ −60 dBc | −99.9 dBc | slow | −99.9 | met |
| IMD3, typical (stretch) | ≤ −70 dBc | −86.3 dBc | tt | −86.3 | met |
| Input-referred noise at 100 kHz, hot | ≤ 2 pA/√Hz | 1.057 pA/√Hz | fast | 1.057 | met |
| Supply current after calibration | ≤ 3 mA | 1.703 mA | tt | 1.703 | met |
| Gain step, smallest (project row) | ≥ 1.7 dB | 1.937 dB | tt | 1.937 | met |
| Gain step, largest (project row) | ≤ 2.3 dB | 2.054 dB | fast | 2.053 to 2.054 | met |
| Model against the circuit | ≤ 10% | | | | not built |
| Logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, slack ≥ 0, 0 violations | | | | not built |

The same run planted two faults in a copy of the project, and both were caught. Exchanging the switches of gain codes 6 and 7 fails the smallest gain step, and opening the bias mirror fails the transimpedance row.

The rows that the specification holds on the extracted amplifier (phase margin, IMD3 and the model's agreement) stay open until the core is drawn, and so does everything listed in `signoff/pending`.

## Probes in the core

The stability and start-up benches are command benches. Each reads sabrit_core from the netlist that signoff hands it, extracted or schematic, flattens it when it is the hierarchical schematic, and writes a probed copy into the run folder with `benches/sabrit_probe.py`. A probe moves device terminals, found by their nets, onto a probe net.

| Probe | Devices moved | Their other nets | Probe net |
|---|---|---|---|
| n1p, n1n | Stage-2 inputs: gate on n1p (n1n), channel on n2p (n2n) | vss or h2 | n1bp, n1bn, ports of sabrit_core_probed |
| sense | Sense inverter of the control: gate on sense | its inner net, vss or ha | senseb, a port of sabrit_core_probed |
| h1, h2, h3, ha, hc | Headers: channel between the net and vdd | gate on ibias, bulk on vdd | h1_probe and so on, with a 0 V source vprobe_h1 and so on back to the net |

Stage 1, network 1 and the Miller capacitors stay on n1p and n1n, and the sense resistors and capacitors stay on sense. Each role states how many devices the schematic holds. Because extraction may split or merge fingers, the netlist under test must hold the schematic's total width and lengths in each role rather than its count. A probe that finds no device, another width, or a device on an unexpected net fails the run. You can run the step alone, for example `python3 benches/sabrit_probe.py NETLIST OUTPUT --probe stage1 --probe sense`.

The rewritten stability bench gives the same figures as the earlier deck, which built its loops from the core's parts, at all 16 pairs of gain and capacitor codes at tt, slow and fast (`signoff sim -j 2 signoff/sabrit.toml stability --corner CORNER`, schematic, commit e09b8fc against 2bd8ee5).

The start-up windows and the reason for each are kept in `benches/startup.py`, and the header targets come from the widths of the schematic's mirror. `signoff sim -j 2 signoff/sabrit.toml startup --samples 8` (schematic, commit d70ebc2) gave these figures:

| Row | Limit | Worst | Range | Status |
|---|---|---|---|---|
| Start-up time, tt, slow and fast | ≤ 20 µs | 0.926 µs at slow | 0.834 to 0.926 µs | met |
| Start-up time, 8 mismatch samples at slow and at fast (project row) | ≤ 20 µs | 1.198 µs at slow, sample 5 | 0.81 to 1.198 µs | met |

Over those 16 samples the outputs ended between 0.526 and 0.620 V of common mode and within 7.1 mV of each other, and the header currents between −10.2% (slow) and +13.1% (fast) of their targets.

## Documents

- `doc/design_review.rst` keeps the review of the plan and the test that covers each finding.
- `doc/failures.rst` keeps each design failure met so far with its cause and fix.
- `doc/crossings.rst` records the runs at the crossing corners and the mismatch sweep of the calibration.
- `signoff/pending` lists every row that is not met yet and every part that is not built.
