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

Both commands need the tools listed in section 4. `make sine` installs the Python packages of
`requirements.txt` and runs `signoff sim signoff/alecs.toml adc_sine --corner tt`.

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

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads; no
block is drawn yet), from a `signoff sim` run of the bench named, or from the CI run of `signoff run` for the corners of
adc_ramp, at the corner given. The noise figure is an
estimate from .noise of each amplify network plus kT/C.

| Row | Figure | Limit | Bench, corner |
|---|---|---|---|
| sine_sndr | 49.38 dB | at least 47 dB | adc_sine, tt |
| power | 2.77 mW | at most 14 mW | adc_sine, tt |
| wake | 0.66 us to 0.86 us | at most 2 us | adc_ramp, all four corners |
| ramp_linearity | 0 LSB to 1 LSB (1 LSB at ss_cold) | at most 1 LSB | adc_ramp, all four corners |
| pd_current | 16.6 uA, missed | at most 10 uA (stretch) | adc_ramp, ff_hot |
| opamp1_gain | 63.8 dB to 65.9 dB | at least 60 dB | opamp1_loop, all four corners |
| opamp1_stability | 79.1 deg to 89.7 deg | at least 60 deg | opamp1_loop, all four corners |
| opamp2_stability | 87.8 deg to 99.9 deg | at least 60 deg | opamp2_loop, all four corners |
| settling | 1.04 mV, 0.37 mV | at most 2 mV | stage1_settling, ss_cold and ss_hot |
| noise | 0.35 mV to 0.36 mV rms | at most 0.6 mV rms | noise, all four corners at 125 C |
| bias_startup | 0.37 us | at most 1 us | bias_startup, tt, ss_cold, ss_hot, ff_hot |
| bias_trim | 4.4% to 4.8% worst of 24 runs | at most 5% | trim, tt, ss_hot, ff_hot |

The ideal 8-bit quantiser gives 48.99 dB on the same 64-sample record. The model rows, the logic bench and
flow, and the drawn front end are not built yet and stand in `signoff/pending`.

The whole-converter runs were timed with one ngspice thread, two runs sharing the 8-core machine. Both are
over the plan's budget of 15 CPU minutes a run, which stands in `signoff/pending`.

| Run | Transistors | Simulated time | CPU minutes |
|---|---|---|---|
| adc_sine, tt | 1,214 | 7.8 us | 33.6 |
| adc_ramp, tt | 1,214 | 6.9 us | 26.5 |

A whole CI run on a clean clone (`.ci/run`) took 42 minutes of wall time on the 8-core machine, most of it
the five whole-converter runs in parallel.

## 4. Tools

The project needs ngspice with d_cosim and Icarus support, Icarus Verilog, Python 3 with numpy, scipy,
matplotlib and pytest, and the SKY130 kit under `PDK_ROOT`. Its sign-off is the `signoff` command of this
machine, which judges every row of `signoff/alecs.limits.toml` (the copy of the locked limits) through
`signoff/alecs.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until then the rows that are not
met stand in `signoff/pending`, each with its reason and its measured figure, and CI prints that list.

## 5. Repository

| Folder | Contents |
|---|---|
| circuit/ | leaf blocks, then the levels subadc, stage1, stage, flash and the top level alecs |
| bench/ | ngspice testbenches and the stimulus files |
| logic/ | SystemVerilog of the retime and error correction |
| model/ | measurement, stimulus, noise estimate and trim procedure in Python |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | pytest tests, their cases, and planted faults |
| doc/ | design review table and design failures |
