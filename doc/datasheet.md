# ALECS datasheet

8-bit, 10 MS/s pipeline ADC hard macro on SKY130, 1.8 V

## 1. Description

ALECS converts a 1.6 Vpp differential input around 0.9 V into an 8-bit code at 10 MS/s. It is made for the
receive path of an ultrasonic flow meter, which wakes it for each echo burst and powers it down between bursts.
There is no sample-and-hold amplifier. Two sets of sampling capacitors (A and B) take turns as the sampling
capacitors of the first 1.5-bit multiplying DAC: while one set tracks the input, the other holds its charge for
the stage-1 sub-ADC and is then amplified without being sampled again. Five scaled 1.5-bit stages and a 2-bit
flash follow, and the raw decisions are retimed and corrected in logic. The output code appears 5 clock
periods after its sampling edge.

```
    vinp/vinn --> capshare (set A | set B) --> opamp1 --> stage 2 --> ... --> stage 6 --> flash
                       ^                                    | 2 bits        | 2 bits     | 2 bits
                  subadc (stage 1) -- 2 bits ---------------+---------------+------------+--> logic --> code[7:0], valid
    clk, pd, reset --> clockgen --> phases to every stage
    trim[3:0] --> bias (constant-gm core, 4-bit DAC) --> every opamp, itest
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
| vrefp, vrefn, vcm | analog input | references, 1.3 V, 0.5 V and 0.9 V, decoupled on chip with 20 pF each |
| clk | input | sampling clock, 10 MHz, 50% duty cycle |
| pd | input | power-down, active high; bias, opamps and phases off |
| reset | input | reset of the logic; the phases stop and the CMFB capacitors are preset |
| trim0 to trim3 | input | static bias trim code, trim3 the MSB, held by the chip through reset and power-down |
| itest | analog output | 1:1 copy of the stage-1 bias current, for the trim at test |
| code7 to code0 | output | output code, offset binary, code 128 at zero differential input |
| valid | output | high while the code belongs to a sample taken after the pipeline has flushed |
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
| input range for the specified SNDR | | | 1.43 (-1 dBFS) | Vpp differential |
| full scale, codes 0 to 255 | | 1.6 | | Vpp differential |
| input source resistance, each side | | 50 | | ohm |
| vrefp, vrefn, vcm source resistance | | 50 | | ohm |
| itest load for trim | | 40.0, 0.1% | | kohm |

The stage 2 to 6 opamp keeps its gain over the residue of a -1 dBFS input, but not at the ends of the full
scale (Design review, section 1). Inputs between -1 dBFS and full scale, and beyond it, are converted within
1 LSB of an ideal clipped quantiser (overrange row, a sine 2 dB over full scale).

## 4. Performance

The table below lists every row of the specification and every row that the project added (marked own),
with the figure, the corners it was taken at, and its source. Unless the column says otherwise, the figures
are from the CI run named in section 12.

| Row | Figure | Limit | Corners | Source |
|---|---|---|---|---|
| sndr_model | 46.80 dB to 49.24 dB | at least 46 dB | all four, 3 mismatch samples each | model from extracted block runs, with noise |
| sndr_model_stretch | 46.80 dB, missed at 4 of 12 runs | at least 48 dB (stretch) | all four, 3 samples | model |
| model_noiseless | 49.10 dB | at least 47 dB | tt | model, noise off, adc_sine stimulus |
| model agreement (goal) | 0.75 dB | at most 1.5 dB | tt | model against adc_sine |
| sine_sndr | 48.35 dB | at least 47 dB | tt | extracted |
| sine_sndr_corners (own) | 47.96 dB to 49.03 dB | at least 46 dB | all four | extracted |
| overrange (own) | 1 LSB | at most 1 LSB | tt, ss_cold | extracted |
| ramp_linearity | 0 LSB | at most 1 LSB | all four | extracted |
| wake | 1.26 us to 1.46 us | at most 2 us | all four | extracted |
| power | 2.91 mW | at most 14 mW | tt | extracted |
| pd_current | 27.4 uA, missed | at most 10 uA (stretch) | ff_hot | extracted |
| opamp1_gain | 62.77 dB to 64.01 dB | at least 60 dB | all four | extracted |
| opamp1_stability | 77.3 deg to 88.6 deg | at least 60 deg | all four | extracted |
| opamp1_cm_stability | 90.0 deg to 94.7 deg | at least 45 deg | all four | extracted |
| opamp2_stability | 88.0 deg to 103.7 deg | at least 60 deg | all four | schematic |
| opamp2_cm_stability | 88.8 deg to 91.6 deg | at least 45 deg | all four | schematic |
| settling | 0.071 mV, 0.028 mV | at most 2 mV | ss_cold, ss_hot | extracted |
| frontend_settling | 0.016 mV, 0.21 mV | at most 2 mV | ss_cold, ss_hot | extracted, front end alone |
| noise | 0.347 mV to 0.356 mV rms | at most 0.6 mV rms | all four at 125 C | estimate from .noise and kT/C |
| bias_startup | 0.37 us to 0.64 us | at most 1 us | all four | schematic |
| bias_trim | 2.93%, worst of 72 runs | at most 5% | tt, ss_hot, ff_hot at 27 C, 1.7 V to 1.9 V, 8 samples | schematic |
| trim_spread | up to 23.5% | at most 30% (stretch) | as bias_trim | schematic |
| trim_drift | 28.6% to 35.5% | printed | as bias_trim | schematic |
| trim_range (own) | 4 codes or more | at least 2 codes | as bias_trim | schematic |
| stage_gain_error (own) | 0.23% to 0.58%, missed | at most 0.3% (printed) | all four | schematic |
| comparator_decisions (own) | 0 | 0 | all four | schematic |
| thresholds (own, five rows) | within 0.53 mV of nominal | within 5 mV | all four | schematic |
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
| tt | 1.9955 | 1.9912 | 1.9941 | 47.41 dB | 49.10 dB | 48.35 dB |
| ss_cold | 1.9988 | 1.9933 | 1.9944 | 48.03 dB | 49.27 dB | 49.03 dB |
| ss_hot | 1.9935 | 1.9911 | 1.9912 | 49.12 dB | 47.95 dB | 48.43 dB |
| ff_hot | 1.9924 | 1.9913 | 1.9904 | 46.89 dB | 48.33 dB | 47.96 dB |

On the model, the SNDR at -1 dBFS stays between 47.4 dB and 48.5 dB from 0.01 fs to 0.5 fs at every corner, the
DNL from a sine histogram lies within -0.33 LSB and +0.10 LSB with no missing code, and the INL within 0.63 LSB
(doc/model_sweeps.md). A Monte Carlo of 100 seeds on the model at ff_hot, with 0.11% of spread on every stage gain and
DAC step and 16.5 mV on every comparator threshold (more than the 10.7 mV that the model's comparator runs
read), gives 46.78 dB on average and 44.80 dB at worst, with 6 seeds below 46 dB (section 11).

## 5. Power

The converter draws 2.91 mW at tt while converting the -1 dBFS sine (adc_sine, CI, extracted). The table
below splits the power by block group from `make power` (bench power_blocks at tt, extracted front end, the
other blocks from their schematics, mid-scale DC input). The logic runs in d_cosim and draws no supply current in
simulation, so it is not in the table.

| Group | Power |
|---|---|
| stage 1 (capshare, opamp1, stage-1 sub-ADC) | 1.284 mW |
| stages 2 to 6 and the flash | 1.312 mW |
| bias | 0.232 mW |
| clock generator | 0.073 mW |
| total | 2.901 mW |

## 6. Timing and latency

A sample is taken at the falling edge of the early phase-2 clock just after a clk rising edge, 1.2 ns after
it at tt. The code of that sample is written on the clk rising edge 5 periods later and holds for one period,
so it can be read on the following rising edge. After reset or pd is released, the synchroniser releases the
logic on the second rising clk edge, and valid rises with the first code whose sample was taken after that
release. The logic meets its timing with positive slack at both library corners of the flow (section 4).

| Parameter | Value |
|---|---|
| latency, sampling edge to code | 5 clock periods |
| code hold | 1 clock period |
| phase gap of the non-overlapping phases | 2 ns |
| reset and pd synchroniser | 2 rising clk edges |

## 7. Power-down and wake

With pd high, the bias, the opamps and the phases are off, and every CMFB capacitor is held at its refresh
targets so that the loops restart from their working charge. The wake time from the release of pd to the first
valid code within 1 LSB of its settled value is 1.26 us to 1.46 us at the four corners (adc_ramp, CI,
extracted), against 2 us. The supply current in power-down with the clock running is 27.4 uA at ff_hot, which
misses the 10 uA stretch row. The bias reaches 2% of its final current 0.37 us to 0.64 us after release
(bias_startup, schematic).

## 8. Trim

The stage-1 bias current is trimmed once at test, at 27 C and 1.8 V. Its copy on itest flows into a 40.0 kohm,
0.1% resistor on the tester board, so that V(itest) equals Vref (0.8 V) at the 20 uA target. The procedure
steps trim[3:0] from 0 to 15, reads V(itest) at each code, and keeps the code whose V(itest)/Vref is nearest
to 1, the lower code on a tie. The readings file has one line per code, the code and V(itest) in volts, with
`#` starting a comment:

```
    python3 -m model.trim --readings readings.txt
    picked code 0110 (6), V(itest)/Vref 0.9920
    predicted ib_s1 19.840 uA (20 uA times the ratio, from the 1:1 itest mirror; a prediction, not a reading)
```

A missing, repeated or out-of-range code, a reading that is not a positive number, or a line with other than
two fields stops the procedure with an error. The same pick runs in the trim bench of sign-off. In a run of
`signoff sim signoff/alecs.toml trim --corner tt,ss_hot,ff_hot --samples 2` (schematic, 27 C, every supply) the
16 codes reached 22% to 44% below and 16% to 61% above the target, which covered the untrimmed error at the
middle code with at least 15.5% to spare. Over the 72 runs of CI (8 mismatch samples at each corner and supply)
the untrimmed error reaches 23.5%, the trimmed error is at most 2.93%, and the trimmed current rises by 28.6% to
35.5% from -40 C to 125 C (trim_drift, printed with no limit).

## 9. Area

The table below gives the area of each part and how it was found. The drawn front end is from its layout, the
logic from its routed flow, and the rest is an estimate from the schematic (`make area`): the drawn area of
every kit device, times a routing factor of 2.5 for transistor blocks and 1.2 for capacitor arrays. The drawn
blocks show how rough that is. The same rule gives 0.61 times the drawn area of opamp1 and 7.25 times that of
capshare, whose switches are each drawn in their own guard ring between routing channels.

| Part | Area | Source |
|---|---|---|
| capshare | 23,086 um^2 (161.5 um x 143.0 um) | layout |
| opamp1 | 3,168 um^2 (49.4 um x 64.1 um) | layout |
| logic | 6,400 um^2 die (80 um x 80 um), 2,083 um^2 of 119 cells | OpenROAD flow, sky130hd |
| stages 2 to 6 | 17,984 um^2 | estimate |
| stage-1 sub-ADC and flash | 1,946 um^2 | estimate |
| bias | 6,381 um^2 | estimate |
| clock generator | 1,510 um^2 | estimate |
| reference decoupling, 3 x 20 pF | 38,938 um^2 | estimate |
| total | about 99,400 um^2 | sum |

Applying the drawn blocks' own ratios to the undrawn ones instead raises the estimate of the undrawn parts
from 66,800 um^2 to 106,100 um^2, so the macro should be planned at up to 140,000 um^2 until every block is
drawn. The three decoupling capacitors are 100 um squares in the schematic, larger than the kit generator's
largest MIM, and are counted as arrays of 25 um units.

## 10. Plots

The spectrum of the 64 codes of `adc_sine` at tt (transistors, extracted front end, run of `make spectrum`):

![adc_sine spectrum](spectrum_adc_sine.png)

Model SNDR at -1 dBFS against input frequency at each corner, noise on (run of `make sweeps`):

![model SNDR against frequency](model_sndr_frequency.png)

Model DNL and INL from a sine histogram at the corner with the largest DNL (run of `make sweeps`):

![model DNL and INL](model_inl_dnl.png)

The drawn front end (`make views`):

![capshare layout](layout_capshare.png)
![opamp1 layout](layout_opamp1.png)

## 11. Open items

Every binding row is met. The stretch rows and the figures below are not, and are printed by every CI run.
The reference buffer and the sub-sampling mode are later work, and stand in `signoff/pending`.

| Item | State |
|---|---|
| pd_current (stretch) | 27.4 uA at ff_hot against 10 uA |
| sndr_model_stretch (stretch) | 46.80 dB at worst against 48 dB |
| stage_gain_error (own, printed) | 0.23% to 0.58% against 0.3% |
| model Monte Carlo at ff_hot | 6 of 100 seeds below 46 dB (model only, doc/model_sweeps.md) |

## 12. Runs

| Run | What it made |
|---|---|
| CI | `.ci/run` on a clean clone: every row of section 4 but the model sweeps |
| `make sweeps` | model parameters at each corner, SNDR and SFDR against frequency and amplitude, linearity, Monte Carlo (doc/model_sweeps.md) |
| `make power` | power by block group |
| `make area` | area estimate of the undrawn blocks |
| `make spectrum` | spectrum plot of adc_sine at tt |
| `make crossings`, `make mismatch` | block benches at the range crossings and over mismatch (doc/crossings.md, doc/mismatch.md) |
