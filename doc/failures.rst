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
