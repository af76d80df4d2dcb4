Records on the model
====================

The real-number model of SABRIT, ``model/sabrit_model.sv``, holds the circuit's equations: R3
from the tap of the gain code and R2 in resistor units, C1 and C2 from the fixed part and the
segments of each bank in MIM units (C1 with the 5 pF photodiode), the multiple-feedback low-pass
around an amplifier of finite DC gain and unity-gain frequency, the replica's exponential charge
at each code, the comparator against the divider, and the supply current in each state. Icarus
runs it with ``rtl/sabrit_cal.sv``, which drives it. Every figure below comes from the model,
fitted at the corner that its table names, except where a column names a circuit run.

Fit at each corner
------------------

The model bench (``benches/model.py``, bench ``model`` of the sign-off configuration) fits the
parameters at its corner from block simulations, writes them to ``model_parameters.txt`` in its
run folder, runs the model's own calibration in Icarus, and compares the model's bandwidth with
the circuit's at every capacitor code at gain code 4.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Fitted from
   * - Resistor unit
     - R2 (two strings of two units in parallel) at 1 MHz with both ends at 0.6 V
   * - R3 switch
     - R3 at gain code 4 against ten resistor units
   * - MIM unit
     - One 10 µm × 10 µm MIM capacitor of the kit at 1 MHz
   * - C1 and C2 banks
     - Each bank at all eight codes at 1 MHz, in MIM units. C1 is driven differentially, so its
       parasitics to ground count as they do in the filter. C2 is measured from the output to g.
   * - Amplifier
     - The extracted core with 2 pF on each output and 55.2 kΩ between the outputs, closed at DC
       only: gain at 1 Hz and the first unity-gain crossing
   * - Replica
     - Time constant at each code from the crossing of half the supply after the charge starts
   * - Divider and currents
     - Divider ratio and current before the charge, core current at the operating point, and the
       comparator's charge for one strobe spread over the twelve clock periods of a trial

Because the MIM unit is measured on its own, a bank that holds the wrong number of units shows
up in the fitted units. The planted fault ``c2_fixed_part`` relies on that. Its C2 bank starts
at 17 units instead of 28, and the layout follows the schematic, so the fit reads 11 units
fewer at every corner. The replica keeps its own bank, so the search keeps its code, and the
model's bandwidth after its own calibration moves from 1.043 to 1.499 MHz at slow, from 1.017 to
1.341 MHz at tt and from 1.021 to 1.262 MHz at fast, above the 1.12 MHz limit of row
model_bw_mhz at every corner. These shifts were computed by running the model with the fitted C2
fixed part lowered by 11 units (``build/model_records/fit_CORNER``) before the fault was planted
with the new levels, and the fault check of sign-off measures them on a patched copy.

Using the model
---------------

``make`` builds ``build/sabrit_model_tb.vvp``, a small testbench that loads a parameter file,
runs the search from reset with a 10 MHz clock, and prints the held code and the model's
bandwidth at every code. You run it as follows:

::

   vvp -n build/sabrit_model_tb.vvp +parameters=FILE [+gains] [+draws=FILE]

``+gains`` adds the response at every gain code, and ``+draws`` calibrates once for each line of
comparator offset (V), divider error (fraction of VDD) and replica error (relative) in the file.
Without ``+parameters`` the model runs on its defaults, which are the fit at tt except for the
divider ratio, held at exactly one half. A parameter file has one ``name value`` line each, and
``#`` starts a comment. An unknown name, a line that does not parse or a missing file stops the
run with ``$fatal``.

A bench can reach these members of the model by hierarchical reference:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Member
     - Use
   * - ``load(path)``
     - Reads a parameter file
   * - ``replica_scale``
     - Multiplies the replica's time constant at every code (default 1)
   * - ``cmp_offset_v``, ``divider_error``, ``replica_error``
     - Comparator offset in V, divider error as a fraction of VDD, replica capacitance against
       the filter's as a relative error (default 0 each)
   * - ``vdd``, ``vrep``
     - Supply and the replica's voltage, for waveforms
   * - ``replica_tau_s(code)``
     - Replica time constant at a code, scale and errors included
   * - ``threshold_tau_s(cycles, period)``
     - Time constant that puts the replica exactly on the reference at the strobe
   * - ``zt_ohm(freq_hz, code, gain_code)``, ``bandwidth_hz(code, gain_code)``,
       ``peaking_db(code, gain_code)``
     - Differential transimpedance magnitude, −3 dB frequency and peaking
   * - ``bandwidth_now_hz()``
     - −3 dB frequency at the code on the thermometer lines and the gain code on the port
   * - ``idd_a()``
     - Supply current in the present state, calibrating or powered down

The comparator decides on the rising strobe. Its reference is VDD × (divider ratio + divider
error) + offset, and it reports 1 when the replica lies above it. Note that ``divider_error`` is
a fraction of VDD, like the divider bench's ratio error, so 0.001 moves the reference by 1.8 mV
at 1.8 V.

Mismatch spread of the calibration
----------------------------------

``make model-mismatch`` fits the model at slow, tt and fast, runs the comparator and divider
benches with 30 mismatch samples at slow, and runs the bench ``replica_match`` of
``model/sabrit_model_records.toml`` with 30 samples at slow. That bench fits the replica and the
filter elements in each sample, and the record takes, for each code, the spread of the replica's
time constant against the filter's √(2·C1·C2·R2·R3) relative to their means. Its filter holds
one C2 bank, one R2 and one R3, so it overstates a little the filter's spread, which the two
sides of the real filter average. The largest spread over the eight codes is drawn. Every error
is drawn from a normal spread around zero with a fixed seed, because the model's fit already
holds the divider's systematic ratio at its corner. The same draws are then scaled once more to
the limits of the comparator_offset and divider_ratio rows and to 1% at 3σ for the replica, the
calibration budget of SABRIT architecture (section Calibration). The run takes about 6 minutes
on two cores.

.. model mismatch record begins

.. Generated by tools/model_records.py from the output of make model-mismatch. Do not edit.

Runs on the sources of commit b356646, 1000 draws with seed 1.

Measured spreads:

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Error
     - Sigma drawn
     - Measured by
   * - Comparator offset
     - 0.929 mV
     - comparator bench, 30 samples at slow, ``build/model_records/blocks``
   * - Divider ratio error
     - 0.0429 % of VDD
     - divider bench, 30 samples at slow, ``build/model_records/blocks``
   * - Replica against filter
     - 0.234 %
     - replica_match bench, 30 samples at slow, the largest of the eight codes (0.158 to 0.234 %), ``build/model_records/replica_match``

Spreads at the row limits:

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Error
     - Sigma drawn
     - Taken from
   * - Comparator offset
     - 1.667 mV
     - the comparator_offset row, 5 mV at 3 sigma
   * - Divider ratio error
     - 0.1667 % of VDD
     - the divider_ratio row, 0.5 % at 3 sigma
   * - Replica against filter
     - 0.333 %
     - 1 % at 3 sigma, the calibration budget of SABRIT architecture (Calibration)

Bandwidth after calibration:

.. list-table::
   :header-rows: 1
   :widths: 7 7 20 10 17 13 8 8 10

   * - Corner
     - Spreads
     - Model fitted in
     - No error (MHz)
     - Bandwidth (MHz), least / mean / greatest
     - Mean ± 3 sigma (MHz)
     - Inside 0.88 to 1.12 MHz
     - Codes (code: draws)
     - Nearest threshold
   * - slow
     - measured
     - ``build/model_records/fit_slow/spec/model/slow``
     - 1.0426 at code 0
     - 0.9755 / 1.0371 / 1.0426
     - 0.9818 to 1.0923
     - 100.0 %
     - 0: 918, 1: 82
     - 0.45 %, 1.5 sigma
   * - slow
     - row limits
     - ``build/model_records/fit_slow/spec/model/slow``
     - 1.0426 at code 0
     - 0.9755 / 1.0260 / 1.0426
     - 0.9392 to 1.1129
     - 100.0 %
     - 0: 753, 1: 247
     - 0.45 %, 0.7 sigma
   * - tt
     - measured
     - ``build/model_records/fit_tt/spec/model/tt``
     - 1.0172 at code 3
     - 1.0172 / 1.0172 / 1.0172
     - 1.0172 to 1.0172
     - 100.0 %
     - 3: 1000
     - 2.95 %, 9.7 sigma
   * - tt
     - row limits
     - ``build/model_records/fit_tt/spec/model/tt``
     - 1.0172 at code 3
     - 1.0172 / 1.0172 / 1.0172
     - 1.0172 to 1.0172
     - 100.0 %
     - 3: 1000
     - 2.95 %, 4.6 sigma
   * - fast
     - measured
     - ``build/model_records/fit_fast/spec/model/fast``
     - 1.0211 at code 6
     - 1.0211 / 1.0211 / 1.0211
     - 1.0211 to 1.0211
     - 100.0 %
     - 6: 1000
     - 1.69 %, 5.6 sigma
   * - fast
     - row limits
     - ``build/model_records/fit_fast/spec/model/fast``
     - 1.0211 at code 6
     - 0.9419 / 1.0208 / 1.0211
     - 1.0058 to 1.0358
     - 100.0 %
     - 6: 996, 7: 4
     - 1.69 %, 2.6 sigma

Rows missed in these runs:

- none

.. model mismatch record ends

The column "Nearest threshold" gives how far the replica's time constant at the held code lies
from the nearer of the two decision thresholds around it, and that distance over the combined
sigma of the drawn errors. At tt and fast every draw with the measured spreads keeps the code of
the run without errors. The slow corner lies 0.45% from the threshold between codes 0 and 1,
1.5 sigma of the measured spreads, so 82 of the 1000 draws turn to code 1 (247 at the row
limits). Every draw stays inside 0.88 to 1.12 MHz at every corner.

The transistor runs at slow agree in kind. ``make mismatch`` gave code 1 in 26 and code 0 in 4 of
30 samples at slow and code 6 in all 30 at fast (Crossings and mismatch sweep, section Mismatch
sweep of the calibration). The circuit without mismatch holds code 1 at slow where the model
holds code 0, because both lie within half a percent of the same threshold. The model's filter
carries no mismatch of its own, so its draws move only through the calibration path, while the
transistor samples also spread by the filter's own mismatch (σ of 0.2% at fast).

Response at every gain code
---------------------------

``make model-gain`` fits the model at slow, tt and fast, prints its response at every gain code
at the code that its own calibration holds, and runs the zt bench at each corner for the
circuit's transimpedance at every gain code (at capacitor code 3, which moves ZT at 10 kHz by
well under 0.01 dB). It takes about 2 minutes.

.. model gain record begins

.. Generated by tools/model_records.py from the output of make model-gain. Do not edit.

Runs on the sources of commit b356646.

Fitted parameters:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - slow
     - tt
     - fast
   * - Resistor unit (Ohm)
     - 2767.3
     - 2500.4
     - 2218.4
   * - R3 switch, fraction of R3 (%)
     - 0.436
     - 0.392
     - 0.397
   * - MIM unit (fF)
     - 234.06
     - 206.05
     - 179.96
   * - C1 fixed part (units)
     - 65.07
     - 65.75
     - 66.57
   * - C1 segments (units)
     - 6.50, 9.69, 9.72, 9.72, 9.72, 12.94, 12.96
     - 6.58, 9.79, 9.83, 9.83, 9.83, 13.08, 13.10
     - 6.69, 9.93, 9.97, 9.98, 9.97, 13.25, 13.28
   * - C2 fixed part (units)
     - 29.94
     - 30.21
     - 30.53
   * - C2 segments (units)
     - 2.08, 3.11, 3.11, 3.11, 3.11, 4.15, 4.15
     - 2.09, 3.13, 3.13, 3.13, 3.13, 4.17, 4.17
     - 2.10, 3.15, 3.15, 3.15, 3.15, 4.20, 4.20
   * - Amplifier DC gain (V/V)
     - 2484
     - 2035
     - 1121
   * - Amplifier unity-gain frequency (MHz)
     - 45.6
     - 51.8
     - 58.7
   * - Replica time constant, codes 0 to 7 (us)
     - 1.0862, 1.1579, 1.2646, 1.3854, 1.4798, 1.5873, 1.7299, 1.8726
     - 0.8732, 0.9304, 1.0154, 1.1130, 1.1870, 1.2728, 1.3865, 1.5002
     - 0.6843, 0.7288, 0.7948, 0.8719, 0.9283, 0.9950, 1.0834, 1.1717
   * - Divider ratio
     - 0.50042
     - 0.50047
     - 0.50060
   * - Core current (mA)
     - 1.565
     - 1.682
     - 1.766
   * - Divider current (uA)
     - 38.6
     - 45.0
     - 53.3
   * - Comparator mean current (uA)
     - 0.86
     - 1.18
     - 1.43

slow: model fitted in ``build/model_records/fit_slow/spec/model/slow`` (worst bandwidth error 0.20 % at code 0) and calibrated to code 0, circuit from ``build/model_records/zt_slow/spec/zt/slow`` at capacitor code 3.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 16 14

   * - Gain code
     - Model ZT (dBΩ)
     - Circuit ZT (dBΩ)
     - Model step (dB)
     - Circuit step (dB)
     - Model bandwidth (MHz)
     - Model peaking (dB)
   * - 0
     - 86.937
     - 86.938
     -
     -
     - 2.0204
     - 1.470
   * - 1
     - 88.876
     - 88.878
     - 1.938
     - 1.940
     - 1.7518
     - 1.063
   * - 2
     - 90.929
     - 90.929
     - 2.053
     - 2.051
     - 1.4900
     - 0.644
   * - 3
     - 92.958
     - 92.959
     - 2.029
     - 2.030
     - 1.2520
     - 0.282
   * - 4
     - 94.896
     - 94.899
     - 1.938
     - 1.940
     - 1.0426
     - 0.049
   * - 5
     - 96.949
     - 96.950
     - 2.053
     - 2.051
     - 0.8406
     - 0.000
   * - 6
     - 98.978
     - 98.979
     - 2.029
     - 2.029
     - 0.6639
     - 0.000
   * - 7
     - 100.915
     - 100.918
     - 1.938
     - 1.939
     - 0.5203
     - 0.000

tt: model fitted in ``build/model_records/fit_tt/spec/model/tt`` (worst bandwidth error 0.08 % at code 0) and calibrated to code 3, circuit from ``build/model_records/zt_tt/spec/zt/tt`` at capacitor code 3.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 16 14

   * - Gain code
     - Model ZT (dBΩ)
     - Circuit ZT (dBΩ)
     - Model step (dB)
     - Circuit step (dB)
     - Model bandwidth (MHz)
     - Model peaking (dB)
   * - 0
     - 86.052
     - 86.050
     -
     -
     - 1.9623
     - 1.538
   * - 1
     - 87.990
     - 87.989
     - 1.938
     - 1.939
     - 1.7026
     - 1.125
   * - 2
     - 90.043
     - 90.041
     - 2.053
     - 2.052
     - 1.4496
     - 0.695
   * - 3
     - 92.072
     - 92.071
     - 2.029
     - 2.030
     - 1.2196
     - 0.320
   * - 4
     - 94.010
     - 94.010
     - 1.938
     - 1.939
     - 1.0172
     - 0.067
   * - 5
     - 96.064
     - 96.062
     - 2.053
     - 2.052
     - 0.8217
     - 0.000
   * - 6
     - 98.092
     - 98.091
     - 2.029
     - 2.029
     - 0.6501
     - 0.000
   * - 7
     - 100.030
     - 100.029
     - 1.938
     - 1.938
     - 0.5101
     - 0.000

fast: model fitted in ``build/model_records/fit_fast/spec/model/fast`` (worst bandwidth error 0.19 % at code 0) and calibrated to code 6, circuit from ``build/model_records/zt_fast/spec/zt/fast`` at capacitor code 3.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 16 14

   * - Gain code
     - Model ZT (dBΩ)
     - Circuit ZT (dBΩ)
     - Model step (dB)
     - Circuit step (dB)
     - Model bandwidth (MHz)
     - Model peaking (dB)
   * - 0
     - 85.010
     - 85.005
     -
     -
     - 1.9639
     - 1.586
   * - 1
     - 86.948
     - 86.945
     - 1.938
     - 1.940
     - 1.7048
     - 1.167
   * - 2
     - 89.001
     - 88.997
     - 2.053
     - 2.052
     - 1.4524
     - 0.731
   * - 3
     - 91.030
     - 91.027
     - 2.029
     - 2.030
     - 1.2230
     - 0.347
   * - 4
     - 92.968
     - 92.966
     - 1.938
     - 1.939
     - 1.0211
     - 0.081
   * - 5
     - 95.021
     - 95.018
     - 2.053
     - 2.052
     - 0.8258
     - 0.000
   * - 6
     - 97.050
     - 97.048
     - 2.029
     - 2.030
     - 0.6541
     - 0.000
   * - 7
     - 98.988
     - 98.986
     - 1.938
     - 1.938
     - 0.5136
     - 0.000

Rows missed in these runs:

- none

.. model gain record ends

The model's transimpedance lies within 0.005 dB of the circuit's at every gain code and corner,
so its gain steps match the zt bench's to within 0.005 dB as well. The bandwidth falls from about
2.0 MHz at gain code 0 to 0.5 MHz at gain code 7, and the peaking rises to about 1.5 dB at gain
code 0. Only gain code 4 is bound by the specification. At gain code 4 the model's peaking is 0.05
to 0.08 dB, about 0.02 to 0.04 dB below the circuit's 0.06 to 0.12 dB in the cal bench, while its
bandwidth agrees with the circuit's within the model bench's error (0.20% or less).

Residual over the ambient range
-------------------------------

The model carries the ambient-light cancellation DAC as its two end-point steps, the sink's and
the source's, fitted at each corner by the model bench from the DAC with its inputs at 0.6 V at
code 0 and at full scale, and its reference current. Together the two outputs cancel a
photocurrent of their mean, and their difference flows as common mode. ``make model-ambient``
fits the model at slow, tt and fast, sweeps the ambient from 0 to the DAC's full scale in 10 nA
steps at every gain code, lets the model pick the code that leaves the least residual, as a host
would, and records the worst residual input current and the differential output that it gives.
The record runs on the model alone and takes about 10 minutes with its fits. The residual of the
whole circuit with the DAC's real steps near 200 µA is the project row alc_residual.

.. model ambient record begins

.. Generated by tools/model_records.py from the output of make model-ambient. Do not edit.

Runs on the sources of commit acf492d with uncommitted changes.

slow: model fitted in ``build/model_records/fit_slow/spec/model/slow`` and calibrated to code 0. The DAC's fitted steps are 0.9911 µA (sink) and 0.9892 µA (source), and its full scale 252.48 µA.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 12

   * - Gain code
     - Worst residual (µA)
     - Output (mV)
     - At ALC code
   * - 0
     - -0.4950
     - -11.00
     - 41
   * - 1
     - -0.4950
     - -13.75
     - 41
   * - 2
     - -0.4950
     - -17.42
     - 41
   * - 3
     - -0.4950
     - -22.01
     - 41
   * - 4
     - -0.4950
     - -27.51
     - 41
   * - 5
     - -0.4950
     - -34.84
     - 41
   * - 6
     - -0.4950
     - -44.01
     - 41
   * - 7
     - -0.4950
     - -55.01
     - 41

tt: model fitted in ``build/model_records/fit_tt/spec/model/tt`` and calibrated to code 3. The DAC's fitted steps are 1.0252 µA (sink) and 1.0255 µA (source), and its full scale 261.47 µA.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 12

   * - Gain code
     - Worst residual (µA)
     - Output (mV)
     - At ALC code
   * - 0
     - +0.5127
     - +10.29
     - 176
   * - 1
     - +0.5127
     - +12.86
     - 176
   * - 2
     - +0.5127
     - +16.29
     - 176
   * - 3
     - +0.5127
     - +20.58
     - 176
   * - 4
     - +0.5127
     - +25.73
     - 176
   * - 5
     - +0.5127
     - +32.59
     - 176
   * - 6
     - +0.5127
     - +41.16
     - 176
   * - 7
     - +0.5127
     - +51.45
     - 176

fast: model fitted in ``build/model_records/fit_fast/spec/model/fast`` and calibrated to code 6. The DAC's fitted steps are 1.0585 µA (sink) and 1.0586 µA (source), and its full scale 269.92 µA.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 12

   * - Gain code
     - Worst residual (µA)
     - Output (mV)
     - At ALC code
   * - 0
     - -0.5292
     - -9.42
     - 48
   * - 1
     - -0.5292
     - -11.78
     - 48
   * - 2
     - -0.5292
     - -14.92
     - 48
   * - 3
     - -0.5292
     - -18.84
     - 48
   * - 4
     - -0.5292
     - -23.55
     - 48
   * - 5
     - -0.5292
     - -29.84
     - 48
   * - 6
     - -0.5292
     - -37.69
     - 48
   * - 7
     - -0.5292
     - -47.11
     - 48

Rows missed in these runs:

- none

.. model ambient record ends

The model's amplifier is linear, so IMD3 is not recorded here. It stays on transistors: the imd3
rows run on the extracted circuit at every corner, and IMD3 against tone amplitude at slow, tt and
fast is recorded in IMD3 against amplitude.
