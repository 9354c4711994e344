.. ==============================================================================
.. failures.rst  design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each failure below was met in a simulation of this project. The note gives the
run that showed it, its cause and its fix.

1. Stage feedback on the wrong input
------------------------------------

In the first stage-1 transient at tt the residue railed at 1.75 V differential.
The flip capacitor that goes to ``outp`` sits on ``sump``, and ``sump`` was
wired to the non-inverting input of the opamp, so the amplify loop was positive.
``sump`` now drives the inverting input in ``stage1`` and ``stage``.

2. opamp1 output common mode 0.4 V high
---------------------------------------

With the feedback fixed, the stage-1 transient at tt settled its output common
mode at 1.33 V instead of 0.9 V, and the pfet loads left the amplify phase
slow. The switched-capacitor CMFB drove only 30% of the second-stage pfet load,
while the second-stage nfet current follows the 30 uA fold current, which is
the difference of two mirrored currents and carries their ratio error three
times over. An operating point in the power-down preset showed it: the fold
current came out at 19 uA instead of 30 uA, so the second stage sank 143 uA
against 206 uA of pfet load. The folding sources were widened until the two
match with ``cmc`` at the bias replica, and the whole pfet load is now driven
from the CMFB node. The common mode now settles within 6 mV of Vcm in the
stage-1 transient at tt, and the reset returns the output to zero.

3. opamp1 slew in amplify
-------------------------

In the same run the residue slewed at 24 V/us differential and was still 20 mV
short at the end of amplify. The 1.8 pF Miller capacitors, sized for 90 degrees
of margin, took the second stage's current. They are now 0.9 pF, and the 0.8 V
step settles within about 25 ns at tt in the stage-1 transient.

4. Ping-pong bit clocked by the early phase
-------------------------------------------

The ping-pong bit ``pp`` was clocked on the fall of ``p2e``, 1 ns before ``p2``
falls. The set select switches follow ``pp``, so for that nanosecond the set
that had just been sampled was joined to the summing node while the opamp still
amplified. ``pp`` is now clocked on the fall of ``p2``.

5. Settling figure lost between the two runs
--------------------------------------------

The first ``stage1_settling`` run printed an empty ``error_mv``. The deck keeps
the fast run's output as a vector, and ngspice's ``reset`` before the slow run
starts a new plot in which that vector does not exist. The fast figure is now
kept in a string variable across the reset.

6. opamp2 common mode held high by its CMFB switches
----------------------------------------------------

In a stage transient of opamp2 at ss_hot the output common mode sat at 1.07 V
to 1.29 V and the residue fell 4% short after 40 ns. The control-side CMFB
switches were nfets at about 1.2 V, which barely conduct at ss_hot, so the
refresh charge never finished. They are now pfets, and the common mode holds
at 0.895 V.

7. Comparator thresholds wrong by the simulator's tolerance
-----------------------------------------------------------

``comparator_threshold`` at tt printed about -36.5 mV on every threshold, and
at ss_cold no measure ran. The default relative tolerance of 1e-3 let the latch
input voltages drift by about a millivolt a step. The bench now sets
``reltol=1e-5`` and ``vntol=1e-8``, and the thresholds land within 1.1 mV of
their nominal values at tt and ss_cold.

8. Whole-converter run over its CPU budget
------------------------------------------

The first whole-converter runs took 30 CPU minutes for ``adc_ramp`` at tt,
twice the budget of 15. The comparators held 585 of about 1,400 transistors.
The comparator was redrawn with 27 transistors (a crossed reference network
shorted at the end of track, a latch with two precharge devices and a
four-device hold), which brings the converter to 1,214 transistors.

9. Noise estimate taken at a dead operating point
-------------------------------------------------

The first noise estimate gave 0.26 mV rms at tt and 125 C, but its stage-1
network had no DC path for the output common mode or the CMFB node. The
operating point was set by leakage, with the outputs at 1.72 V and the input
pair off. Noiseless controlled sources behind huge inductors now close the
differential and common-mode operating points, the outputs sit at 0.89 V, and
the estimate is 0.35 mV rms.

10. Logic running backwards in time
-----------------------------------

The first whole-converter run through the sign-off stopped on 21 "time
reversal" errors of the Icarus shim. The logic's output delay in d_cosim was
100 ps, shorter than an analog step, so a code change truncated the step it
fell in, and when ngspice then rejected that step Icarus had to step back. The
output delay is now 2 ns, the step limit of the converter runs.

11. Sub-ADC decode with both comparator outputs low
---------------------------------------------------

The initial solution of ``adc_sine`` showed Vrefp 40 mV low and Vrefn 61 mV
high behind their 50 ohm sources, and at ss_cold the reset held Vref at
0.728 V with 0.67 mA between the references. Both comparator outputs start
low, and the decode read ``dp`` from ``chb``, ``dn`` from ``cl`` and ``dz``
from both, so all three were high, and with p1 high in reset the DAC switches
of stages 2, 4 and 6 joined vrefp, vrefn and vcm. The decode now reads ``chb``
and ``clb`` alone (``dp = !chb``, ``dz = chb & !clb``, ``dn = chb & clb``), so
exactly one of the three is high for any pair of outputs. ``adc_ramp`` prints
the reference current in power-down as ``pd_reference_ua``.

12. Settling bench that never switched the DAC
----------------------------------------------

``stage1_settling`` held the DAC at the middle code, so the vrefp and vrefn
switches and the references were in none of its figures, while a full-scale
residue step is made by the DAC. The input now alternates between the
full-scale ends and the DAC code follows it from ``dp`` to ``dn`` (the shared
drive ``bench/settling_drive.spice``), and ``frontend_settling`` uses the same
drive.

13. Trim error of 4.8% from supply and mirror terms
---------------------------------------------------

``trim`` gave 4.4% to 4.8% as its worst of 72 runs. Split into its parts
(``step_pct``, ``mirror_pct``, ``supply_pct``), the supply term was 1.3% to
1.5% for a 0.1 V step and the mirror mismatch between itest and ib_s1 1.05%
sigma. The supply reached the current through the drain of ``xm2``, whose
weak-inversion threshold moved the resistor voltage by 0.85% a 0.1 V step, and
through the wide-swing nfet mirror, whose cascode gate left ``sm`` and ``om``
at 55 mV, in triode. The core now has cascodes on ``xm2`` and ``xm3``, the DAC
units have cascodes, the mirror's cascode gate comes from a longer diode (0.2 V
on ``sm``), and the output units are 32/4 instead of 16/2. The worst is now
2.93% at ff_hot with 4 codes of range to spare, and bias start-up is 0.37 us
to 0.65 us.

14. Stage benches without the CMFB preset
-----------------------------------------

The first ``stage1_gain`` run read a stage-1 gain of 2.07 on both sets. Its
clock generator never saw a power-down, so the CMFB capacitors started from
the operating point and the output common mode was still 0.5 V high after
five periods. The gain and settling benches now hold the clock generator for
the first two periods, as a reset does.

15. Outputs read on the switching edge
--------------------------------------

With the preset in place the stage-1 gain still read 2.065 when taken as p2
crossed mid-rail. The amplify switches are already opening there and move the
output by about 14 mV. The gain benches now read the output as the early phase
that the next stage samples on falls through 80% of vdd, and
``frontend_settling`` reads 1 ns before p2 falls. The stage-1 gains are then
2.008 and 2.016 at tt on the extracted front end.

16. Drawn front end
-------------------

The first extraction of capshare gave 1.85 mV at ss_cold in
``stage1_settling`` against 1.04 mV on the schematic: the summing-side tracks
ran far from the switches (66 fF on each plate node) and vin ran beside outp.
Moving the plate, sum and top tracks beside the switch row and vin away from
the outputs brought it to 1.22 mV. In opamp1, a bias diode drawn as four
2.5 um fingers beside 11 um folding-source fingers shifted the folding current
and cost 10 degrees of phase margin; it is one 10 um finger in the middle of
the folding-source array. The remaining first-run faults were found by LVS and
DRC and mended in the scripts: gate stubs that shorted switch strips, a missing
via on the amp line, bootstrap bodies without a pin to their ``top`` net,
via2 and metal5 spacing on the wide trunks, and Tcl integer division in a
placement expression.

17. Loop bench on the flat extraction
-------------------------------------

With opamp1 simulated from its layout, ``opamp1_loop`` stopped on "unknown
subckt opamp1_core", because its common-mode copy built the opamp from its
core and CMFB subcircuits and the extraction is flat. The bench is now a
command bench (``model/loop_netlist.py``) that copies opamp1 from the netlist
under test with ``cmc`` split into the load gates and the CMFB side, found by
connection rather than by name, and fails plainly where the netlist is not the
one it expects. Two faults of the first version were found with the planted
Miller cut: a floating capacitor plate made the operating point singular, and
ngspice fell back to a transient one with the outputs at 18 mV, so the run now
sets ``rshunt`` and rejects a transient operating point. An unwrapped phase
also read a margin a whole turn high (453.7 degrees), so each margin is folded
into -180 to 180 degrees.

18. Bias start-up read on a single time point
---------------------------------------------

At the crossing ff, 1.9 V, -40 C with high resistors ``bias_startup`` read
1.0 us against its 1 us row, though the current had settled by 0.55 us. Single
time points at breakpoints (the release of the second copy at 1 us, and one at
0.7 us) read 2% off, and the measure took the last crossing of 1%. The two
copies now have their own supply and trim resistors, and each current is
averaged over 10 ns windows, so a copy has settled at the end of the last
window more than 1% off. The crossing now reads 0.53 us.

19. Comparator decision set by the one before
---------------------------------------------

``adc_sine`` at ss_cold gave 22.4 dB with samples stuck at codes 64 and 191,
and the new ``comparator_flip`` bench, in which every decision follows a
full-scale decision of the other sign, gave 15 wrong decisions of 100 at
ss_cold (3 at tt, 2 at ff_hot). The top plate whose bottom plate steps up at
the start of track was pulled back to vcm by a 0.42 um low-threshold nfet with
0.8 V of gate drive, and was still 0.29 V high at the sampling edge, so the
sample carried the previous input. The switches are now 2 um and settle
within 0.03 mV. The 3 mV errors at tt came from the latch's inner nodes,
which started each decision up to 38 mV apart because only m3 and m4 charged
them; a pfet now equalizes them in reset. A 3 mV decision then took 11.2 ns
at ss_cold, which the low-threshold input pair and a static cross-coupled hold
with 1 um set pfets brought to 3.1 ns. High-threshold set pfets were tried and
reverted: at ss_cold they could not overpower the hold nfets. The comparator
has 30 transistors instead of 27, and the converter 1,259.

20. Power-down current up to 26 uA at ff_hot
--------------------------------------------

In the CI run with the mended comparator, the cascoded bias and the drawn
front end, ``adc_ramp`` at ff_hot reads 26.2 uA in power-down against 16.6 uA
before, which misses the 10 uA stretch row further. The wider low-threshold
top-plate switches of the 15 comparators and the larger bias units are the
likely sources; the leakage was not yet split by block.

21. Settling over its row in one mismatch sample
------------------------------------------------

``make mismatch`` ran ``stage1_settling`` at ss_cold over 10 fixed-seed
samples on the extracted front end. The error spread from 0.005 mV to 2.14 mV,
and one sample exceeded the 2 mV of the settling row, which CI judges without
mismatch (1.66 mV). The cause was the bench's reading instant, not a device
(note 27).

22. Comparator block run latched its first decision on a stale input
--------------------------------------------------------------------

The first model runs at ss_cold put the high comparator of stage 1 at the
lower edge of its 64 mV search window in all three mismatch samples, and one
ss_hot sample put a stage-3 comparator at the upper edge. The deck latched
first on the state of the operating point, and moved the input to the level
under test only 2.5 ns before the end of track, so neither decision was the
one intended. The deck now tracks the full-scale input first, latches it, and
moves the input to the level under test during that latch, as a residue
does. The window was widened to 128 mV with ten steps. At tt the thresholds
now read 1.75 mV lower after a high decision than after a low one.

23. Stage-1 set gains traded against their DAC steps
----------------------------------------------------

With the front-end sine at 17 degrees, each sampling set saw inputs below
the sub-ADC thresholds only near zero, so the fit of gain and DAC step was
nearly singular: set B read 1.994 with a DAC step 0.6% low, against 2.014
from ``stage1_gain``. The phase of the block run is now chosen where the
condition number of all three fits is lowest (9 degrees, 55 against 87). The
split between gain and DAC step of a set still moves by a few tenths of a
percent with that choice, while the residue it predicts at the measured
points stays within 0.2 mV rms.

The first model runs read about 1 dB below the transistors at tt, with a
stage-2 gain of 1.978 against the 0.32% gain error that ``stage_gain``
reads. The stage outputs were read as the next stage's early phase fell
through 80% of vdd, which is inside the kick of that edge: the output steps
by about 0.7% of itself within 0.3 ns there. Stage 2 was read with that kick
on its input but, loaded by capacitors alone in the block run, without it on
its output, so stages 3 to 6 lost 0.7% each in the model. Every output is now
read 0.5 ns ahead of the next stage's edge. Stage 2 then reads 1.9941 (fit
rms 0.024 mV instead of 0.081 mV), and the noiseless model at tt 48.85 dB
instead of 47.35 dB, against 48.50 dB on the transistors.

24. Flow figures not read, and unconstrained asynchronous inputs
----------------------------------------------------------------

The first flow bench printed its figures with the bench name in front, and
signoff read no figure; they are printed by bare name now. The flow's own
check_setup then reported pd and reset without an input delay, because they
had only a maximum delay. They are timed from clk with an input delay of 0
and a 5 ns maximum delay to the synchroniser, and removal is not checked on
them. A run with FLOW_HOME empty deleted the previous outputs before it
failed; the script checks FLOW_HOME first.

25. Trim tie decided by rounding
--------------------------------

Two readings 2% either side of Vref (0.784 V and 0.816 V) gave distances
from 1 of 0.020000000000000018 and 0.019999999999999796 after the division,
so the procedure would have kept the upper code against its stated rule of
the lower code on a tie. The distance is rounded to 1e-12 before the
comparison.

26. Comparator threshold 3 mV off at ff, 1.9 V, -40 C with high passives
-------------------------------------------------------------------------

``comparator_flip`` made 2 wrong decisions of 100 at that crossing, on inputs
3 mV from the -Vref/2 threshold. Two effects added up. The set pfets of the
static hold loaded the latch nodes with a capacitance that depended on the
held decision, which gave the comparator about 1.6 mV of hysteresis towards
its last decision. The 1.0 um by 5.8 um reference strip of ratio 1/2 matched
two units in area and edge but not in corners, and the kit's MIM model grows
every edge by 0.245 um at the high-capacitance corner, which moved the flash
thresholds by -0.35%. The latch now drives the hold through two minimum
inverters and set nfets, and every MIM is a 2 um unit: four input units, and
one reference unit at ratio 1/4 or two at ratio 1/2 (one kit instance with
m, whose two units share one mismatch draw, which overstates their
mismatch). Every threshold now reads within 0.5 mV of nominal at the four
corners and the six crossings, with no wrong decision. The comparator has 34
transistors, and its input capacitance rose from 34.4 fF to 44.0 fF.

27. Settling figure read inside the stage-2 sampling kick
---------------------------------------------------------

``stage1_settling`` at ss_cold read 1.66 mV, and 2.14 mV in one of 10
mismatch samples (note 21). Probes of every sample showed no slow drift of
the differential output, which stayed within 0.02 mV over the last 15 ns of
amplify; only the output common mode was still moving. The bench read the
output where p2e falls through mid-rail. On that edge stage 2 takes its
sample, and the output moves by 3.6 mV to 5.3 mV at up to 68 mV/ns, so the
figure was the difference of two readings on that slope, and the two runs
had step limits of 0.2 ns and 1 ns. A shift of 4 ps in the reading moved
it by 0.3 mV. Both runs now read the output 0.5 ns before the edge, with the
same 0.2 ns step limit. The error reads 0.07 mV at ss_cold and 0.03 mV at
ss_hot, and at most 0.37 mV over the same 10 samples in the probes. The same
kick made the model's stage-2 gain read low (note 23).

28. Model sampled a delayed input to first order only
-----------------------------------------------------

Each sampling set of the model carried its tracking lag (about 3.1 ns at tt) as
the lag times the input's slope added to the sample. That is a first-order
step, and at 1.5 fs it raised the converted amplitude by 4.2% and the SNDR by
about 0.5 dB at tt. The stage-1 sub-ADC also decided on the input at the
nominal instant while the residue took it 3 ns later, a difference of up to
0.21 V at 1.5 fs, beyond the 0.2 V of the redundancy. The model now samples the
sine itself at each set's delayed instant, and the sub-ADC takes the same
sample as the residue, as the front end does. At 0.48 fs the two forms agree
within 0.04 dB.

29. Power-down split started in a balanced state
------------------------------------------------

The first ``pd_blocks`` run started from an operating point with pd high. That
point is symmetric, so every comparator's top plates sat at 0.20 V and its
static hold balanced near mid-rail (0.99 V), where it draws crowbar current.
The run read 121.4 uA, 107 uA of it in the sub-ADCs. The bench now converts a
mid-scale input for three periods before pd rises, and the sub-ADCs read
1.3 uA (stage 1) and 6.6 uA (stages 2 to 6).

30. opamp1 draws hundreds of microamperes after pd rises
--------------------------------------------------------

``pd_blocks`` at ff_hot, with pd raised after three converting periods, reads
267 uA in power-down, 241 uA of it in opamp1, against 27.4 uA from
``adc_ramp``, which starts in power-down from its operating point. opamp1's
CMFB preset ties cmc to vbp through an nfet, which lifts cmc towards vdd only
in weak inversion, and the wide low-threshold output pfets stay partly on and
drive their preset outputs into vcm. Probes showed 296 uA at 0.3 us after pd
and 87 uA at 3.9 us, with cmc at 1.43 V and then 1.58 V. The current decays
towards the 27 uA of the operating point over several microseconds. This is
not mended yet: opamp1 is drawn, and a pfet or transmission-gate pull-up of
cmc and vbp in power-down would change its layout. It is listed in
``signoff/pending``.

31. Single-stage vrefp buffer 4 mV low at ss_cold
-------------------------------------------------

The first vrefp buffer was one stage with a pfet mirror load. At ss_cold its
output sat 4 mV below 1.3 V, because the mirror's output device had only
0.4 V of vdd - vrefp while its diode had a full Vsg, which took half of the
1% that vrefp - vrefn may lose. The buffer is now two stages: the first-stage
mirror runs at the current density of the pfet output device, so its balanced
output is the gate voltage that device needs. vrefp - vrefn now lies within
0.30% of 0.8 V at every corner (``refbuf``, CI).

32. Reference buffer output devices that leaked in power-down
-------------------------------------------------------------

A 150 um low-threshold pfet of l = 0.5 um as the vrefp output device leaked
6.4 uA at ff_hot with its gate at vdd, twice the 3 uA budget of the whole
reference buffer in power-down. The output pfets are now l = 1 um, and the
buffer draws 2.36 uA in power-down at ff_hot (``refbuf``, CI). The first
vrefn buffer had a 4.5/0.5 um nfet mirror whose flicker noise alone put
0.2 mV rms on vrefp - vrefn; the mirror is 9/2 um now.

33. Reference kick rang into the next amplify at ss_hot
-------------------------------------------------------

With 5 kohm in series with each buffer's 4 pF Miller capacitor, the zero sat
well above the loop's crossover, and the kick of a stage-1 DAC rang on into
the next amplify. ``adc_sine`` read 1.13 mV for the spread of vrefp - vrefn at
the amplify ends at ss_hot, against the 1 mV row of the project's own. The
resistor is 11 kohm now, near the crossover, and the vrefn output nfet is
60 um wide. The spread reads 0.55 mV at ss_cold and 0.62 mV at ss_hot, with
75 to 103 degrees of margin in every loop at every corner (CI).

34. Set A of stage 1 fitted with a 2.6% gain error in one mismatch sample
-------------------------------------------------------------------------

In the CI run with the reference buffer, the model's block run of ss_cold
mismatch sample 2 gave set A a gain of 1.948 and a DAC step of 775 mV with a
fit residual of 1.80 mV rms, against 1.998 and 0.30 mV for set B, and
``sndr_model`` read 46.61 dB there (the row is 46 dB). The residuals show
the samples that set A took at the middle DAC level 4.1 mV apart from those
at the outer levels, a three-level DAC error that the model's single DAC step
cannot carry, so the least-squares fit of eight samples at four input levels
spread it into the gain. The same pattern, smaller, is in ss_cold sample 1
(1.23 mV rms) and the two ss_hot samples (0.65 mV and 0.78 mV), and it was not
in the run with ideal references (at most 0.40 mV rms). It is not a matter
of mismatch alone. In the model run of ``make sweeps`` at ss_cold without
mismatch, set A fits a gain of 1.9636 with 1.43 mV rms left, against 1.9958
and 0.19 mV for set B, and the model's SNDR there is the lowest of the four
corners (47.26 dB, and 45.2 dB above the clock frequency). The clean-clone CI
run of commit 4560de3 gave the same 1.948 and 1.80 mV at ss_cold sample 2.
Its cause has not been traced yet, and the model has no middle-level DAC
term yet. Both are listed in ``signoff/pending``.

35. Sign-off over its CPU budget
--------------------------------

The clean-clone sign-off with the reference buffer took 276 CPU minutes and
40.8 minutes of wall time on 8 cores, against the 160 CPU minutes and 30
minutes that keep a 2-core machine inside CI's limit. The 12 converter runs
took 179 of those minutes. Three attempts were made, each with its result.

* Short benches. ``tracking_bandwidth`` takes ten tones from 50 MHz over a
  20 ns window in place of thirteen from 10 MHz over 100 ns (117 s to about
  15 s a corner), the trim deck picks its code itself and reads 20 operating
  points in place of 80 (9 s to 3 s a run, the same figures to the printed
  digit on the samples compared), ``comparator_threshold`` ramps 33
  conversions in place of 50, and the converter's sine records end four
  periods after the record in place of eight.
* Step limits where a figure is read from a waveform. A 2 ns limit with a
  dense train of time points around the reading, in the slow run of
  ``stage1_settling``, moved its figure from 0.308 mV to 0.437 mV at ss_cold,
  and a 1 ns or 2 ns limit in the model's front-end run moved the stage-1 set
  gains by up to 0.6% (1.9956 to 2.0073 at tt). Both were left as they were.
* The truncation tolerance of the converter runs. ngspice sets trtol to 1 in
  a deck with XSPICE devices, d_cosim and its bridges among them.
  ``set xtrtol=2`` ran adc_sine at ss_cold in 865 CPU seconds against 1060,
  but moved code 61 of the record from 164 to 165 (48.17 dB against 48.54
  dB). A run of the committed settings with reltol tightened to 1e-4 (2084 CPU
  seconds) gave every one of the 64 codes of the committed run, so the
  committed setting is converged at that code and xtrtol=2 is not. It was not
  taken.

The clean-clone run after the first attempt took 248.5 CPU minutes and
39.7 minutes on 8 cores (README, section 3), and a second one of the same
benches 300.5 CPU minutes and 47.1 minutes. The converter runs are limited
by the truncation error in the 6 ns after each clock edge, where 87% of the
time points fall 7 ps to 40 ps apart, and no setting tried moves that without
moving codes. The row ``ci_cpu`` stays in ``signoff/pending`` with that figure.

36. Input bootstrap over the rating of its devices
-------------------------------------------------

``bootstrap_stress`` runs the four input bootstraps as capshare drives and
loads them and reads the largest \|Vgs\|, \|Vgd\| and \|Vds\| of every device
with a terminal on a boosted node. On the first bootstrap it read 2.81 V
(ss_hot) to 2.90 V (ff_hot) with the input at full scale, against the 1.95 V
rating of the SKY130 1.8 V devices. The pass pfet had its source on the
boosted node and its gate pulled to vss, and the discharge cascode's source
floated at vdd less a threshold, so its drain-source voltage reached the input
plus a threshold. No bench had read terminal voltages, and ngspice accepts any.

The pass pfet's gate now follows the bottom plate while the switch is on, the
cascode is a low-threshold device with a weak pull-down below it and about
5 fF on its source, and the bottom plate is held at vss until the gate is up,
so that the charge the gate draws at turn-on cannot pull the floating plate
below vss. At ff_hot, 1.9 V across the pass pfet and the recharge pfet in the
off state leaves 50 mV for what the switching edges couple in, so every step
was judged on the peak over the whole run, with Gear integration, because the
trapezoidal rule rang by tens of millivolts after each edge.

* A keeper holding the cascode's source at vdd let the cascode's channel
  charge lift that node 0.1 V above vdd at turn-on. It was replaced by the
  capacitor.
* A switch from vin to the bottom plate, gated by the control itself, stopped
  the plate's dip below vss but raised the top plate before the gate, 2.0 V
  across the pass pfet.
* Long, weak inverters to delay the local controls kicked their own outputs
  0.1 V to 0.2 V above vdd through the large gate of the long device.
* With the bootstraps driven from the select gates, the schematic met the
  row at every corner (1.93 V at ff_hot), but the extracted front end
  converted the sine at ss_cold to 12.3 dB, ``adc_overrange`` read 50 LSB and
  the model's front-end run fitted a set A gain of -6.7. The select gates
  drop for the 1.5 ns gap between p1 and p2 in the middle of each track. The
  old bootstrap collapsed its gate and recharged in that gap, while the new
  one, with about 1.0 V of boost at ss_cold once the gate's 42 fF of wiring is
  counted, was left with too little gate voltage to release the bottom plate
  again, and the input switches opened for the rest of the track.

The bootstraps of each set are now driven from pp through a pair of inverters
of their own, so that they see no gap, and a MOS capacitor on each control
(about 34 fF and 25 fF) slows its edges. Without it the faster edges pushed
the drive node 80 mV above vdd (1.969 V at ff_hot). In the clean-clone CI
run named in the README the row reads 1.73 V to 1.93 V over the four corners,
and every row of the converter holds. The devices that switch between the
rails are not judged by the row. The largest of them, the bottom-plate ground
switch, reads 2.03 V gate to drain at ff_hot for a few tens of picoseconds at
turn-on (``rail_stress_v``), and is listed in ``signoff/pending``.

37. valid read as settled codes after a wake
--------------------------------------------

The datasheet and the README described valid by what the logic does: high
once the pipeline has flushed. After a release of pd the synchroniser lets
the logic go on the second rising clk edge and valid rises five periods
later, about 0.7 us after the release at 10 MS/s (the logic of section 6 of
the datasheet, not a run). The bias, the opamps and the clamped references
are still settling then, and the wake row counts from the first code within
1 LSB of its settled value, 1.36 us to 1.76 us in ``adc_ramp`` in the
clean-clone CI run named in the README. So valid rose with codes far from
their settled value, while every document read as if a code with valid high
could be used.

The datasheet (sections 2, 6 and 7) and the README's pin table now say that
after a release of pd valid does not mark settled codes, and that the codes
before the wake time, at most 2 us, must be discarded. The logic is
unchanged.
