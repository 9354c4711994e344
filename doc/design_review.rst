.. ==============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================

Design review findings
======================

1. Findings of the plan review
------------------------------

The plan review of the converter found fourteen cases by reading and hand
arithmetic. Each is listed below with its severity, the fix taken into the
design and the test or run of this project that covers it. A run named as
pending is listed in ``signoff/pending`` and has not been run to a figure yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - One-pole settling budget leaves no room for a two-pole loop at 60
       degrees of margin.
     - serious
     - Settling budgeted by transient, loop crossover above 25 MHz with 70 to
       80 degrees at ss_hot.
     - ``stage1_settling`` at ss_cold and ss_hot, with a step after a
       conversion of the other sign
   * - F2
     - CMFB capacitors start from the power-down point, so the wake takes
       10 to 16 refresh cycles.
     - serious
     - Every CMFB capacitor is held at its refresh targets while ``pdx`` is
       high (power-down and the first periods after release).
     - ``adc_ramp`` (``wake_us``)
   * - F3
     - A standard-threshold transmission gate at mid-rail hardly conducts at
       ss_cold.
     - serious
     - Bootstrapped input switches on both sets, low-threshold nfets at the
       Vcm nodes, low-threshold gates in stages 2 to 6.
     - ``stage1_settling`` at ss_cold; ``adc_ramp`` at ss_cold
   * - F4
     - About 1,700 transistors make a converter run 15 to 20 CPU minutes.
     - serious
     - At most 1,200 transistors and 15 CPU minutes a run, measured and
       tabled in the README; faults aim at block benches.
     - CPU table of the README; the Miller-cut fault runs ``opamp1_loop``
   * - F5
     - An ideal quantiser on a 64-sample record spreads by 3.6 dB with phase
       and offset.
     - serious
     - One stimulus file with a phase where the ideal record is flat against
       offset, the ideal figure recorded beside it.
     - ``tests/test_measure.py`` (ideal quantiser on the stimulus)
   * - F6
     - A strong-inversion constant-gm core spreads from -23% to +38% with the
       resistor, beyond the trim range.
     - serious
     - Core in weak to moderate inversion, nominal at the middle code.
     - ``trim`` (``error_pct``, ``spread_pct``, ``drift_pct``)
   * - F7
     - Reading each ramp code one period after its step reads a level four
       steps old.
     - serious
     - Step edges half a period before a sampling edge; codes matched through
       the measured latency.
     - ``tests/test_measure.py`` (delayed ramp record); ``adc_ramp``
   * - F8
     - A Cref/Cin of 1/4 cannot make the flash thresholds at +-Vref/2.
     - serious
     - ``ratio`` is a comparator parameter: 1/4, 1/2 and 0.
     - ``comparator_threshold`` (DC sweep of each use); ``adc_sine``
   * - F9
     - Without pd and reset, every logic register starts unknown and valid
       never leaves X.
     - serious
     - pd and reset enter the logic, are synchronised, and valid stays low
       until the pipeline has flushed.
     - ``logic_cosim_check``; ``adc_ramp`` takes the wake on valid codes;
       the reset test is pending
   * - F10
     - Mismatch of the cross-coupled load can leave the gain low or negative.
     - minor
     - Gain taken as the loop gain of the amplify network; 45% cross-coupled
       share.
     - ``opamp1_loop``; mismatch samples are pending with the model
   * - F11
     - A reset that leaves the first stage open-loop rails it every phi1.
     - minor
     - In phi1 the outputs and the first-stage outputs are shorted.
     - ``stage1_settling`` (reset before each amplify)
   * - F12
     - opamp2 covers -1 dBFS but not full scale.
     - minor
     - The datasheet states the linear input range.
     - ``opamp2_loop``; datasheet pending
   * - F13
     - opamp1's swing budget had no margin over the full-scale residue.
     - minor
     - 0.45 V to 1.35 V a side at ss_cold.
     - ``stage1_settling`` at ss_cold
   * - F14
     - The worst-corner error budget leaves the model about 1 dB over its row.
     - minor
     - Gain plus settling error of stages 2 to 6 below 0.3%.
     - model pending

2. Findings of the second review
--------------------------------

The second review of the plan raised the case below. It was checked against the
netlists of this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The trim code had no path into the macro, so a code picked at test could
       not be loaded and would not survive a reset or power-down.
     - ``trim0`` to ``trim3`` are static pins of the macro, wired straight to
       the bias block and held by the chip; the logic holds no trim code.
     - ``adc_sine`` and ``adc_ramp`` drive the pins of the top level
       ``alecs`` and release pd and reset with the code held
