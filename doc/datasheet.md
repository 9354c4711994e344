# ALECS datasheet

8-bit, 10 MS/s pipeline ADC hard macro on SKY130, 1.8 V

## 1. Description

ALECS converts a 1.6 Vpp differential input around 0.9 V into an 8-bit code at 10 MS/s. It is made for the
receive path of an ultrasonic flow meter, which wakes it for each echo burst and powers it down between bursts.
There is no sample-and-hold amplifier. Two sets of sampling capacitors (A and B) take turns as the sampling
capacitors of the first 1.5-bit multiplying DAC. While one set tracks the input, the other holds its charge for
half a period, in which the stage-1 sub-ADC decides on its own sample of the same edge, and is then amplified
without being sampled again. Five scaled 1.5-bit stages and a 2-bit flash follow, and the raw decisions are
retimed and corrected in logic. The references are made on chip from a 1.2 V input (vbg). The output code
appears 5 clock periods after its sampling edge.

```
    vinp/vinn --> capshare (set A | set B) --> opamp1 --> stage 2 --> ... --> stage 6 --> flash
                       ^                                    | 2 bits        | 2 bits     | 2 bits
                  subadc (stage 1) -- 2 bits ---------------+---------------+------------+--> logic --> code[7:0], valid
    clk, pd, reset --> clockgen --> phases to every stage
    trim[3:0] --> bias (constant-gm core, 4-bit DAC) --> every opamp, itest
    vbg --> refbuf (ladder, three buffers, 57 pF a node) --> vrefp, vrefn, vcm of every stage
```

Every figure in this datasheet names the run that made it and whether it comes from the behavioural model,
the schematic, or the extracted layout. "Extracted" means that capshare and opamp1 were simulated from their
Magic extraction (capacitance only) and every other block from its schematic, with junction areas and
estimated wire loads. "CI" is the `signoff run` of `.ci/run` on a clean clone.

## 2. Pins

The macro's pins are listed in the table below. Digital pins swing from vss to vdd.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog input | differential input, 1.6 Vpp full scale around vcm |
| vbg | analog input | 1.2 V from the chip's bandgap, about 10 kohm source; drives a gate only |
| vrefp, vrefn, vcm | analog output | observation of the references (1.3 V, 0.5 V, 0.9 V) through about 10 kohm on chip |
| clk | input | sampling clock, 10 MHz, 50% duty cycle |
| pd | input | power-down, active high; bias, opamps and phases off |
| reset | input | reset of the logic; the phases stop and the CMFB capacitors are preset |
| trim0 to trim3 | input | static bias trim code, trim3 the MSB, held by the chip through reset and power-down |
| itest | analog output | 1:1 copy of the stage-1 bias current, for the trim at test |
| code7 to code0 | output | output code, offset binary, code 128 at zero differential input |
| valid | output | high while the code belongs to a sample taken after the pipeline has flushed; after a release of pd it does not mark settled codes, which come within 1 LSB of their settled value only from the wake time (section 7, at most 2 us), so earlier codes must be discarded |
| vdd, vss | supply | 1.8 V nominal |

## 3. Operating conditions

The converter is specified and signed off over the conditions below. The corners of sign-off combine them as
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high resistors and capacitors), ss_hot (ss, 1.7 V, 125 C, high
resistors and capacitors) and ff_hot (ff, 1.9 V, 125 C, low resistors and capacitors).

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| junction temperature | -40 | 27 | 125 | C |
| clock frequency | | 10 | | MHz |
| clock source resistance, edge time | | 50, 1 | | ohm, ns |
| input common mode | | 0.9 | | V |
| voltage on vinp or on vinn, every input-switch device within its rating | 0 | | 1.55 | V |
| input range for the specified SNDR | | | 1.43 (-1 dBFS) | Vpp differential |
| full scale, codes 0 to 255 | | 1.6 | | Vpp differential |
| input source resistance, each side | | 50 | | ohm |
| vbg | | 1.2 | | V |
| vbg source resistance | | 10 | | kohm |
| load on each of vrefp, vrefn and vcm | | | 10 | pF |
| itest load for trim | | 40.0, 0.1% | | kohm |

The stage 2 to 6 opamp keeps its gain over the residue of a -1 dBFS input, but not at the ends of the full
scale (Design review, section 1). Inputs between -1 dBFS and 2 dB over full scale are converted within 1 LSB
of an ideal clipped quantiser (overrange row). Neither input pin may leave the range of 0 V to 1.55 V given
above, which a differential input around 0.9 V reaches 4.2 dB over full scale. Within it every device of the
input bootstraps with a terminal on a boosted node stays within the 1.95 V rating of the SKY130 1.8 V devices
at every corner (`bootstrap_stress`, schematic, pin swept in 50 mV steps, bootstrap_rating row of section 4).
The bound is set at ss_cold, and the other corners allow 1.65 V (ss_hot), 1.75 V (tt) and 1.8 V (ff_hot).
Below 0 V the range was not simulated. The bottom-plate ground switch, whose terminals stay between the
rails, exceeds the rating for tens of picoseconds at ff_hot (section 14).

## 4. Performance

The table below lists every row of the specification and every row that the project added (marked own),
with the figure, the corners it was taken at, and its source. Unless the column says otherwise, the figures
are from the CI run named in section 15, in which every converter run takes its references from the on-chip
buffer. Extracted means capshare and opamp1 from their layouts with every other block from its schematic.

| Row | Figure | Limit | Corners | Source |
|---|---|---|---|---|
| sndr_model | 46.33 dB to 48.40 dB | at least 46 dB | all four, 3 mismatch samples each | model from extracted block runs, with noise |
| sndr_model_stretch | 46.33 dB, missed at 6 of 12 runs | at least 48 dB (stretch) | all four, 3 samples | model |
| sndr_model_tt (own) | 48.45 dB | at least 46 dB | tt, no mismatch | model |
| model_noiseless | 49.31 dB | at least 47 dB | tt | model, noise off, adc_sine stimulus |
| model agreement (goal) | 0.05 dB | at most 1.5 dB | tt | model against adc_sine |
| sine_sndr | 49.37 dB | at least 47 dB | tt | extracted |
| sine_sndr_corners (own) | 47.77 dB to 49.37 dB | at least 46 dB | all four | extracted |
| subsample_sndr (own) | 48.12 dB, 48.84 dB | at least 46 dB | tt, ss_cold | extracted |
| tracking_bandwidth (own) | 172 MHz to 868 MHz | at least 50 MHz | all four | extracted |
| bootstrap_rating (own) | 1.73 V to 1.93 V | at most 1.95 V | all four, pins from 0.5 V to 1.3 V | schematic |
| overrange (own) | 1 LSB | at most 1 LSB | tt, ss_cold | extracted |
| ref_error (own) | 0.54 mV, 0.62 mV | at most 1 mV | ss_cold, ss_hot | extracted |
| ramp_linearity | 0 LSB to 0.94 LSB | at most 1 LSB | all four | extracted |
| wake | 1.36 us to 1.76 us | at most 2 us | all four | extracted |
| power | 4.25 mW | at most 14 mW | tt | extracted |
| pd_current | 23.2 uA, missed | at most 10 uA (stretch) | ff_hot | extracted |
| opamp1_gain | 62.77 dB to 64.01 dB | at least 60 dB | all four | extracted |
| opamp1_stability | 77.3 deg to 88.6 deg | at least 60 deg | all four | extracted |
| opamp1_cm_stability | 90.0 deg to 94.7 deg | at least 45 deg | all four | extracted |
| opamp2_stability | 88.0 deg to 103.7 deg | at least 60 deg | all four | schematic |
| opamp2_cm_stability | 88.8 deg to 91.6 deg | at least 45 deg | all four | schematic |
| settling | 0.36 mV, 0.47 mV | at most 2 mV | ss_cold, ss_hot | extracted |
| frontend_settling | 0.12 mV, 0.078 mV | at most 2 mV | ss_cold, ss_hot | extracted, front end alone |
| noise | 0.364 mV to 0.379 mV rms | at most 0.6 mV rms | all four at 125 C | estimate from .noise and kT/C |
| bias_startup | 0.37 us to 0.64 us | at most 1 us | all four | schematic |
| bias_trim | 2.93%, worst of 72 runs | at most 5% | tt, ss_hot, ff_hot at 27 C, 1.7 V to 1.9 V, 8 samples | schematic |
| trim_spread | up to 23.5% | at most 30% (stretch) | as bias_trim | schematic |
| trim_drift | 28.6% to 35.5% | printed | as bias_trim | schematic |
| trim_range (own) | 4 codes or more | at least 2 codes | as bias_trim | schematic |
| refbuf rows (own, nine rows) | section 9 | section 9 | all four | schematic |
| stage_gain_error (own) | 0.23% to 0.61%, missed | at most 0.3% (printed) | all four | schematic |
| comparator_decisions (own) | 0 | 0 | all four | schematic |
| thresholds (own, five rows) | within 0.79 mV of nominal | within 5 mV | all four | schematic |
| clock_phases (own) | 0 failed checks | 0 | all four | schematic |
| logic_cosim (own) | 0 failed checks | 0 | tt | logic in d_cosim |
| logic_bench | 0 failures | 0 | one Icarus run | logic |
| logic_reset | 0 unknown bits | 0 | one Icarus run | logic |
| logic_route | 0 violations | 0 | one flow run | routed logic |
| logic_slack_slow | 0.272 ns | at least 0 | ss, 100 C, 1.6 V library, 5% derate | routed logic |
| logic_slack_fast | 0.118 ns | at least 0 | ff, -40 C, 1.95 V library, 5% derate | routed logic |

The ideal 8-bit quantiser gives 48.99 dB on the 64-sample record of `adc_sine`. The model's block runs give
the parameters in the table below at each corner without mismatch (run of `make sweeps`, which calls the model
bench). The gain of each set is its closed-loop gain at the end of amplify on a near-Nyquist sine, read 0.5 ns
before the next stage samples, with the tracking of its input switches in a separate skew term.

| Corner | Set A gain | Set B gain | Stages 2 to 6 gain | Model SNDR | Model SNDR, noise off | adc_sine |
|---|---|---|---|---|---|---|
| tt | 1.9915 | 1.9911 | 1.9932 | 48.45 dB | 49.31 dB | 49.37 dB |
| ss_cold | 1.9685 | 1.9963 | 1.9926 | 47.51 dB | 48.75 dB | 48.21 dB |
| ss_hot | 1.9844 | 1.9925 | 1.9896 | 48.13 dB | 47.59 dB | 47.77 dB |
| ff_hot | 1.9936 | 1.9904 | 1.9895 | 47.65 dB | 48.26 dB | 48.80 dB |

The set A fit at ss_cold leaves 1.27 mV rms against 0.19 mV for set B, and its cause is open (section 14). On
the model, the SNDR at -1 dBFS stays between 47.7 dB and 48.6 dB from near DC to 1.5 fs at tt, ss_hot and
ff_hot, and between 46.2 dB and 47.6 dB at ss_cold. The DNL from a sine histogram lies within -0.42 LSB and
+0.15 LSB with no missing code, and the INL within 0.93 LSB (Model sweeps, section 3). A Monte Carlo of 100 seeds
on the model at ss_cold, with 0.11% of spread on every stage gain and DAC step and 16.5 mV on every comparator
threshold (more than the 12.3 mV that the model's comparator runs read in CI), gives 47.21 dB on average and
45.58 dB at worst, with 2 seeds below 46 dB (section 14).

## 5. Power

The converter draws 4.25 mW at tt while converting the -1 dBFS sine (adc_sine, CI, extracted), and the same
bench reads the power below at the other corners. The reference buffers' bias is not trimmed, so their share
follows the corner (section 9).

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| supply power, converting | 4.25 mW | 3.00 mW | 3.94 mW | 6.25 mW |

The table below splits the power at tt by block group, from `make power` (bench power_blocks, periods 8 to 14,
mid-scale DC input, capshare and opamp1 extracted, every other block from its schematic). Each group has its own
supply source. The logic runs in d_cosim and draws no supply current in simulation, so it is not in the table.

| Group    | Power (mW) |
|----------|------------|
| capshare | 0.0417     |
| opamp1   | 1.2426     |
| subadc1  | 0.0015     |
| mdac     | 0.0019     |
| opamp2   | 1.3005     |
| subadcs  | 0.0074     |
| flash    | 0.0023     |
| bias     | 0.2318     |
| clock    | 0.0744     |
| refbuf   | 1.3408     |
| total    | 4.2448     |

## 6. Timing and latency

A sample is taken at the falling edge of the early phase-2 clock just after a clk rising edge, 1.2 ns after
it at tt. The code of that sample is written on the clk rising edge 5 periods later and holds for one period,
so it can be read on the following rising edge. After reset or pd is released, the synchroniser releases the
logic on the second rising clk edge, and valid rises with the first code whose sample was taken after that
release. After a release of pd, valid does not mark settled codes: the bias, the opamps and the references are
still settling when it rises, codes come within 1 LSB of their settled value only from the wake time of section 7
(at most 2 us), and the codes before it must be discarded. The logic meets its timing with positive slack at both
library corners of the flow (section 4).

| Parameter | Value |
|---|---|
| latency, sampling edge to code | 5 clock periods |
| code hold | 1 clock period |
| phase gap of the non-overlapping phases | 2 ns |
| reset and pd synchroniser | 2 rising clk edges |

## 7. Power-down and wake

With pd high, the bias, the opamps, the reference buffers and the phases are off, every CMFB capacitor is held
at its refresh targets so that the loops restart from their working charge, and vrefp, vrefn and vcm are clamped
to vss. The wake time from the release of pd to the first valid code within 1 LSB of its settled value is 1.36
us to 1.76 us at the four corners (adc_ramp, CI, extracted, from the clamped references), against 2 us. The valid
flag rises before then, and the codes that come before the wake time are not settled and must be discarded. The
references alone reach 1 mV of their final values 0.61 us to 0.83 us after release (refbuf, section 9), and the
bias reaches 2% of its final current 0.37 us to 0.64 us after release (bias_startup, schematic).

The supply current in power-down with the clock running reads 23.2 uA at ff_hot in adc_ramp, which starts in
power-down from its operating point, and misses the 10 uA stretch row. After a conversion the current is far
higher and decays over microseconds (section 8).

## 8. Power-down current by block

Bench pd_blocks measures the power-down current as it is met after a conversion. The analog blocks are built as in
the top level, but each block group has a separate supply source, whose branch current is read. The converter is
reset for the first two periods and converts a mid-scale DC input at the middle trim code, and pd rises 20 ns into
the sixth period with the clock running. The current of each group is averaged over periods 8 to 12, which is
0.28 us to 0.68 us after pd rises, and over each half of that window. The logic is left out because it runs in
d_cosim, whose bridges draw no supply current, and the bandgap, clock and trim sources lie outside every group.

The current of each group at ff_hot is given in the table below, from `make power` (bench pd_blocks through
`signoff sim signoff/datasheet/datasheet.toml`, capshare and opamp1 from their extracted layouts, every other
block from its schematic).

| Group                              | Periods 8 to 12 (uA) | 8 to 10 (uA) | 10 to 12 (uA) |
|------------------------------------|----------------------|--------------|---------------|
| capshare (sampling sets, switches) | 3.91                 | 3.92         | 3.89          |
| opamp1                             | 289.72               | 311.82       | 267.62        |
| subadc1 (stage-1 sub-ADC)          | 1.29                 | 1.29         | 1.29          |
| mdac (stages 2 to 6)               | 4.14                 | 4.16         | 4.12          |
| opamp2 (stages 2 to 6)             | 10.30                | 12.65        | 7.95          |
| subadcs (stages 2 to 6)            | 6.28                 | 6.28         | 6.27          |
| flash                              | 1.20                 | 1.20         | 1.19          |
| bias                               | 0.23                 | 0.24         | 0.22          |
| clock (generator, hold gates)      | 1.62                 | 1.68         | 1.56          |
| refbuf                             | 10.77                | 14.26        | 7.29          |
| total                              | 329.46               | 357.51       | 301.41        |

The total is far above the figure of section 7, which adc_ramp reads in a power-down that begins at its operating
point rather than after a conversion. opamp1 draws 88% of it and is still falling at the end of the window (by 14%
from one half to the next), so its share takes microseconds to decay. Its CMFB preset passes vbp to cmc through an
nfet, which lifts cmc towards vdd only in weak inversion. The refbuf share halves and the opamp2 share falls by
more than a third between the two halves. The reference buffer alone, started in power-down, reads 2.36 uA at
ff_hot (section 9), so its share here is still decaying after the turn-off.

## 9. Reference buffer

The references are made on chip from vbg. A ladder of 13 equal res_high_po units of 5 kohm runs from vss, and a
loop opamp drives the ladder's pfet pass device so that tap 12 equals vbg, which sets 20 uA in the ladder at tt.
Taps 5, 9 and 13 give vrefn, vcm and vrefp at 5/12, 9/12 and 13/12 of vbg (0.5 V, 0.9 V and 1.3 V). Because the
units are equal, the ratios hold over the resistor corners, and Vref follows 2/3 of vbg. vbg drives only a gate of
the loop opamp.

Each level is driven by a two-stage buffer with a 45 uA first stage, a 170 uA output stage and a 4 pF Miller
capacitor behind an 11 kohm nulling resistor. The vrefp and vcm buffers have an nfet input pair and a pfet output
device, and the vrefn buffer has a pfet input pair and an nfet output device for its 0.5 V level. Every output
carries about 57 pF of decoupling at tt (a cap_mim_m3_2 stacked over a cap_mim_m3_1, 119 um square, 50.5 pF at the
low capacitor corner), which lies inside the buffer's loop and supplies the charge of each stage-1 DAC step. From
each output a res_high_po resistor of about 10 kohm leads to its pin. The buffers take their bias from a separate
resistor rather than from the constant-gm core, so that they start at the release of pd without waiting for the
core. That bias is (vdd - Vsg)/R and is not trimmed, so the power of the buffer follows the corner. A
resistor from a diode has no zero-current state, so the buffer needs no start-up circuit and has no start-up
row.

In power-down the bias resistor is cut, the pass device and every output device are turned off, and an nfet on
each output clamps vrefp, vrefn and vcm to vss. The clamps define the power-down state against the current that
the off opamps leak into vcm through their CMFB presets, and every wake starts from that state. The ladder, the
buffers, their bias and the power-down devices take 40 transistors.

The buffer is specified with vbg at 1.2 V through about 10 kohm and with at most 10 pF on each of the observation
pins vrefp, vrefn and vcm. No external decoupling may be connected, because a large capacitor on a pin would take
tens of microseconds to charge after power-down and would lower its buffer's crossover by orders of magnitude. At
test, V(itest) is read against the tester's own precision 0.8 V and not against the on-chip Vref, whose tolerance
would add to the trim error (section 11).

The table below gives the figures of the buffer at each corner from one run,
`signoff sim signoff/alecs.toml refbuf refbuf_loops --corner tt,ss_cold,ss_hot,ff_hot`, of the buffer's schematic
with vbg through 10 kohm and 10 pF on each observation pin. The limits are project rows, judged at every corner
unless the limit names one.

| Row                     | Figure                                 | Limit             | tt     | ss_cold | ss_hot | ff_hot |
|-------------------------|----------------------------------------|-------------------|--------|---------|--------|--------|
| refbuf_span             | vrefp - vrefn against 0.8 V, error (%) | at most 1         | 0.096  | 0.007   | 0.067  | 0.296  |
| refbuf_cm               | vcm against 0.9 V, error (mV)          | at most 20        | 0.18   | 0.15    | 0.79   | 1.86   |
| refbuf_power            | power (mW)                             | at most 1.5, tt   | 1.340  | 0.950   | 1.074  | 1.831  |
| refbuf_pd_current       | power-down current (uA)                | at most 3, ff_hot | 0.0020 | 0.00006 | 0.085  | 2.36   |
| refbuf_wake             | wake (us)                              | at most 1         | 0.63   | 0.83    | 0.83   | 0.61   |
| refbuf_ladder_stability | phase margin, ladder loop (deg)        | at least 60       | 81.5   | 90.9    | 82.7   | 75.1   |
| refbuf_refp_stability   | phase margin, vrefp buffer (deg)       | at least 60       | 79.6   | 82.2    | 82.4   | 78.0   |
| refbuf_refn_stability   | phase margin, vrefn buffer (deg)       | at least 60       | 102.6  | 103.1   | 100.2  | 100.7  |
| refbuf_cm_stability     | phase margin, vcm buffer (deg)         | at least 60       | 79.4   | 81.6    | 81.9   | 78.0   |

The power-down current is the buffer's supply current over the 200 ns before pd is released. The wake runs from
the release to the last instant at which vrefp, vrefn or vcm lies more than 1 mV from its final value. Each margin
is taken with both of Middlebrook's injections at a break in its loop, with the decoupling, the series resistor
and the pin load in place, and the loops cross over between 3.2 MHz and 7.9 MHz. The power row is judged at tt
only, and at the other corners the power follows the untrimmed bias.

## 10. Sub-sampling mode

An input in the second Nyquist zone, from fs/2 to fs, is converted at 10 MS/s to its alias, and the front end
needs no setting of its own for it. There is no sample-and-hold amplifier, because the sets of the stage-1 MDAC
take the sample themselves (capacitor sharing). One master switch a side, at vcm, opens on the falling edge of pm
and sets the sampling instant of both sets, so the instant does not depend on the input and is the same for set A
and set B. The stage-1 sub-ADC samples the input on the input capacitors of its comparators on the same early
phase-2 edge. A difference between its instant and that of the master switch moves only the sub-ADC decision,
which the redundancy of the 1.5-bit stage tolerates.

The mode is limited by the tracking bandwidth of the input network, made of the 50 ohm source, a bootstrapped
switch and 400 fF a side. Bench tracking_bandwidth holds the phases so that one set tracks, applies ten 4 mV tones
from 50 MHz to 3 GHz through 50 ohm a side, and reads each tone across the set's capacitors. Its row asks for at
least 50 MHz (5 fs) at every corner, so that the phase lag at fs stays linear and equal for both sets. The
bandwidth and delay of each set are given in the table below, from
`signoff sim signoff/alecs.toml tracking_bandwidth --corner tt,ss_cold,ss_hot,ff_hot` (capshare and opamp1 from
their extracted layouts, the stage-1 sub-ADC from its schematic).

| Corner  | Set A bandwidth (MHz) | Set B bandwidth (MHz) | Set A delay (ps) | Skew, A less B (ps) |
|---------|-----------------------|-----------------------|------------------|---------------------|
| tt      | 664.08                | 664.16                | 233.33           | 0.034               |
| ss_cold | 171.57                | 171.57                | 760.54           | 0.025               |
| ss_hot  | 256.66                | 256.68                | 566.80           | 0.048               |
| ff_hot  | 868.39                | 868.49                | 184.01           | 0.022               |

The transistor SNDR of the whole converter at 43/64 fs (6.72 MHz, alias at 21/64 fs) and -1 dBFS is the
subsample_sndr row of bench adc_subsample, at tt and ss_cold, and its figures are in section 4. The model's SNDR
and SFDR from near DC to 1.5 fs at every corner are tabled in Model sweeps, section 1, and plotted in section 13.
The model leaves out the amplitude loss of the tracking network, which is small because the slowest bandwidth
above is more than ten times 1.5 fs. No transistor run or model run carries clock jitter, so these figures hold
for an ideal clock.

## 11. Trim

The stage-1 bias current is trimmed once at test, at 27 C and 1.8 V. Its copy on itest flows into a 40.0 kohm,
0.1% resistor on the tester board, so that V(itest) is 0.8 V at the 20 uA target. The procedure steps trim[3:0]
from 0 to 15, reads V(itest) at each code against the tester's own precision 0.8 V, and keeps the code whose
ratio is nearest to 1, the lower code on a tie. The on-chip Vref is not used for the reading, because its 1%
tolerance would add to the trim error of the 5% row. The readings file has one line per code, the code and
V(itest) in volts, with `#` starting a comment:

```
    python3 -m model.trim --readings tests/cases/trim_readings_good.txt
    picked code 0110 (6), V(itest)/0.8 V 0.9920
    predicted ib_s1 19.840 uA (20 uA times the ratio, from the 1:1 itest mirror; a prediction, not a reading)
```

A missing, repeated or out-of-range code, a reading that is not a positive number, or a line with other than
two fields stops the procedure with an error. The same pick runs in the trim bench of sign-off, whose deck steps
the 16 codes, picks the code itself and then reads ib_s1 at that code and at the middle code. Over the 72 runs
of CI (schematic, 27 C, 8 mismatch samples at each corner and supply) the 16 codes reached 22% to 45% below and
15% to 62% above the target, which covered the untrimmed error at the middle code with at least 14.5% to spare.
The untrimmed error reaches 23.5%, the trimmed error is at most 2.93%, and the trimmed current rises by 28.6% to
35.5% from -40 C to 125 C (trim_drift, printed with no limit).

## 12. Area

The table below gives the area of each part and how it was found. The drawn front end is from its layout, the
logic from its routed flow, and the rest is an estimate from the schematic (`make area`): the drawn area of
every kit device, times a routing factor of 2.5 for transistor blocks and 1.2 for capacitor arrays, which gives
2.24 for the stage cell and 1.44 for the reference buffer with its decoupling. The drawn blocks show how rough
that is. The same rule gives 0.61 times the drawn area of opamp1 and 8.59 times that of capshare, whose switches
are each drawn in their own guard ring between routing channels.

| Part | Area | Source |
|---|---|---|
| capshare | 29,223 um^2 (198.8 um x 147.0 um) | layout |
| opamp1 | 3,168 um^2 (49.4 um x 64.1 um) | layout |
| logic | 6,400 um^2 die (80 um x 80 um), 2,083 um^2 of 119 cells | OpenROAD flow, sky130hd |
| stages 2 to 6 | 17,984 um^2 | estimate |
| stage-1 sub-ADC and flash | 1,946 um^2 | estimate |
| bias | 6,381 um^2 | estimate |
| clock generator and hold gates | 1,529 um^2 | estimate |
| reference buffer, with 3 x 57 pF of decoupling (54,464 um^2) | 80,622 um^2 | estimate |
| total | about 147,300 um^2 | sum |

Applying the drawn blocks' own ratios to the undrawn ones instead raises the estimate of the undrawn parts
from 108,500 um^2 to 149,600 um^2, so the macro should be planned at up to 190,000 um^2 until every block is
drawn. Each decoupling capacitor is a cap_mim_m3_2 stacked over a cap_mim_m3_1, so its estimate counts the
plate area once.

## 13. Plots

The spectrum of the 64 codes of `adc_sine` at tt (transistors, extracted front end, the codes of the CI run
drawn by `python3 -m model.spectrum`, the script of `make spectrum`):

![adc_sine spectrum](spectrum_adc_sine.png)

Model SNDR at -1 dBFS against input frequency at each corner, noise on (run of `make sweeps`):

![model SNDR against frequency](model_sndr_frequency.png)

Model DNL and INL from a sine histogram at the corner with the largest DNL (run of `make sweeps`):

![model DNL and INL](model_inl_dnl.png)

The drawn front end (`make views`):

![capshare layout](layout_capshare.png)
![opamp1 layout](layout_opamp1.png)

## 14. Open items

Every binding row is met. The stretch rows and the items below are not, and CI prints every one of them, the
items of `signoff/pending` among them.

| Item | State |
|---|---|
| pd_current (stretch) | 23.2 uA at ff_hot against 10 uA; 329 uA after a conversion (section 8) |
| opamp1 after power-down (pending) | its CMFB preset lifts cmc towards vdd only in weak inversion, so its current decays over microseconds |
| sndr_model_stretch (stretch) | 46.33 dB at worst against 48 dB |
| set A fit at ss_cold (pending) | set A gain 1.9685 with 1.27 mV rms of fit residual without mismatch, 1.953 and 1.76 mV at mismatch sample 2 |
| stage_gain_error (own, printed) | 0.23% to 0.61% against 0.3% |
| model Monte Carlo at ss_cold | 2 of 100 seeds below 46 dB (model only, Model sweeps, section 4) |
| sign-off CPU (pending) | 251.3 to 339.5 CPU minutes and 44.5 to 54.0 minutes on 8 cores in the two clean-clone runs of this front end, against 160 and 30 (README, section 3) |

## 15. Runs

The runs behind the figures of this datasheet are listed in the table below. The CI run is the clean-clone run of
`.ci/run` on commit ccdf71a, which ended SIGNOFF PASS for both configurations. Every other run in the table was
made on the circuits of that commit, except `make mismatch`, which was last run on commit 4560de3, before the
input bootstraps were redesigned.

| Run | What it made |
|---|---|
| CI | every row of section 4, the input range of section 3 (bootstrap_stress), the power at every corner of section 5, the trim figures of section 11, the codes of the spectrum plot |
| `make sweeps` | model parameters at each corner, SNDR and SFDR against frequency and amplitude, linearity, Monte Carlo (doc/model_sweeps.md) |
| `make power` | power and power-down current by block group (sections 5 and 8) |
| `signoff sim signoff/alecs.toml refbuf refbuf_loops --corner tt,ss_cold,ss_hot,ff_hot` | the reference buffer's figures of section 9 |
| `signoff sim signoff/alecs.toml tracking_bandwidth --corner tt,ss_cold,ss_hot,ff_hot` | the tracking bandwidth of section 10 |
| `make area` | area estimate of the undrawn blocks |
| `make crossings` | block benches at the range crossings (doc/crossings.md) |
| `make mismatch` | block benches over mismatch (doc/mismatch.md), on commit 4560de3 |
