SABRIT datasheet
================

SABRIT converts the current of a photodiode into a differential voltage for a wearable
pulse-oximetry chip on SKY130. Its transimpedance is 94 dBΩ at the default gain code, and it
filters the signal with a second-order low-pass response whose −3 dB frequency is 1 MHz. The
block calibrates that bandwidth at every power-up against the spread of its resistors and
capacitors. It runs from 1.71 to 1.89 V over −20 to 85 °C.

The filter is a fully differential multiple-feedback (MPFB) low-pass around a pseudo-differential
amplifier of three inverter stages with nested and reversed nested Miller compensation. The gain
resistor R3 sets the transimpedance in eight steps of 2 dB. The two filter capacitors are 3-bit
banks switched by one code, so the pole moves while Q holds. At power-up a replica built from the
same resistor and capacitor units is charged from the supply for eight clock cycles and compared
with half the supply, and a successive-approximation search picks the capacitor code.

.. figure:: datasheet_zt_gain.png
   :width: 640

   Transimpedance against frequency at the eight gain codes, capacitor code 3, typical corner.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, ground
   * - inp, inn
     - analog input
     - Photodiode, connected between the two inputs. The inputs sit at the output common mode.
   * - outp, outn
     - analog output
     - Differential output, at most 2 pF on each side
   * - ibias
     - analog
     - 10 µA drawn out of the pin
   * - clk
     - digital input
     - 10 MHz calibration clock
   * - rst_n
     - digital input
     - Active low. The search starts when it is released.
   * - gain[2:0]
     - digital input
     - Gain code, static. Code 4 gives 94 dBΩ.
   * - cal_done
     - digital output
     - Asserted while the calibrated code is held
   * - cap[2:0]
     - digital output
     - Calibrated capacitor code
   * - alc[7:0]
     - digital input
     - Ambient-light cancellation code, 1 µA a step. Taken on the rising clk edge at which
       alc_load is high.
   * - alc_load
     - digital input
     - Load strobe of alc[7:0], synchronous to clk

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - Temperature
     - −20 °C
     - 27 °C
     - 85 °C
   * - Bias current drawn out of ibias
     -
     - 10 µA
     -
   * - Calibration clock
     -
     - 10 MHz
     -
   * - Photodiode capacitance between inp and inn
     -
     - 5 pF
     -
   * - Load on each output
     -
     -
     - 2 pF

The phase margin is held with 2 pF on each output. A heavier load lowers the phase margin, which
falls below the specification's 50° at the fast corner.

The calibration counts its charge time in clock cycles, so the clock's frequency sets the
target of the search. A clock 1% fast makes the calibrated bandwidth about 1% high.

Power-up and calibration
------------------------

Apply the supply, the bias current and the clock with rst_n low, and then release rst_n. The
release passes a two-stage synchroniser on clk, so the search starts cleanly even when rst_n
rises next to a clock edge. The search sets the three bits of the capacitor code in turn, most
significant first. Each trial runs as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Step
     - Clock cycles
     - What happens
   * - Synchroniser
     - 2
     - The release reaches the search logic. Only once, before the first trial.
   * - Start
     - 1
     - The trial code is set to 4 and the replica, divider and comparator are powered up. Only
       once, before the first trial.
   * - Release
     - 2
     - The replica's discharge switch opens, and one idle cycle follows.
   * - Charge
     - 8
     - The replica charges from vdd through the resistor string.
   * - Hold and strobe
     - 2
     - The replica is isolated and the comparator is strobed. The trial bit is kept when the
       replica lies above half the supply, because it then charged too fast and needs more
       capacitance.

After the third trial the code is held on cap[2:0], cal_done is asserted, the replica, divider and
comparator are powered down, and the logic's clock is stopped by the kit's clock gate, so the
logic draws leakage alone. cal_done rises on the 39th rising clock edge from the release, where
an edge at the instant of the release counts as the first, so it comes 3.8 to 3.9 µs after the
release at 10 MHz. While rst_n is low, cap[2:0] holds code 3, and during the search
it shows the trial codes. To calibrate again, assert rst_n and release it. A reset in the middle
of a search restarts it.

The replica does not depend on the gain code, so you can set or change the gain code at any time
without calibrating again. Only gain code 4 is held to the specification's bandwidth and peaking.
The lower gain codes have a wider bandwidth with some peaking and the higher ones a narrower
bandwidth, as the table below shows. It comes from .ac at the typical corner and capacitor code 3
in the run ``build/datasheet/responses/spec/datasheet_ac/tt`` of ``make datasheet``, with every
analog block from its extracted layout.

.. list-table:: Gain codes at the typical corner
   :header-rows: 1
   :widths: 16 28 28 28

   * - Gain code
     - Transimpedance at 10 kHz
     - −3 dB frequency
     - Peaking
   * - 0
     - 86.05 dBΩ
     - 1.947 MHz
     - 1.63 dB
   * - 1
     - 87.99 dBΩ
     - 1.692 MHz
     - 1.21 dB
   * - 2
     - 90.04 dBΩ
     - 1.443 MHz
     - 0.77 dB
   * - 3
     - 92.07 dBΩ
     - 1.217 MHz
     - 0.38 dB
   * - 4
     - 94.01 dBΩ
     - 1.018 MHz
     - 0.10 dB
   * - 5
     - 96.06 dBΩ
     - 0.825 MHz
     - 0.00 dB
   * - 6
     - 98.09 dBΩ
     - 0.655 MHz
     - 0.00 dB
   * - 7
     - 100.03 dBΩ
     - 0.515 MHz
     - 0.00 dB

.. figure:: datasheet_calibration_search.png
   :width: 640

   Calibration at the typical corner: the replica against the half-supply reference, the
   comparator's strobes and decisions, and the code bits with cal_done.

.. figure:: datasheet_calibration_response.png
   :width: 640

   Response at gain code 4 before calibration (reset code 3) and after it, at the three corners.

Ambient-light cancellation
--------------------------

Ambient light adds a DC photocurrent that R3 turns into a differential DC output, and at gain
code 4 about 6 µA of it uses up the output's linear range. An 8-bit current DAC at the inputs
removes it before the gain: a sink of alc[7:0] steps from inp to vss and a matched source of the
same current from vdd into inn, about 1 µA a step, so it cancels up to about 255 µA. Measure the
output between LED pulses, work out the photocurrent from the transimpedance, and load the code
that leaves the least residual. At code 0 every unit is off and the DAC draws only its reference
current. The DAC's noise at the inputs and the current that its source draws from vdd grow with
the code, so the input-referred noise and the supply current of the electrical characteristics
hold at ALC code 0. At code 255, with the ambient balanced against it, the noise at 100 kHz is
4.06 pA/√Hz at tt and 4.21 pA/√Hz at fast (capacitor code 3), against 0.87 and 0.99 pA/√Hz at
code 0, and the supply current rises by the source's current of about 1 µA a step. The noise
figures come from the noise_alc bench of the CI run that the electrical characteristics quote.
The calibration does not use the signal path, so it runs at any ALC code.

The units mirror the header line (ibias) through references whose gate lines are filtered by
resistors of hundreds of megaohms, which keeps the reference's noise off the inputs. When a code
changes, the switched units move their gate lines by up to 0.1 V, so the logic closes a switch
across each filter for 32 clock cycles, and the lines settle through their diodes.

.. list-table:: Loading a code
   :header-rows: 1
   :widths: 26 16 58

   * - Step
     - Clock cycles
     - What happens
   * - Set alc[7:0], raise alc_load
     - before an edge
     - Both come from the host's registers on a rising clk edge and must reach the logic within
       10 ns. alc_load opens the logic's clock gate, so a load works after cal_done too.
   * - Load
     - 1
     - Every bit of the code changes on the first rising edge at which alc_load is high. Lower
       alc_load after that edge; while it stays high the same code is loaded again.
   * - Bypass
     - 32
     - The filters are bypassed from the load edge. A new load restarts the 32 cycles.
   * - Settled
     -
     - The output is within 1 LSB (the transimpedance times 1 µA) of its final value 1.46 to
       2.52 µs after alc_load rises at tt, and 2.74 µs at the most at fast, in the settle bench
       of the CI run that the electrical characteristics quote.

Keep clk running for the 32 cycles after a load. After that the logic stops its clock again.
rst_n sets the code to 0 and runs the bypass for 32 cycles after its release, so the lines are
set at power-up. A code can be loaded during a search without disturbing it.

.. figure:: datasheet_alc_dnl.png
   :width: 640

   Differential nonlinearity of the sink and the source at every code, at the three corners.

Electrical characteristics
--------------------------

Every figure in the table below comes from one run, ``bash .ci/run`` on a clean clone of
commit 4bd9597 on 2026-12-24 with signoff 1.6c (reports ``build/signoff/sabrit/report.json`` and
``build/signoff/CELL/report.json`` for each drawn block). Minimum and maximum are taken over the
tt, slow and fast corners, and typical is the tt corner. Where a row runs at fewer corners, its
conditions say so. In the source column, extracted means that every analog block is simulated
from its extracted layout, with the kit's standard cells of the top level as schematics. Model
means the real-number model fitted at each corner, and routed layout means the search logic after
the OpenROAD flow, with the flow's own extraction. A figure that no row holds at its corner, such
as the supply current at slow and fast or the calibration time, is taken from the same run's bench
log (``build/signoff/sabrit/spec/BENCH/CORNER/command.log``).

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 8 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Transimpedance, untrimmed
     - Gain code 4, capacitor code 3, 10 kHz, .ac
     - 92.97
     - 94.01
     - 94.90
     - dBΩ
     - extracted
   * - Transimpedance after calibration
     - Gain code 4, lowest tone of the multitone, transient
     - 92.97
     - 94.01
     - 94.90
     - dBΩ
     - extracted
   * - Gain step
     - Each code to the next, every corner
     - 1.938
     -
     - 2.053
     - dB
     - extracted
   * - −3 dB bandwidth after calibration
     - Gain code 4
     - 0.977
     - 1.017
     - 1.019
     - MHz
     - extracted
   * - −3 dB bandwidth after calibration, mismatch
     - Slow corner, 5 samples
     - 0.973
     -
     - 0.980
     - MHz
     - extracted
   * - Bandwidth error before calibration
     - Reset code 3
     - −18.2
     - +1.7
     - +29.0
     - %
     - extracted
   * - Peaking after calibration
     - Gain code 4
     - 0.066
     - 0.096
     - 0.124
     - dB
     - extracted
   * - Peaking after calibration, mismatch
     - Slow corner, 5 samples
     - 0.060
     -
     - 0.080
     - dB
     - extracted
   * - Calibrated capacitor code
     - Slow, tt, fast
     - 1
     - 3
     - 6
     -
     - extracted
   * - Calibration time
     - rst_n released on a clock edge to cal_done
     - 3.80
     - 3.80
     - 3.80
     - µs
     - extracted, RTL in d_cosim
   * - Phase margin
     - Differential and output common-mode loops, every gain code, capacitor codes 0 and 7
     - 65.0
     -
     - 80.6
     - °
     - extracted
   * - Common-mode loop peak
     - Every gain code, capacitor codes 0 and 7
     - −24.6
     -
     - −23.7
     - dB
     - extracted
   * - Start-up time
     - Supply ramp of 1 µs to settled outputs
     - 0.83
     -
     - 0.93
     - µs
     - extracted
   * - Start-up time, mismatch
     - Slow and fast corners, 8 samples each
     - 0.83
     -
     - 1.25
     - µs
     - extracted
   * - IMD3
     - Tones at 200 and 360 kHz, 0.5 Vpp differential each
     - −97.45
     - −88.2
     - −70.65
     - dBc
     - extracted
   * - Input-referred noise
     - 100 kHz, fast corner, worse of capacitor codes 3 and 7, ALC code 0
     -
     -
     - 1.066
     - pA/√Hz
     - extracted
   * - Supply current after calibration
     - Gain code 4, ALC code 0
     - 1.581
     - 1.699
     - 1.784
     - mA
     - extracted
   * - Comparator offset
     - Mean ± 3σ, slow corner, 30 samples
     - −2.98
     -
     - +2.60
     - mV
     - extracted
   * - Comparator decision time
     - 2.8 mV input, slow corner
     -
     -
     - 11.4
     - ns
     - extracted
   * - Half-supply divider error
     - Mean ± 3σ, slow corner, 30 samples
     - −0.091
     -
     - +0.167
     - % of VDD
     - extracted
   * - ALC end-point step
     - Sink and source, every corner
     - 0.981
     -
     - 1.045
     - µA
     - extracted DAC
   * - ALC differential nonlinearity
     - Sink and source, every code
     -
     -
     - 0.136
     - LSB
     - extracted DAC
   * - ALC sink against source
     - Worst code, share of 1% of the current plus 0.1 µA
     -
     - 0.432
     - 0.827
     -
     - extracted DAC
   * - ALC supply current
     - Code 0
     - 16.74
     - 17.28
     - 17.79
     - µA
     - extracted DAC
   * - ALC residual
     - Ambient in the middle of the largest step near 200 µA, gain code 4
     - 0.522
     - 0.557
     - 0.592
     - µA
     - extracted
   * - IMD3 with ambient
     - That ambient and residual, tones as for IMD3
     - −95.08
     - −88.29
     - −70.71
     - dBc
     - extracted
   * - ALC settling to 1 LSB
     - From alc_load, worst of 0 to 200, 127 to 128 and 128 to 127
     - 2.52
     - 2.52
     - 2.74
     - µs
     - extracted, RTL in d_cosim
   * - Input-referred noise at ALC code 255
     - 100 kHz, capacitor code 3, ambient balanced against the code
     - 3.93
     - 4.06
     - 4.21
     - pA/√Hz
     - extracted
   * - Phase margin at ALC code 255
     - Ambient balanced against the code, gain codes 0 and 7, capacitor codes 0 and 7
     - 59.7
     -
     - 82.9
     - °
     - extracted
   * - Amplifier open-loop gain
     - Extracted core with 2 pF and the filter's resistors on each output
     - 60.99
     -
     - 67.90
     - dB
     - extracted
   * - Model against the circuit
     - Worst bandwidth error over the eight capacitor codes, gain code 4
     - 0.06
     - 0.06
     - 0.24
     - %
     - model and extracted
   * - Model's bandwidth after its own calibration
     - Gain code 4
     - 1.017
     - 1.017
     - 1.043
     - MHz
     - model
   * - Setup slack of the search logic
     - Slow and fast Liberty corners, 5% derate, 10 MHz
     - 9.33
     -
     -
     - ns
     - routed layout
   * - Hold slack of the search logic
     - Slow and fast Liberty corners, 5% derate
     - 0.096
     -
     -
     - ns
     - routed layout
   * - Area of the amplifier core
     - Drawn layout
     -
     - 49,957
     -
     - µm²
     - layout
   * - Parasitic at g
     - C2's capacitance from g to every node but out, share of C2 at code 3
     - 1.13
     -
     - 1.57
     - %
     - extracted C2 bank
   * - Area of the six filter and calibration blocks
     - Gain bank, R2, C1, C2, replica and comparator, drawn, each counted once
     -
     - 96,340
     -
     - µm²
     - layout
   * - Area of the ambient-light cancellation DAC
     - Drawn layout
     -
     - 17,548
     -
     - µm²
     - layout
   * - Area of the search logic
     - 238 cells, routed
     -
     - 2,366
     -
     - µm²
     - routed layout

The calibration time is 3.80 µs at every corner because the calibration bench releases rst_n on
a clock edge, which the synchroniser takes as its first edge.


Typical curves
--------------

.. figure:: datasheet_loop_gain.png
   :width: 640

   Loop gain and phase of the differential loop at gain code 4 and capacitor code 3, typical
   corner, with the phase margin marked.

.. figure:: datasheet_noise.png
   :width: 640

   Input-referred noise current at the hot corner with the 5 pF photodiode, at capacitor codes 3
   and 7.

.. figure:: datasheet_imd3.png
   :width: 640

   IMD3 against the amplitude of each tone at the slow corner, tones at 200 and 360 kHz.

The output range for the specification's −60 dBc depends on the corner, because the output
stage has the least headroom at the fast corner. The table gives the largest differential
output of each tone at which the worse third-order product stays at −60 dBc, interpolated in dB
between the two tone amplitudes on either side of the limit in the sweep of ``make imd3-sweep``
(IMD3 against amplitude, which lists every run). Every analog block is simulated from its
extracted layout.

.. list-table:: Largest output for −60 dBc, gain code 4
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - IMD3 at 0.5 Vpp each tone
     - Largest output, each tone
   * - slow (ss, 1.71 V, −20 °C)
     - −97.5 dBc
     - 1.15 Vpp
   * - typical (tt, 1.8 V, 27 °C)
     - −88.2 dBc
     - 1.00 Vpp
   * - fast (ff, 1.89 V, 85 °C)
     - −70.7 dBc
     - 0.67 Vpp

.. figure:: sabrit_core_layout.png
   :width: 640

   Layout of the amplifier core, mirrored about a vertical axis with the p side on the left.

How the figures were made
-------------------------

Every figure on transistors comes from ngspice with SKY130's models. Every analog block (the
amplifier core, the gain bank, R2, both capacitor banks, the replica with its divider, the
comparator and the ambient-light cancellation DAC) is its extracted layout, with capacitance
only. The kit's standard cells of the top
level are schematics with junction areas, and the wires between the blocks are the top level's
estimates until the blocks are joined in one layout. The search logic runs in Icarus through d_cosim during
the calibration. The corners are tt (1.8 V, 27 °C), slow (ss, 1.71 V, −20 °C, high resistors and
capacitors) and fast (ff, 1.89 V, 85 °C, low resistors and capacitors). Noise comes from .noise
with the calibration path powered down, because ngspice has no periodic noise analysis. The
plots are drawn by ``make datasheet`` with ``tools/datasheet_plots.py`` from runs at the corners
that each plot names, and each plot names its run folder.
