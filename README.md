# ALECS

ALECS is an 8-bit, 10 MS/s pipeline ADC hard macro on SKY130 at 1.8 V, made for the receive path of an
ultrasonic flow meter. It takes a 1.6 Vpp differential input around Vcm = 0.9 V, with references Vrefp = 1.3 V
and Vrefn = 0.5 V, and delivers code[7:0] with a valid flag. It has no sample-and-hold amplifier. Two sets of
sampling capacitors take turns as the capacitors of the first multiplying DAC, so that one set tracks the input
while the other holds its sample for the stage-1 sub-ADC and is then amplified without being sampled again. One
master switch sets the sampling instant of both sets. Five scaled 1.5-bit stages and a 2-bit flash follow, and
the raw decisions are retimed and corrected in SystemVerilog.

```
    make sine     # build the logic and convert the -1 dBFS sine at the typical corner
    make test     # unit tests, then the sign-off of every configuration (the command CI runs)
```

Both commands need the tools listed in section 4. `make sine` draws the front end, installs the Python
packages of `requirements.txt` and runs `signoff sim signoff/alecs.toml adc_sine --corner tt`.

## 1. Block diagram

The converter is built from the blocks below, one SPICE subcircuit a file in `circuit/`.

```
    vinp/vinn --> capshare (set A | set B) --> opamp1 --> stage 2 --> ... --> stage 6 --> flash
                       ^                                    | 2 bits        | 2 bits     | 2 bits
                  subadc (stage 1) -- 2 bits ---------------+---------------+------------+--> logic --> code[7:0], valid
    clk, pd, reset --> clockgen --> phases to every stage
    trim[3:0] --> bias (constant-gm core, 4-bit DAC) --> every opamp, itest
```

| Block | Contents |
|---|---|
| capshare | sets A and B, 400 fF a side each, bootstrapped input switches, master, select, flip and DAC switches |
| opamp1 | folded cascode with cross-coupled load, common-source second stage, Miller compensation, switched-capacitor CMFB |
| mdac, opamp2 | flip-around MDAC of stages 2 to 6 and its telescopic opamp |
| comparator | StrongARM latch with charge-distribution threshold, Cref/Cin as a parameter |
| bias | constant-gm core on res_high_po with start-up, 4-bit current DAC, cascode mirrors, test output |
| clockgen | non-overlapping phases with early edges, ping-pong bit, drivers, power-down gating |
| logic | retime, digital error correction, pd and reset synchronisers, valid |

## 2. Pins

The macro's pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential analog input, 1.6 Vpp full scale around Vcm |
| vrefp, vrefn, vcm | input | references, 1.3 V, 0.5 V and 0.9 V, decoupled on chip with 20 pF each |
| clk | input | 10 MHz sampling clock |
| pd | input | power-down, high active; bias, opamps and clocks are off |
| reset | input | synchronous reset of the logic; the phases stop and the CMFB capacitors are preset |
| trim0 to trim3 | input | static bias trim code (trim3 is the MSB), held by the chip through reset and power-down |
| itest | output | 1:1 copy of the stage-1 bias current, 0.8 V into an external 40.0 kohm at target |
| code7 to code0 | output | output code, 5 periods after its sampling edge |
| valid | output | high when the code belongs to a sample taken after the pipeline has flushed |
| vdd, vss | supply | 1.8 V (1.7 V to 1.9 V) |

## 3. Results

Every figure below names the bench and corner that made it. Unless the table says otherwise it comes from
`signoff run` of `make test` on the final commit, with capshare and opamp1 simulated from their extracted
layouts (Magic, capacitance only) and every other block from its schematic, with junction areas and estimated
wire loads. The noise figure is an estimate from .noise of each amplify network plus kT/C. Model figures come
from the behavioural model, whose parameters the model bench takes from transistor runs at the same corner.

| Row | Figure | Limit | Bench, corner |
|---|---|---|---|
| sine_sndr | 48.35 dB | at least 47 dB | adc_sine, tt |
| sine_sndr_corners (own) | 47.96 dB to 49.03 dB | at least 46 dB | adc_sine, all four corners |
| overrange (own) | 1 LSB | at most 1 LSB | adc_overrange, tt and ss_cold |
| power | 2.91 mW | at most 14 mW | adc_sine, tt |
| wake | 1.26 us to 1.46 us | at most 2 us | adc_ramp, all four corners |
| ramp_linearity | 0 LSB | at most 1 LSB | adc_ramp, all four corners |
| pd_current | 27.4 uA, missed | at most 10 uA (stretch) | adc_ramp, ff_hot |
| opamp1_gain | 62.77 dB to 64.01 dB | at least 60 dB | opamp1_loop, all four corners |
| opamp1_stability | 77.3 deg to 88.6 deg | at least 60 deg | opamp1_loop, all four corners |
| opamp1_cm_stability | 90.0 deg to 94.7 deg | at least 45 deg | opamp1_loop, all four corners |
| opamp2_stability | 88.0 deg to 103.7 deg | at least 60 deg | opamp2_loop, all four corners (schematic) |
| opamp2_cm_stability | 88.8 deg to 91.6 deg | at least 45 deg | opamp2_loop, all four corners (schematic) |
| settling | 0.071 mV, 0.028 mV | at most 2 mV | stage1_settling, ss_cold and ss_hot |
| frontend_settling | 0.016 mV, 0.21 mV | at most 2 mV | frontend_settling, ss_cold and ss_hot (front end alone) |
| noise | 0.347 mV to 0.356 mV rms | at most 0.6 mV rms | noise, all four corners at 125 C (estimate) |
| bias_startup | 0.37 us to 0.64 us | at most 1 us | bias_startup, all four corners (schematic) |
| bias_trim | 2.93% worst of 72 runs | at most 5% | trim, tt, ss_hot, ff_hot (schematic) |
| trim_range (own) | 4 codes or more | at least 2 codes | trim, tt, ss_hot, ff_hot (schematic) |
| comparator_decisions (own) | 0 | 0 | comparator_flip, all four corners (schematic) |
| stage_gain_error (own) | 0.23% to 0.58%, missed | at most 0.3% (printed) | stage_gain, all four corners (schematic) |
| sndr_model | 46.80 dB to 49.24 dB | at least 46 dB | model, all four corners, 3 samples each (model) |
| sndr_model_stretch | 46.80 dB, missed at 4 of 12 | at least 48 dB (stretch) | model, as above (model) |
| model_noiseless | 49.10 dB | at least 47 dB (stretch) | model, tt (model, noise off) |
| model_agreement_db (goal) | 0.75 dB | at most 1.5 dB | model against adc_sine, tt |
| logic_bench | 0 failures | 0 | logic_bench, Icarus |
| logic_reset | 0 unknown bits | 0 | logic_bench, Icarus |
| logic_route | 0 violations | 0 | logic_flow, OpenROAD on sky130hd |
| logic_slack_slow | 0.272 ns | at least 0 | logic_flow, slow library with 5% derate |
| logic_slack_fast | 0.118 ns | at least 0 | logic_flow, fast library with 5% derate |

The comparator thresholds (own rows, within 5 mV of nominal) lie within 0.53 mV at every corner, and the
clock and logic checks report no failure. The ideal 8-bit quantiser gives 48.99 dB on the 64-sample record.
The sampling instant moves with the corner (0.7 ns earlier at ss_cold than at tt), so codes are compared with
the ideal quantiser at a fitted phase: `adc_overrange` fits it within 10 degrees of the stimulus phase.

Four planted faults are [[fault]] entries, each a patch that the run applies to a copy: a Miller capacitor of
opamp1 left floating in its layout script (caught by `opamp1_stability`), a missing unit capacitor in the stage
2 to 6 MDAC (caught by `sndr_model`, whose model falls to about 30 dB), a stage-1 delay line of the logic one
period short (caught by `logic_bench`), and a strap short in the capshare layout (caught by LVS in
`signoff/frontend.toml`). Every one was caught in the run above.

The drawn front end is signed off on its own by `signoff/frontend.toml` (SIGNOFF PASS): zero DRC errors in the
kit's KLayout deck and Magic's rules, an LVS match, and the planted layout fault caught by LVS. The table below
gives its layout figures from that run.

| Block | Area | Extracted wiring |
|---|---|---|
| capshare | 161.5 um x 143.0 um, 23,086 um^2 | 2,030 fF |
| opamp1 | 49.4 um x 64.1 um, 3,168 um^2 | 528 fF |

The stage-1 gain of each set was taken by `stage1_gain` at tt in the run of the drawn front end's landing
(DAC at the middle code, +-200 mV in, read inside the kick of the stage-2 sampling edge). The parasitics
across the sampling capacitors move the two sets apart by 0.3%.

| Netlist | Set A | Set B | A against B |
|---|---|---|---|
| schematic | 2.0104 | 2.0130 | -0.13% |
| extracted front end | 2.0056 | 2.0140 | -0.42% |

The whole-converter runs were timed with one ngspice thread each, at tt, several runs sharing the 8-core
machine, before the comparator gained four transistors (1,319 now). KLU gives the same 64 codes as Sparse 1.3
on adc_sine at tt (49.383 dB in both, on the schematic front end), so the converter runs use it; it is kept out
of .noise. The model bench was timed alone at tt on the same machine.

| Run | Solver, front end | Transistors | Simulated time | CPU minutes |
|---|---|---|---|---|
| adc_sine, tt | Sparse 1.3, schematic | 1,214 | 7.8 us | 33.6 |
| adc_ramp, tt | Sparse 1.3, schematic | 1,214 | 6.9 us | 26.5 |
| adc_sine, tt | KLU, extracted | 1,259 | 7.8 us | 12.5 |
| adc_ramp, tt | KLU, extracted | 1,259 | 6.9 us | 10.4 |
| adc_overrange, tt | KLU, extracted | 1,259 | 4.6 us | 7.5 |
| model, tt (block runs and model) | KLU for the front end | stage 1, stage 2, 15 comparators | 2.2 us and 18 short runs | 2.4 |

The converter holds 1,319 transistors against the plan's 1,200. The sign-off run of `make test` behind the
table above took 51 minutes of wall time on the 8-core machine, which other runs shared for part of it; the
model bench and its fault add 28 runs of about 2.5 CPU minutes each to what the converter runs already cost.

Two sweeps run outside CI and write their results to doc/. `make crossings` runs each block's shorter benches
at the crossings of the supply, temperature and passive ranges (doc/crossings.md). `make mismatch` runs
fixed-seed mismatch samples on the extracted front end (doc/mismatch.md). Every binding row holds at the
crossings, and only the printed stage_gain_error reads more there (1.01% at ff, 1.7 V, 125 C). Over 30 samples
at tt opamp1 keeps 62.7 dB to 65.0 dB of gain and 79.4 to 83.5 degrees of margin, and the comparators make 1 to
5 wrong decisions of 100 on the 3 mV inputs of `comparator_flip`, which their offset explains. Over 10 samples
at ss_cold the stage-1 settling error stays between 0.001 mV and 0.28 mV, and the set A against set B gain of
stage 1 spreads from -0.28% to -0.60% over 30 samples at tt. One of the 30 samples of `comparator_threshold`
put the +Vref/2 flash comparator beyond the bench's 40 mV ramp, so that run gave no figure and no spread was
printed. The comparator runs of the model bench in CI, with a 128 mV window, give the spread instead: over its
12 mismatch samples of 15 comparators each, the offset sigma is 10.7 mV (the plan's budget is 10 mV), the
largest offset 27.8 mV, and the hysteresis between a threshold after a high and after a low decision at most
1.5 mV.

### Model

The behavioural model (`model/pipeline.py`) is the converter's equations: six 1.5-bit stages and the 2-bit
flash, each stage with its gain, DAC step, offset, third-order term and settling (slewing, then one pole), the
two sampling sets of stage 1 with their tracking skew, a threshold for every comparator after a low and after a
high decision, and the input-referred noise estimate as seeded draws. The error correction of the logic is
repeated in its arithmetic form. The bench `model` takes every parameter from short transistor runs at the
corner and mismatch sample of its run (`model/blocks.py`): stage 1 and stage 2 convert a 7/16 fs sine through
the extracted front end, every comparator's threshold is found by bisection after a full-scale decision of each
sign, and the noise comes from the .noise estimate. It then prints `sndr_db` (-1 dBFS at 61/128 fs, 8 records
of 128 samples, noise on) and `sndr_noiseless_db` (noise off, on the stimulus of `adc_sine`). A run takes
about 2.5 CPU minutes.

The table compares the model, noise off, with `adc_sine` on the same stimulus at each corner, both without
mismatch. Stages 2 to 6 take the parameters of stage 2. Every stage output is read 0.5 ns
before the next stage's sampling edge, whose kick steps it by about 0.7% (doc/failures.rst, note 23), so the
set gains here are lower than those of `stage1_gain`, which reads inside that kick.

| Corner | adc_sine, transistors | Model, noise off | Model less transistors | Model, noise on, 61/128 fs |
|---|---|---|---|---|
| tt | 48.35 dB | 49.10 dB | +0.75 dB | 47.41 dB |
| ss_cold | 49.03 dB | 49.27 dB | +0.24 dB | 48.03 dB |
| ss_hot | 48.43 dB | 47.95 dB | -0.48 dB | 49.12 dB |
| ff_hot | 47.96 dB | 48.33 dB | +0.37 dB | 46.89 dB |

The adc_sine column is from the sign-off run, and the model columns are from the model bench at each corner
as `make sweeps` runs it; at tt the model's figures equal those of the sign-off run. The 64-sample record swings by several dB with the sampling phase (Design
review, section 1), so the two columns are compared on exactly the same stimulus, and the model carries the
tracking skew of each set, which moves the phase it samples at by about 5 degrees.

`make sweeps` runs the long records on the model of each corner (doc/model_sweeps.md, model only). At -1 dBFS
the SNDR stays between 47.4 dB and 48.5 dB from 0.01 fs to 0.5 fs at every corner, with ff_hot lowest. The
histogram DNL lies within -0.33 LSB to +0.10 LSB with no missing code, and the INL within 0.63 LSB. A Monte
Carlo of 100 seeds at ff_hot, the worst corner of the model, draws every stage gain and DAC step with 0.11% and
every comparator threshold with 16.5 mV on top of that corner's block parameters. The 16.5 mV is the largest
offset sigma measured on the comparator before its mending; the mended one reads 10.7 mV (below), so the
offsets of this Monte Carlo are pessimistic. It gives 44.80 dB at worst
and 46.78 dB on average, and 6 of the 100 seeds fall below 46 dB. The binding row holds over its 3
transistor-derived samples at every corner, but this Monte Carlo shows a yield loss at ff_hot that the
specification's row does not see; the transistors were not run over 100 samples.

### Logic and flow

The retime and error-correction logic (`logic/alecs_logic.sv`) has named ports, and a one-vector wrapper
(`logic/alecs_logic_cosim.sv`) gives d_cosim the vectors it needs in the converter runs. The bench
`logic_bench` runs two Icarus testbenches: a self-checking bench that drives the decision streams of the model
for four stimuli (tests/cases/logic_vectors.txt, written by `make vectors`) and checks every code, the latency
and valid, and a reset test that starts with every register unknown and applies reset and pd in every order
against the clock (12,000 cases). `logic_flow` runs the kit's stock OpenROAD flow on sky130hd through routing
(flow/), then times the routed block with the slow and the fast Liberty alone, each with its parasitics and a
5% derate. The slow library of the kit stops at 100 C and 1.6 V (ss_100C_1v60), the nearest to the converter's
125 C at 1.7 V. The block routes on an 80 um by 80 um die with 119 cells and 54 registers.

## 4. Tools

The project needs ngspice with d_cosim and Icarus support, Icarus Verilog, Python 3 with numpy, scipy,
matplotlib and pytest, and the SKY130 kit under `PDK_ROOT`. Magic, Netgen and KLayout draw and check the front
end, and OpenROAD with Yosys and the stock OpenROAD flow scripts under `FLOW_HOME` place and route the logic. Its sign-off is the `signoff` command of this machine, which judges every row of
`signoff/alecs.limits.toml` and `signoff/frontend.limits.toml` (the copies of the locked limits) through
`signoff/alecs.toml` and `signoff/frontend.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
Until then the rows that are not met stand in `signoff/pending`, each with its reason, and CI prints that
list.

## 5. Repository

| Folder | Contents |
|---|---|
| circuit/ | leaf blocks, then the levels subadc, stage1, stage, flash and the top level alecs |
| bench/ | ngspice testbenches and the stimulus files |
| logic/ | SystemVerilog of the retime and error correction, its d_cosim wrapper and its two testbenches |
| flow/ | OpenROAD flow configuration, constraints and the script that runs and times it |
| model/ | measurement, stimulus, behavioural model and its block runs, noise estimate, trim procedure, area estimate |
| layout/ | Magic Tcl that draws capshare and opamp1, and the script that renders their views |
| signoff/ | sign-off configurations, the copies of the locked limits, the pending list, the crossings |
| tests/ | pytest tests, their cases, and planted faults |
| doc/ | datasheet, design review table, design failures, crossings, mismatch samples, model sweeps and plots |
