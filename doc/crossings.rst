Crossings and mismatch sweep
============================

The sign-off corners put process, supply and temperature together at their extremes: slow is ss
at 1.71 V and −20 °C with high resistors and capacitors, and fast is ff at 1.89 V and 85 °C with
low ones. The ranges of the specification also allow the other combinations. The crossings below
take the ones that the sign-off corners leave out, and a longer mismatch run of the calibration
shows the spread that the five samples of the sign-off rows cannot.

Neither run is part of CI. You start them with ``make crossings`` and ``make mismatch``, and each
ends by writing its table into this document with ``tools/record_runs.py``, which reads the
tables and the printed output that ``signoff sim`` leaves in ``build/``.

Every figure here is a schematic figure. The amplifier core is simulated from its schematic with
estimated wire loads, and it will later be simulated extracted from its layout, so both runs must
then be made again. The start-up and stability benches that ran are the current decks, which are
being rewritten as command benches for the extracted core. The runs include the output stage
that was mended for linearity at the fast corner (Design failures, Amplifier core).

Crossing corners
----------------

The corners are in ``crossings/sabrit_crossings.toml``, which includes the sign-off
configuration, so every row and bench is the same and only the corners are added. The
configuration lies outside ``signoff/``, because ``make check`` runs every configuration there.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 12 16 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Reason
   * - slow_cold_1v89
     - ss
     - 1.89 V
     - −20 °C
     - high
     - The slow corner is already cold at 1.71 V, so this crossing takes the other end of the
       supply.
   * - fast_hot_1v71
     - ff
     - 1.71 V
     - 85 °C
     - low
     - Fast and hot at the low supply.
   * - slow_low_passives
     - ss
     - 1.71 V
     - −20 °C
     - low
     - Slow transistors against low passives. The slow corner's supply and temperature are the
       transistors' worst for headroom, so the corner differs from slow in its passives alone.
   * - fast_high_passives
     - ff
     - 1.89 V
     - 85 °C
     - high
     - Fast transistors against high passives. The fast corner's supply and temperature are the
       output stage's worst for linearity and the hot end for noise, so the corner differs from
       fast in its passives alone.

Each block is judged on its shortest benches, and the whole circuit on one calibration.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Benches at each crossing
   * - Amplifier core and filter
     - zt, startup, noise and imd3 once, and stability at gain code 7 and capacitor code 7, the
       pair with the least phase margin in the sign-off run
   * - Comparator
     - comparator with 30 mismatch samples, decision once
   * - Half-supply divider
     - divider with 30 mismatch samples
   * - Whole circuit
     - cal once, with the logic through d_cosim

``make crossings`` runs three commands at each corner, one after another (about 6 minutes a
corner on three cores)::

   signoff sim crossings/sabrit_crossings.toml zt startup noise imd3 decision cal --corner CORNER --samples 0 -j 3
   signoff sim crossings/sabrit_crossings.toml stability --corner CORNER --at gain_code=7 --at cap_code=7 -j 3
   signoff sim crossings/sabrit_crossings.toml comparator divider --corner CORNER --samples 30 -j 3

Note that the rows keep the limits of the specification at every crossing, even where the
specification names one corner (IMD3 at slow, noise at the hot corner, supply current at
typical). The stretch rows are printed only.

Results at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

For a mismatch row the table gives the mean less and plus 3σ over the 30 samples. For every other
row it gives the worst figure of the run.

.. crossings record begins

.. crossings record ends

Mismatch sweep of the calibration
---------------------------------

``make mismatch`` runs the cal bench with 30 mismatch samples at the slow and at the fast corner
(about 35 minutes a corner on three cores)::

   signoff sim signoff/sabrit.toml cal --corner CORNER --samples 30 -j 3

The samples take the seeds 1 to 30, so the first five are the samples of the sign-off rows at the
slow corner. Each sample is one whole power-up with the search logic in the loop, and its
bandwidth and peaking are measured after cal_done, as in the sign-off rows.

.. mismatch record begins

.. mismatch record ends
