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
at 20 units instead of 31, which the fit reads as 20.00 units at every corner. The replica keeps
its own bank, so the search keeps its code, and the model's bandwidth after its own calibration
moves from 0.981 to 1.281 MHz at tt, from 1.006 to 1.424 MHz at slow and from 0.990 to 1.217 MHz
at fast, above the 1.12 MHz limit of row model_bw_mhz at every corner. These shifts were first
computed by running the model with the fitted C2 fixed part lowered by 11 units, and then
measured by the model bench on a patched copy, which gave the same figures to four digits.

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

Runs on the sources of commit f2cdaaf, 1000 draws with seed 1.

Measured spreads:

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Error
     - Sigma drawn
     - Measured by
   * - Comparator offset
     - 0.932 mV
     - comparator bench, 30 samples at slow, ``build/model_records/blocks``
   * - Divider ratio error
     - 0.0485 % of VDD
     - divider bench, 30 samples at slow, ``build/model_records/blocks``
   * - Replica against filter
     - 0.252 %
     - replica_match bench, 30 samples at slow, the largest of the eight codes (0.200 to 0.252 %), ``build/model_records/replica_match``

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
     - 1.0064 at code 0
     - 1.0064 / 1.0064 / 1.0064
     - 1.0064 to 1.0064
     - 100.0 %
     - 0: 1000
     - 3.23 %, 9.8 sigma
   * - slow
     - row limits
     - ``build/model_records/fit_slow/spec/model/slow``
     - 1.0064 at code 0
     - 1.0064 / 1.0064 / 1.0064
     - 1.0064 to 1.0064
     - 100.0 %
     - 0: 1000
     - 3.23 %, 5.0 sigma
   * - tt
     - measured
     - ``build/model_records/fit_tt/spec/model/tt``
     - 0.9809 at code 3
     - 0.9809 / 0.9809 / 0.9809
     - 0.9809 to 0.9809
     - 100.0 %
     - 3: 1000
     - 1.85 %, 5.7 sigma
   * - tt
     - row limits
     - ``build/model_records/fit_tt/spec/model/tt``
     - 0.9809 at code 3
     - 0.9809 / 0.9809 / 0.9809
     - 0.9809 to 0.9809
     - 100.0 %
     - 3: 1000
     - 1.85 %, 2.9 sigma
   * - fast
     - measured
     - ``build/model_records/fit_fast/spec/model/fast``
     - 0.9903 at code 6
     - 0.9903 / 0.9903 / 0.9903
     - 0.9903 to 0.9903
     - 100.0 %
     - 6: 1000
     - 3.11 %, 9.7 sigma
   * - fast
     - row limits
     - ``build/model_records/fit_fast/spec/model/fast``
     - 0.9903 at code 6
     - 0.9903 / 0.9903 / 0.9903
     - 0.9903 to 0.9903
     - 100.0 %
     - 6: 1000
     - 3.11 %, 4.9 sigma

Rows missed in these runs:

- none

.. model mismatch record ends

The column "Nearest threshold" gives how far the replica's time constant at the held code lies
from the nearer of the two decision thresholds around it, and that distance over the combined
sigma of the drawn errors. Every draw keeps the code of the run without errors at every corner,
even with the spreads at the row limits, so the bandwidth after calibration does not spread at
all in the model. The typical corner lies nearest a threshold, 1.85% from the level where code 3
would turn into code 2, which is 5.7 sigma of the measured spreads and 2.9 sigma at the row
limits.

The transistor runs at slow agree. The row bandwidth_mismatch at slow gives 1.005 to 1.011 MHz
over its five samples on the extracted core (the sign-off run at commit fe5eae5 that the README
quotes), and ``make mismatch``
gives 1.005 to 1.011 MHz over 30 samples with code 0 in every sample (Crossings and mismatch
sweep, section Mismatch sweep of the calibration). The model holds 1.0064 MHz at code 0 in all
1000 draws. Its spread is zero because the model's filter carries no mismatch of its own, while
the transistor samples spread by the filter's own mismatch (σ of 0.0016 MHz). Neither shows a
code changed by the calibration path.

Response at every gain code
---------------------------

``make model-gain`` fits the model at slow, tt and fast, prints its response at every gain code
at the code that its own calibration holds, and runs the zt bench at each corner for the
circuit's transimpedance at every gain code (at capacitor code 3, which moves ZT at 10 kHz by
well under 0.01 dB). It takes about 2 minutes.

.. model gain record begins

.. Generated by tools/model_records.py from the output of make model-gain. Do not edit.

Runs on the sources of commit f2cdaaf.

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
     - 0.402
     - 0.385
     - 0.411
   * - MIM unit (fF)
     - 234.06
     - 206.05
     - 179.96
   * - C1 fixed part (units)
     - 70.17
     - 70.18
     - 70.19
   * - C1 segments (units)
     - 8.05, 8.05, 10.05, 10.05, 11.05, 12.05, 13.05
     - 8.07, 8.07, 10.07, 10.07, 11.07, 12.07, 13.07
     - 8.10, 8.10, 10.10, 10.10, 11.10, 12.10, 13.10
   * - C2 fixed part (units)
     - 31.00
     - 31.00
     - 31.00
   * - C2 segments (units)
     - 3.00, 3.00, 3.00, 3.00, 4.00, 4.00, 4.00
     - 3.00, 3.00, 3.00, 3.00, 4.00, 4.00, 4.00
     - 3.00, 3.00, 3.00, 3.00, 4.00, 4.00, 4.00
   * - Amplifier DC gain (V/V)
     - 2484
     - 2035
     - 1121
   * - Amplifier unity-gain frequency (MHz)
     - 45.6
     - 51.8
     - 58.7
   * - Replica time constant, codes 0 to 7 (us)
     - 1.0991, 1.1905, 1.2898, 1.4067, 1.5139, 1.6403, 1.7774, 1.9260
     - 0.8843, 0.9575, 1.0370, 1.1314, 1.2166, 1.3179, 1.4279, 1.5472
     - 0.6922, 0.7493, 0.8113, 0.8858, 0.9516, 1.0309, 1.1169, 1.2102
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
     - 0.41
     - 0.57
     - 0.77

slow: model fitted in ``build/model_records/fit_slow/spec/model/slow`` (worst bandwidth error 0.21 % at code 0) and calibrated to code 0, circuit from ``build/model_records/zt_slow/spec/zt/slow`` at capacitor code 3.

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
     - 86.934
     - 86.936
     -
     -
     - 1.9424
     - 1.524
   * - 1
     - 88.873
     - 88.874
     - 1.938
     - 1.938
     - 1.6853
     - 1.113
   * - 2
     - 90.926
     - 90.928
     - 2.053
     - 2.054
     - 1.4347
     - 0.685
   * - 3
     - 92.955
     - 92.957
     - 2.029
     - 2.029
     - 1.2068
     - 0.313
   * - 4
     - 94.893
     - 94.895
     - 1.938
     - 1.938
     - 1.0064
     - 0.064
   * - 5
     - 96.946
     - 96.948
     - 2.053
     - 2.053
     - 0.8128
     - 0.000
   * - 6
     - 98.975
     - 98.977
     - 2.029
     - 2.029
     - 0.6429
     - 0.000
   * - 7
     - 100.912
     - 100.914
     - 1.938
     - 1.937
     - 0.5044
     - 0.000

tt: model fitted in ``build/model_records/fit_tt/spec/model/tt`` (worst bandwidth error 0.14 % at code 2) and calibrated to code 3, circuit from ``build/model_records/zt_tt/spec/zt/tt`` at capacitor code 3.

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
     - 86.051
     - 86.049
     -
     -
     - 1.8943
     - 1.526
   * - 1
     - 87.989
     - 87.988
     - 1.938
     - 1.939
     - 1.6433
     - 1.113
   * - 2
     - 90.043
     - 90.041
     - 2.053
     - 2.053
     - 1.3988
     - 0.685
   * - 3
     - 92.072
     - 92.071
     - 2.029
     - 2.030
     - 1.1765
     - 0.312
   * - 4
     - 94.010
     - 94.009
     - 1.938
     - 1.938
     - 0.9809
     - 0.063
   * - 5
     - 96.063
     - 96.062
     - 2.053
     - 2.053
     - 0.7920
     - 0.000
   * - 6
     - 98.092
     - 98.091
     - 2.029
     - 2.029
     - 0.6263
     - 0.000
   * - 7
     - 100.029
     - 100.028
     - 1.938
     - 1.937
     - 0.4913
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
     - 85.011
     - 85.007
     -
     -
     - 1.9107
     - 1.546
   * - 1
     - 86.949
     - 86.946
     - 1.938
     - 1.939
     - 1.6578
     - 1.131
   * - 2
     - 89.002
     - 88.999
     - 2.053
     - 2.053
     - 1.4114
     - 0.699
   * - 3
     - 91.031
     - 91.029
     - 2.029
     - 2.030
     - 1.1874
     - 0.322
   * - 4
     - 92.969
     - 92.967
     - 1.938
     - 1.938
     - 0.9903
     - 0.068
   * - 5
     - 95.022
     - 95.020
     - 2.053
     - 2.053
     - 0.7999
     - 0.000
   * - 6
     - 97.051
     - 97.050
     - 2.029
     - 2.030
     - 0.6328
     - 0.000
   * - 7
     - 98.989
     - 98.987
     - 1.938
     - 1.937
     - 0.4964
     - 0.000

Rows missed in these runs:

- none

.. model gain record ends

The model's transimpedance lies within 0.004 dB of the circuit's at every gain code and corner,
so its gain steps match the zt bench's to within 0.004 dB as well. The bandwidth falls from about
1.9 MHz at gain code 0 to 0.5 MHz at gain code 7, and the peaking rises to about 1.5 dB at gain
code 0. Only gain code 4 is bound by the specification. At gain code 4 the model's peaking is 0.06
to 0.07 dB, about 0.03 dB below the circuit's 0.08 to 0.10 dB in the cal bench, while its
bandwidth agrees with the circuit's within the model bench's error (0.21% or less).

The model's amplifier is linear, so IMD3 is not recorded here. It stays on transistors: the imd3
rows run on the extracted core at every corner, and IMD3 against tone amplitude at slow is
recorded in IMD3 against amplitude.
