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
       the reset test of ``logic_bench`` (``logic_reset``)
   * - F10
     - Mismatch of the cross-coupled load can leave the gain low or negative.
     - minor
     - Gain taken as the loop gain of the amplify network; 45% cross-coupled
       share.
     - ``opamp1_loop``; 30 fixed-seed samples by ``make mismatch`` keep the
       gain between 62.7 dB and 65.0 dB at tt
   * - F11
     - A reset that leaves the first stage open-loop rails it every phi1.
     - minor
     - In phi1 the outputs and the first-stage outputs are shorted.
     - ``stage1_settling`` (reset before each amplify)
   * - F12
     - opamp2 covers -1 dBFS but not full scale.
     - minor
     - The datasheet states the linear input range.
     - ``opamp2_loop``; datasheet, section 3
   * - F13
     - opamp1's swing budget had no margin over the full-scale residue.
     - minor
     - 0.45 V to 1.35 V a side at ss_cold.
     - ``stage1_settling`` at ss_cold
   * - F14
     - The worst-corner error budget leaves the model about 1 dB over its row.
     - minor
     - Gain plus settling error of stages 2 to 6 below 0.3%.
     - ``model`` (``sndr_model`` at every corner with 3 samples)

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

3. Failures found in the converter as first landed
--------------------------------------------------

The converter as first landed was read netlist by netlist, and its own benches
were run outside the project at corners where it had not been judged. The
cases below were found that way. Each is listed with its failing case, the fix
taken and the test or run that covers it; doc/failures.rst has a note on each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - adc_sine at ss_cold gave 22.4 dB: a comparator's top plate stayed up
       to 0.3 V above vcm through track, so the previous input decided the
       next, and four pairs of samples stuck at codes 64 and 191.
     - serious
     - Top-plate switches 2 um wide, latch inner nodes equalized in reset,
       low-threshold input pair, static hold.
     - ``comparator_flip`` at every corner (``comparator_decisions``);
       ``adc_sine`` at every corner (``sine_sndr_corners``)
   * - R2
     - At ss_cold 38 of 64 codes were 2 to 4 LSB off the ideal quantiser at
       the nominal instants.
     - minor
     - None needed: with the sampling instant fitted (0.7 ns earlier at
       ss_cold) every code is within 1 LSB, so the error is the instant,
       not the residue.
     - ``adc_overrange`` at tt and ss_cold, whose measure fits the phase
       within 10 degrees
   * - R3
     - The settling bench held the DAC at the middle code, so neither the
       reference switches nor the references were in its figure.
     - serious
     - The input alternates between the full-scale ends and the DAC follows
       it from dp to dn.
     - ``stage1_settling``, ``frontend_settling``
   * - R4
     - No row converted a fast input at any corner but tt.
     - serious
     - A row of the project's own: adc_sine at least 46 dB at every corner.
     - ``sine_sndr_corners``
   * - R5
     - Every converter run took 27 to 34 CPU minutes on the Sparse solver.
     - serious
     - KLU, which gives the same 64 codes.
     - CPU table of the README
   * - R6
     - comparator_threshold, clockgen_check and logic_cosim_check printed
       figures that no row judged, so the sign-off skipped them.
     - minor
     - Rows of the project's own on their figures, at every corner.
     - ``threshold_*``, ``clock_phases``, ``logic_cosim``
   * - R7
     - ramp_linearity stood at exactly 1 LSB at ss_cold.
     - minor
     - Not traced to a code and stage. With the mended comparator and the
       drawn front end the CI run gives 0 LSB at every corner, ss_cold
       included, so the slow comparator is the likely cause.
     - ``adc_ramp`` at every corner (``ramp_linearity``)
   * - R8
     - bias_trim reached 4.8% of its 5%: the supply moved ib_s1 by 1.3% to
       1.5% a 0.1 V step, and itest and ib_s1 mismatched by 1% sigma.
     - serious
     - Cascodes in the core and on the DAC units, the nfet mirror out of
       triode, 32/4 output units.
     - ``trim`` (``bias_trim``, ``trim_range``)
   * - R9
     - With both comparator outputs low, dp, dz and dn were all high, so in
       reset the DAC switches joined the three references.
     - serious
     - One-hot decode from chb and clb alone.
     - ``adc_ramp`` (``pd_reference_ua``); ``comparator_flip``
   * - R10
     - opamp2's gain at its output extremes was below its budget, and the
       comparator's offset was estimated from 12 samples only.
     - minor
     - Measured for the model: stage gain error at the residue swing, offset
       sigma from 30 fixed-seed samples.
     - ``stage_gain`` (``stage_gain_error``, printed); ``make mismatch``
   * - R11
     - comparator_flip made 2 wrong decisions of 100 at ff, 1.9 V, -40 C
       with high passives: the hold loaded the latch by the held decision
       (1.6 mV of hysteresis) and the ratio-1/2 reference strip lost its
       ratio at the high-capacitance corner.
     - minor
     - Hold driven through inverters and set nfets; every MIM a 2 um unit,
       reference ratios by unit count.
     - ``comparator_flip`` and ``comparator_threshold`` by ``make crossings``
       at the six crossings and in CI at every corner
   * - R12
     - stage1_settling read the output on the stage-2 sampling edge, whose
       kick moves it by up to 5 mV within 0.1 ns, so one mismatch sample read
       2.14 mV.
     - minor
     - Both runs read 0.5 ns ahead of that edge with one step limit.
     - ``stage1_settling`` (``settling``) in CI; 10 samples by
       ``make mismatch``
   * - R13
     - The model's stage-2 gain read 0.7% low because its input was read
       inside the same kick and its output was not, so stages 3 to 6 each
       lost 0.7% in the model.
     - minor
     - Every stage output read 0.5 ns ahead of the next stage's edge.
     - ``model`` in CI (``model_agreement_db``, 0.75 dB at tt)

4. Findings of the reference buffer and sub-sampling review
-----------------------------------------------------------

The plan of the on-chip reference buffer and the sub-sampling mode was reviewed
by reading and hand arithmetic against the landed design, and four cases were
shown (F15 to F18). The repairs below them were found in the landed converter
while this work was planned, each by a run of this project. Each case is listed
with its severity, the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F15
     - Twelve converter runs with about 60 more transistors, plus the
       sub-sampling runs, give about 209 CPU minutes, 104 to 118 minutes on
       two cores.
     - serious
     - At most 40 transistors for the ladder opamp, buffers and power-down
       devices; the references are discharged only in ``adc_ramp``; benches
       that do not change with the analog corner run once; faults aim at rows
       that run once.
     - the CPU table of the README, made by ``make cpu`` from the clean-clone
       run
   * - F16
     - 100 nF of external decoupling on vrefp takes about 156 us to charge
       after power-down and moves the buffer's crossover to 3.5 kHz.
     - serious
     - vrefp, vrefn and vcm are observation pins behind about 10 kohm on chip,
       with at most 10 pF outside and no external decoupling.
     - ``refbuf`` (``refbuf_wake``) and ``refbuf_loops`` with the pin load in
       place; ``adc_ramp`` (``wake``) with 10 pF on each pin
   * - F17
     - Read against the on-chip Vref, whose tolerance is 1%, the trim budget
       grows to 5.4%, over the 5% row.
     - moderate
     - The trim reads V(itest) against the tester's own precision 0.8 V.
     - ``trim`` (``bias_trim``); the trim procedure and datasheet, section 8
   * - F18
     - In power-down the CMFB presets tie every opamp output to vcm, so the
       off opamps' leakage moves the undriven vcm towards a rail.
     - moderate
     - Every reference is clamped to vss in power-down, so the leakage flows
       into the clamp, and ``adc_ramp`` starts from that state.
     - ``adc_ramp`` (``wake``) at every corner; ``pd_blocks`` (make power),
       which found opamp1's current after pd rises (doc/failures.rst, note 30)
   * - R14
     - ``logic_cosim_check`` was thought to cost about 12 CPU minutes a
       corner. Timed alone it takes about 1 s a corner, so it was not a cost.
     - minor
     - Its row runs at tt alone, because the deck holds no transistor and
       only the bridge levels follow vdd.
     - ``logic_cosim`` at tt
   * - R15
     - The MDAC fault reran ``sndr_model`` at four corners with three samples,
       12 model runs of about 2.5 CPU minutes.
     - moderate
     - A row of the project's own runs the model once at tt
       (``sndr_model_tt``), and the fault is aimed at it.
     - ``sndr_model_tt``; the fault ``mdac_missing_unit`` (29.7 dB)
   * - R16
     - The model's eight noisy records repeated one sampling phase, so they
       averaged the noise but not the quantisation pattern. The ideal
       quantiser gives 48.31 dB at that phase and 49.91 dB at phase 0.
     - moderate
     - Eight phases from a fixed seed; ``sndr_ideal_db`` and
       ``sndr_worst_record_db`` are printed beside ``sndr_db``.
     - ``model``; ``tests/test_pipeline.py``
   * - R17
     - The two reference units of a Vref/2 comparator were one kit instance
       with m, so they shared one mismatch draw.
     - minor
     - A comparator core with one reference unit a side for Vref/4
       (``comparator_quarter``) and two separate units for Vref/2
       (``comparator_half``).
     - ``comparator_flip`` and ``comparator_threshold`` at every corner
   * - R18
     - ``comparator_threshold`` ramped only +-40 mV around each threshold, so
       a mismatch sample beyond it gave no figure.
     - minor
     - A 10 mV ramp over +-70 mV, then a 1 mV ramp from 13 mV below each
       coarse figure to 3 mV above it.
     - ``comparator_threshold`` at every corner
   * - R19
     - The power-down current at ff_hot rose from 16.6 uA to 27.4 uA and was
       not split by block.
     - minor
     - A bench prints the power-down current of each block group at ff_hot
       on its own supply branch, with the reference buffer's share.
     - ``pd_blocks`` (make power); datasheet, section 7
   * - R20
     - The model added each set's tracking lag as a first-order slope term and
       let the stage-1 sub-ADC decide on a sample 3 ns away from the residue's,
       which at 1.5 fs is beyond the redundancy.
     - minor
     - The model samples the sine at each set's delayed instant, and the
       sub-ADC takes the same sample.
     - ``tests/test_pipeline.py``; ``make sweeps`` from DC to 1.5 fs
   * - R21
     - The clean-clone sign-off with the reference buffer took 276 CPU
       minutes and 40.8 minutes on 8 cores, over the 160 CPU minutes and 30
       minutes of F15. ``tracking_bandwidth`` alone took 2 minutes a corner,
       and the trim 80 operating points a run.
     - serious
     - Ten tones over a 20 ns window for the tracking bandwidth, a trim deck
       that reads 20 operating points, a coarser first ramp in
       ``comparator_threshold`` and shorter sine decks. A looser truncation
       tolerance and wider step limits were tried and not taken, because
       they moved codes or figures (doc/failures.rst, note 35). The sign-off
       is still over its budget, and ``ci_cpu`` is listed in
       ``signoff/pending``.
     - the CPU table of the README from the clean-clone run
   * - R22
     - The input bootstrap held 2.81 V to 2.90 V across the pass pfet's gate
       oxide at full scale, over the 1.95 V device rating.
     - serious
     - Pass pfet's gate follows the bottom plate, low-threshold cascode, gap-free
       controls from pp.
     - ``bootstrap_stress`` (``bootstrap_rating``)
   * - R23
     - After a release of pd, valid rises before the codes settle, and the
       documents read as if valid marked usable codes.
     - minor
     - Datasheet and README: codes before the wake time must be discarded.
     - ``adc_ramp`` (``wake``); documents only
