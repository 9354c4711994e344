# ALECS

ALECS is an 8-bit, 10 MS/s pipeline ADC hard macro on SKY130 at 1.8 V, made for the receive path of an
ultrasonic flow meter. It takes a 1.6 Vpp differential input around Vcm = 0.9 V and one 1.2 V reference voltage
(vbg) from the chip's bandgap, from which it makes its own Vrefp = 1.3 V, Vrefn = 0.5 V and Vcm, and it delivers
code[7:0] with a valid flag. It has no sample-and-hold amplifier. Two sets of sampling capacitors take turns
as the capacitors of the first multiplying DAC, so that one set tracks the input while the other holds its
charge for half a period, in which the stage-1 sub-ADC decides, and is then amplified without being sampled
again. One master switch sets the sampling instant of both sets, and the sub-ADC samples on the same edge. Five
scaled 1.5-bit stages and a 2-bit flash follow, and the raw decisions are retimed and corrected in
SystemVerilog.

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
    vbg --> refbuf (ladder, three buffers, 57 pF a node) --> vrefp, vrefn, vcm of every stage
```

| Block | Contents |
|---|---|
| capshare | sets A and B, 400 fF a side each, bootstrapped input switches, master, select, flip and DAC switches |
| opamp1 | folded cascode with cross-coupled load, common-source second stage, Miller compensation, switched-capacitor CMFB |
| mdac, opamp2 | flip-around MDAC of stages 2 to 6 and its telescopic opamp |
| comparator | StrongARM latch with charge-distribution threshold; comparator_quarter (Vref/4) and comparator_half (Vref/2) add one or two 2 um reference units a side |
| bias | constant-gm core on res_high_po with start-up, 4-bit current DAC, cascode mirrors, test output |
| clockgen | non-overlapping phases with early edges, ping-pong bit, drivers, power-down gating |
| refbuf | res_high_po ladder locked to vbg, one two-stage buffer a reference, stacked MIM decoupling, power-down clamps |
| logic | retime, digital error correction, pd and reset synchronisers, valid |

## 2. Pins

The macro's pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential analog input, 1.6 Vpp full scale around Vcm |
| vbg | input | 1.2 V from the chip's bandgap, about 10 kohm source; gate load only |
| vrefp, vrefn, vcm | output | observation of the references (1.3 V, 0.5 V, 0.9 V) through about 10 kohm on chip; at most 10 pF outside, no decoupling |
| clk | input | 10 MHz sampling clock |
| pd | input | power-down, high active; bias, opamps and clocks are off |
| reset | input | synchronous reset of the logic; the phases stop and the CMFB capacitors are preset |
| trim0 to trim3 | input | static bias trim code (trim3 is the MSB), held by the chip through reset and power-down |
| itest | output | 1:1 copy of the stage-1 bias current, 0.8 V into an external 40.0 kohm at target |
| code7 to code0 | output | output code, 5 periods after its sampling edge |
| valid | output | high when the code belongs to a sample taken after the pipeline has flushed; after a release of pd it does not mark settled codes, which come within 1 LSB of their settled value only from the wake time (at most 2 us), so earlier codes must be discarded |
| vdd, vss | supply | 1.8 V (1.7 V to 1.9 V) |

## 3. Results

Every figure below names the bench and corner that made it. Unless the table says otherwise it comes from the
clean-clone run of `.ci/run` on commit ccdf71a, whose `signoff run` ended SIGNOFF PASS for `signoff/alecs.toml`
(44 of 44 rows, the agreement goal and 3 planted faults) and for `signoff/frontend.toml`. capshare and opamp1
are simulated from their extracted layouts (Magic, capacitance only), and every other block from its schematic,
with junction areas and estimated wire loads. Every converter run takes its references from the on-chip buffer,
with vbg driven through 10 kohm and 10 pF on each observation pin. The noise figure is an estimate from .noise of
each amplify network plus kT/C. Model figures come from the behavioural model, whose parameters the model bench
takes from transistor runs at the same corner.

| Row | Figure | Limit | Bench, corner |
|---|---|---|---|
| sine_sndr | 49.37 dB | at least 47 dB | adc_sine, tt |
| sine_sndr_corners (own) | 47.77 dB to 49.37 dB | at least 46 dB | adc_sine, all four corners |
| subsample_sndr (own) | 48.12 dB, 48.84 dB | at least 46 dB | adc_subsample, tt and ss_cold |
| tracking_bandwidth (own) | 172 MHz to 868 MHz | at least 50 MHz | tracking_bandwidth, all four corners |
| bootstrap_rating (own) | 1.73 V to 1.93 V | at most 1.95 V | bootstrap_stress, all four corners (schematic) |
| overrange (own) | 1 LSB | at most 1 LSB | adc_overrange, tt and ss_cold |
| ref_error (own) | 0.54 mV, 0.62 mV | at most 1 mV | adc_sine, ss_cold and ss_hot |
| power | 4.25 mW | at most 14 mW | adc_sine, tt |
| wake | 1.36 us to 1.76 us | at most 2 us | adc_ramp, all four corners |
| ramp_linearity | 0 LSB to 0.94 LSB | at most 1 LSB | adc_ramp, all four corners |
| pd_current | 23.2 uA, missed | at most 10 uA (stretch) | adc_ramp, ff_hot |
| opamp1_gain | 62.77 dB to 64.01 dB | at least 60 dB | opamp1_loop, all four corners |
| opamp1_stability | 77.3 deg to 88.6 deg | at least 60 deg | opamp1_loop, all four corners |
| opamp1_cm_stability | 90.0 deg to 94.7 deg | at least 45 deg | opamp1_loop, all four corners |
| opamp2_stability | 88.0 deg to 103.7 deg | at least 60 deg | opamp2_loop, all four corners (schematic) |
| opamp2_cm_stability | 88.8 deg to 91.6 deg | at least 45 deg | opamp2_loop, all four corners (schematic) |
| settling | 0.36 mV, 0.47 mV | at most 2 mV | stage1_settling, ss_cold and ss_hot |
| frontend_settling | 0.12 mV, 0.078 mV | at most 2 mV | frontend_settling, ss_cold and ss_hot (front end alone) |
| noise | 0.364 mV to 0.379 mV rms | at most 0.6 mV rms | noise, all four corners at 125 C (estimate) |
| bias_startup | 0.37 us to 0.64 us | at most 1 us | bias_startup, all four corners (schematic) |
| bias_trim | 2.93% worst of 72 runs | at most 5% | trim, tt, ss_hot, ff_hot (schematic) |
| trim_range (own) | 4 codes or more | at least 2 codes | trim, tt, ss_hot, ff_hot (schematic) |
| refbuf_span (own) | 0.007% to 0.30% | at most 1% | refbuf, all four corners (schematic) |
| refbuf_cm (own) | 0.15 mV to 1.86 mV | at most 20 mV | refbuf, all four corners (schematic) |
| refbuf_power (own) | 1.34 mW | at most 1.5 mW | refbuf, tt (schematic) |
| refbuf_pd_current (own) | 2.36 uA | at most 3 uA | refbuf, ff_hot (schematic) |
| refbuf_wake (own) | 0.61 us to 0.83 us | at most 1 us | refbuf, all four corners (schematic) |
| buffer loop margins (own, four rows) | 75.1 deg to 103.1 deg | at least 60 deg | refbuf_loops, all four corners (schematic) |
| comparator_decisions (own) | 0 | 0 | comparator_flip, all four corners (schematic) |
| stage_gain_error (own) | 0.23% to 0.61%, missed | at most 0.3% (printed) | stage_gain, all four corners (schematic) |
| sndr_model | 46.33 dB to 48.40 dB | at least 46 dB | model, all four corners, 3 samples each (model) |
| sndr_model_stretch | 46.33 dB, missed at 6 of 12 | at least 48 dB (stretch) | model, as above (model) |
| sndr_model_tt (own) | 48.45 dB | at least 46 dB | model, tt without mismatch (model) |
| model_noiseless | 49.31 dB | at least 47 dB (stretch) | model, tt (model, noise off) |
| model_agreement_db (goal) | 0.05 dB | at most 1.5 dB | model against adc_sine, tt |
| logic_bench | 0 failures | 0 | logic_bench, Icarus |
| logic_reset | 0 unknown bits | 0 | logic_bench, Icarus |
| logic_route | 0 violations | 0 | logic_flow, OpenROAD on sky130hd |
| logic_slack_slow | 0.272 ns | at least 0 | logic_flow, slow library with 5% derate |
| logic_slack_fast | 0.118 ns | at least 0 | logic_flow, fast library with 5% derate |

The comparator thresholds (own rows, within 5 mV of nominal) lie within 0.79 mV at every corner, and the
clock and logic checks report no failure. The ideal 8-bit quantiser gives 48.99 dB on the 64-sample record.
The sampling instant moves with the corner (0.7 ns earlier at ss_cold than at tt), so codes are compared with
the ideal quantiser at a fitted phase: `adc_overrange` fits it within 10 degrees of the stimulus phase.

Four planted faults are [[fault]] entries, each a patch that the run applies to a copy: a Miller capacitor of
opamp1 left floating in its layout script (caught by `opamp1_stability`, -18.7 to -5.8 degrees of margin), a
missing unit capacitor in the stage 2 to 6 MDAC (caught by `sndr_model_tt`, whose model falls to 29.2 dB), a
stage-1 delay line of the logic one period short (caught by `logic_bench`, 1,754 failures), and a strap short in
the capshare layout (caught by LVS in `signoff/frontend.toml`). Every one was caught in the run above.

### Reference buffer

The references are made on chip from vbg by a ladder of 13 equal res_high_po units, locked to vbg at its
twelfth tap by a loop opamp, and one two-stage buffer a level drives vrefp, vrefn and vcm into about 57 pF of
stacked MIM each (`circuit/refbuf.spice`, 40 transistors). vrefp, vrefn and vcm are pins for observation only,
behind about 10 kohm on chip, with at most 10 pF outside and no decoupling. In power-down every output is clamped
to vss, so every wake starts from a defined state. The buffers keep their own resistor bias, which starts at the
release of pd, and their power follows the corner (0.95 mW at ss_cold to 1.83 mW at ff_hot in a run of
`signoff sim signoff/alecs.toml refbuf refbuf_loops --corner tt,ss_cold,ss_hot,ff_hot`). The datasheet, section
9, gives every figure at every corner. At test, V(itest) is read against the tester's own precision 0.8 V and
not against the on-chip Vref, whose tolerance would add to the trim error.

### Input switches

Each bottom-plate input switch of the two sampling sets is driven by a bootstrap (`circuit/bootstrap.spice`)
that holds its gate at vin plus about vdd while the set tracks. The pass pfet of the boost path is steered from
the bottom plate, the gate discharges through a low-threshold cascode, and each set's bootstraps follow pp
through inverters of their own, so that they stay on through the gap between the phases in the middle of a
track. `bootstrap_stress` runs the four bootstraps as capshare drives and loads them, steps each pin from 0 V to
1.8 V, and reads the largest |Vgs|, |Vgd| and |Vds| of every device with a terminal on a boosted node: 1.73 V to
1.93 V over the four corners with the pins at full scale, against the 1.95 V rating of the SKY130 1.8 V devices
(schematic). Every such device holds its rating from 0 V to 1.55 V on either pin at every corner, which the
datasheet, section 3, gives as the input range. The bottom-plate ground switch, whose terminals stay between the
rails, reads up to 2.03 V for a few tens of picoseconds at turn-on at ff_hot (`rail_stress_v`, listed in
`signoff/pending`).

### Sub-sampling mode

An input from fs/2 to fs is converted at 10 MS/s to its alias with no setting of its own. The master switch of
the sampling sets sits at vcm and sets the instant of both sets, the stage-1 sub-ADC samples on the same early
edge, and any difference between the two is taken up by the redundancy of the 1.5-bit stage. The mode is shown
on transistors by `adc_subsample` (43/64 fs, 6.72 MHz, alias at 21/64 fs, -1 dBFS, 64 samples): 48.12 dB at tt
and 48.84 dB at ss_cold, against 48.99 dB for the ideal quantiser on the same record. The tracking network of
stage 1 (50 ohm source, bootstrapped switch and set, extracted) has its -3 dB point at 172 MHz at ss_cold and at
868 MHz at ff_hot, against the 50 MHz (5 fs) that keeps its phase lag at fs linear and equal for both sets. On the
model (`make sweeps`, doc/model_sweeps.md) the -1 dBFS SNDR stays between 47.7 dB and 48.6 dB from near DC to 1.5
fs at tt, ss_hot and ff_hot, and falls from 47.6 dB to 46.2 dB over the same range at ss_cold, the corner of the
set A fit of doc/failures.rst, note 34. No run carries clock jitter.

### Drawn front end

The drawn front end is signed off on its own by `signoff/frontend.toml` (SIGNOFF PASS): zero DRC errors in the
kit's KLayout deck and Magic's rules, an LVS match, and the planted layout fault caught by LVS. The table below
gives its layout figures.

| Block | Area | Extracted wiring |
|---|---|---|
| capshare | 198.8 um x 147.0 um, 29,223 um^2 | 2,408 fF |
| opamp1 | 49.4 um x 64.1 um, 3,168 um^2 | 528 fF |

The stage-1 gain of each set was taken by `stage1_gain` at tt on the circuits of the commit above (DAC at the
middle code, +-200 mV in, read inside the kick of the stage-2 sampling edge, on-chip references), once from the
schematic and once with the front end extracted (`signoff sim signoff/alecs.toml stage1_gain --corner tt`, with
and without `--schematic`). The parasitics across the sampling capacitors move the two sets apart by 0.6%.

| Netlist | Set A | Set B | A against B |
|---|---|---|---|
| schematic | 2.0126 | 2.0113 | +0.07% |
| extracted front end | 2.0036 | 2.0148 | -0.56% |

### CPU of the sign-off

The table below gives the CPU minutes of every bench in the clean-clone run above, read from /proc while the run
went on (`python3 -m model.cpu --table FILE -- bash .ci/run`, the same accounting as `make cpu`). Each ngspice
run has one thread, and beside the run the 8 cores carried less than a minute of other work.

| Configuration | Bench | Processes | CPU minutes |
|---|---|---|---|
| alecs | adc_sine | 8 | 76.2 |
| alecs | adc_ramp | 4 | 75.7 |
| alecs | model | 66 | 69.3 |
| alecs | adc_subsample | 3 | 40.5 |
| alecs | adc_overrange | 3 | 22.6 |
| alecs | stage1_settling | 2 | 19.6 |
| alecs | comparator_threshold | 4 | 7.8 |
| alecs | fault mdac_missing_unit | 9 | 5.1 |
| alecs | trim | 144 | 4.3 |
| alecs | stage_gain | 4 | 3.3 |
| alecs | bootstrap_stress | 8 | 2.3 |
| alecs | logic_flow | 240 | 2.3 |
| alecs | comparator_flip | 4 | 2.2 |
| frontend | frontend_settling | 2 | 1.4 |
| alecs | tracking_bandwidth | 5 | 1.2 |
| alecs | clockgen_check | 4 | 1.2 |
| alecs | bias_startup | 4 | 0.4 |
| alecs | fault logic_delay_short | 4 | 0.3 |
| alecs | logic_bench | 2 | 0.2 |
| frontend | drc | 2 | 0.2 |
| alecs | opamp2_loop | 4 | 0.1 |
| alecs | fault opamp1_miller_cut | 10 | 0.1 |
| alecs | opamp1_loop | 8 | 0.1 |
| frontend | fault capshare_strap_short | 3 | 0.1 |
| alecs | noise | 15 | 0.0 |
| alecs | refbuf_loops | 4 | 0.0 |
| frontend | cells | 2 | 0.0 |
| alecs | refbuf | 4 | 0.0 |
| alecs | cells | 2 | 0.0 |
| alecs | busy | 1 | 0.0 |
| alecs | logic_cosim_check | 1 | 0.0 |

The whole run took 339.5 CPU minutes (user and system time) and 54.0 minutes of wall time, against the 160 CPU
minutes and 30 minutes of the plan, so `ci_cpu` stands in `signoff/pending`. An earlier clean-clone run of the
same front end (commit 2b02363, before the tracking_bandwidth bench was mended) took 251.3 CPU minutes and 44.5
minutes, and two runs of the previous front end took 248.5 and 300.5 CPU minutes, so the figure moves by up to a
third from run to run on this machine. A machine of 2 cores would need two hours or more. The twelve converter
runs take 215 of those minutes and the model bench's 13 runs 69. A converter run spends 87% of its time points
in the 6 ns after each clock edge, 7 ps to 40 ps apart, where the truncation tolerance that ngspice sets with
XSPICE devices in the deck (trtol 1) holds the step. The attempts to cut this, and why each setting
tried was kept or left, are in doc/failures.rst, note 35.

Three sweeps run outside CI and write their results to doc/. `make sweeps` and `make crossings` were run on the
circuits of the commit above, and `make mismatch` on those of commit 4560de3, before the input bootstraps were
redesigned, and has not been run since. `make crossings` runs each block's shorter benches at the crossings of
the supply, temperature and passive ranges (doc/crossings.md). Every binding row holds there, the four buffer
loops keep 75.6 degrees of margin or more, the input bootstraps read at most 1.93 V on a boosted node (ff, 1.9
V, -40 C, high passives), and only the printed stage_gain_error reads more than at the corners (1.00% at ff,
1.7 V, 125 C). `make mismatch` runs fixed-seed mismatch samples on the extracted front end (doc/mismatch.md). Over 30
samples at tt opamp1 keeps 62.7 dB to 65.0 dB of gain and 79.4 to 83.5 degrees of margin, and the comparators
make 2 to 5 wrong decisions of 100 on the 3 mV inputs of `comparator_flip`, which their offset explains.
`comparator_threshold` gives a threshold spread of 10.8 mV to 15.7 mV (sigma) for its five comparator uses, over
the plan's 10 mV budget, with the largest offset 34 mV inside its +-70 mV ramp. Over 10 samples at ss_cold the
stage-1 settling error stays between 0.21 mV and 0.72 mV, and the set A against set B gain of stage 1 spreads
from -0.36% to -0.49% over 30 samples at tt. `make sweeps` runs the long records on the model
(doc/model_sweeps.md).

### Model

The behavioural model (`model/pipeline.py`) is the converter's equations: six 1.5-bit stages and the 2-bit
flash, each stage with its gain, DAC step, offset, third-order term and settling (slewing, then one pole), the
two sampling sets of stage 1 with their tracking skew, a threshold for every comparator after a low and after a
high decision, and the input-referred noise estimate as seeded draws. The error correction of the logic is
repeated in its arithmetic form. The bench `model` takes every parameter from short transistor runs at the
corner and mismatch sample of its run (`model/blocks.py`): stage 1 and stage 2 convert a 7/16 fs sine through
the extracted front end with the on-chip references, every comparator's threshold is found by bisection after a
full-scale decision of each sign, and the noise comes from the .noise estimate. It then prints `sndr_db` (-1
dBFS at 61/128 fs, 8 records of 128 samples at 8 seeded phases, noise on) with the ideal quantiser's figure on
the same records (`sndr_ideal_db`, 48.90 dB) and the worst single record beside it, and `sndr_noiseless_db`
(noise off, on the stimulus of `adc_sine`). A run takes about 3 CPU minutes.

The table compares the model, noise off, with `adc_sine` on the same stimulus at each corner, both without
mismatch. Stages 2 to 6 take the parameters of stage 2. Every stage output is read 0.5 ns before the next
stage's sampling edge, whose kick steps it by about 0.7% (doc/failures.rst, note 23).

| Corner | adc_sine, transistors | Model, noise off | Model less transistors | Model, noise on, 61/128 fs |
|---|---|---|---|---|
| tt | 49.37 dB | 49.31 dB | -0.05 dB | 48.45 dB |
| ss_cold | 48.21 dB | 48.75 dB | +0.53 dB | 47.51 dB |
| ss_hot | 47.77 dB | 47.59 dB | -0.18 dB | 48.13 dB |
| ff_hot | 48.80 dB | 48.26 dB | -0.54 dB | 47.65 dB |

The adc_sine column is from the clean-clone run, and the model columns from the model bench at each corner as
`make sweeps` runs it on the same commit's circuits; at tt the model's figures equal those of the clean-clone
run. The 64-sample record swings by several dB with the sampling phase (Design review, section 1), so the two
columns are compared on exactly the same stimulus. At ss_cold the model's set A gain is 1.9685 against 1.9963
for set B, with a fit residual of 1.27 mV rms against 0.19 mV, and at ss_cold mismatch sample 2 of the
clean-clone run set A reads 1.953 with 1.76 mV, where `sndr_model` reads its lowest figure, 46.33 dB. The cause
is not traced yet (doc/failures.rst, note 34, and `signoff/pending`).

`make sweeps` (doc/model_sweeps.md, model only) gives the SNDR from near DC to 1.5 fs above. The histogram DNL
lies within -0.42 LSB to +0.15 LSB with no missing code, and the INL within 0.93 LSB (ff_hot). A Monte Carlo of
100 seeds at ss_cold, the worst corner of the model, draws every stage gain and DAC step with 0.11% and every
comparator threshold with 16.5 mV on top of that corner's block parameters. That is more than the 12.3 mV of
offset sigma that the model's comparator runs give in the clean-clone run (12 mismatch samples of 15
comparators, each against its corner's run without mismatch, largest offset 31.5 mV), so its offsets are
pessimistic. It gives 45.58 dB at worst and 47.21 dB on average, and
2 of the 100 seeds fall below 46 dB. The binding row holds over its 3 transistor-derived samples at every
corner, and the transistors were not run over 100 samples.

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
