# ==============================================================================
# bench.py  model bench: block runs, then the model's SNDR
# ==============================================================================
"""Command bench `model`.

The block runs of model.blocks and the noise estimate of model.noise are
simulated at the corner and mismatch sample of the run, and the pipeline
model built from them converts two records: the -1 dBFS sine at 61/128 of the
clock with noise (8 records of 128 samples, seeded), and the stimulus of
adc_sine with noise off.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, noise, pipeline, stimulus
from model.measure import MeasurementError, sndr_db

RECORDS = 8
RECORD_SAMPLES = 128
RECORD_BIN = 61
AMPLITUDE_DBFS = -1.0
FULL_SCALE_PEAK = pipeline.VREF


class ModelBenchError(RuntimeError):
    """A block run, an estimate or a record that gives no figure."""


# ------------------------------------------------------------------------------
# Model from block parameters
# ------------------------------------------------------------------------------
def build(frontend, comparators, noise_rms_v):
    """Pipeline with stage 1 from its two sets, stages 2 to 6 from the stage-2 run."""
    stages = []
    for index in range(pipeline.STAGES):
        sets = tuple(frontend["sets"]) if index == 0 else (frontend["stage2"],)
        stages.append(pipeline.Stage(low=comparators[f"s{index + 1}l"],
                                     high=comparators[f"s{index + 1}h"], sets=sets))
    flash = tuple(comparators[name] for name in ("f1", "f2", "f3"))
    return pipeline.Pipeline(stages=tuple(stages), flash=flash, noise_rms_v=noise_rms_v).check()


def sine(samples, cycles, amplitude, phase, offset=0.0):
    """Input and its slope at the nominal sampling instants, one a clock period."""
    turns = cycles * np.arange(samples) / samples
    angle = 2 * math.pi * turns + phase
    slope = amplitude * 2 * math.pi * cycles / samples / blocks.PERIOD * np.cos(angle)
    return offset + amplitude * np.sin(angle), slope


def averaged_sndr_db(records, signal_bin):
    """SNDR of records of one coherent sine, their powers averaged before the ratio."""
    signal = rest = 0.0
    for codes in records:
        codes = np.asarray(codes, dtype=float)
        power = np.abs(np.fft.fft(codes - codes.mean())) ** 2
        bins = power[signal_bin] + power[codes.size - signal_bin]
        signal += bins
        rest += power[1:].sum() - bins
    if signal <= 0 or rest <= 0:
        raise ModelBenchError("the records hold no signal or no noise")
    return 10 * math.log10(signal / rest)


def noisy_sndr_db(model, seed):
    """SNDR at -1 dBFS and 61/128 of the clock, noise on, 8 records averaged."""
    amplitude = FULL_SCALE_PEAK * 10 ** (AMPLITUDE_DBFS / 20)
    voltage, slope = sine(RECORDS * RECORD_SAMPLES, RECORDS * RECORD_BIN, amplitude, 0.3)
    rng = np.random.default_rng(seed)
    codes = model.convert(voltage, slope, rng).codes
    return averaged_sndr_db(codes.reshape(RECORDS, RECORD_SAMPLES), RECORD_BIN)


def noiseless_sndr_db(model, stimulus_values):
    """SNDR of the adc_sine record, with the model's noise off."""
    samples = int(stimulus_values["samples"])
    voltage, slope = sine(samples, int(stimulus_values["signal_bin"]), stimulus_values["amplitude_v"],
                          math.radians(stimulus_values["phase_deg"]), stimulus_values["offset_v"])
    quiet = pipeline.Pipeline(stages=model.stages, flash=model.flash, noise_rms_v=0.0)
    return sndr_db(quiet.convert(voltage, slope).codes, int(stimulus_values["signal_bin"]))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(model, frontend, noise_rms_v):
    set_a, set_b = model.stages[0].sets
    stage2 = model.stages[1].sets[0]
    lines = ["block parameters, from this corner's transistor runs:"]
    for label, residue in (("stage 1 set A", set_a), ("stage 1 set B", set_b), ("stages 2 to 6", stage2)):
        lines.append(f"  {label:14s} gain {residue.gain:.5f}  DAC step {residue.dac_step * 1e3:.2f} mV  "
                     f"offset {residue.offset * 1e3:+.2f} mV  cubic {residue.cubic:+.4f} /V^2  "
                     f"tau {residue.tau_s * 1e9:.2f} ns  slew {residue.slew_v_per_s * 1e-6:.0f} V/us  "
                     f"skew {residue.skew_s * 1e9:+.3f} ns")
    lines.append("  fit rms, mV: " + ", ".join(f"{value * 1e3:.3f}" for value in frontend["fit_rms"]))
    for index, stage in enumerate(model.stages):
        lines.append(f"  stage {index + 1} thresholds, mV, after low / after high: "
                     f"{stage.low.after_low * 1e3:+.2f} / {stage.low.after_high * 1e3:+.2f}, "
                     f"{stage.high.after_low * 1e3:+.2f} / {stage.high.after_high * 1e3:+.2f}")
    lines.append("  flash thresholds, mV, after low / after high: " + ", ".join(
        f"{comparator.after_low * 1e3:+.2f} / {comparator.after_high * 1e3:+.2f}" for comparator in model.flash))
    lines.append(f"  input-referred noise {noise_rms_v * 1e3:.4f} mV rms (estimate from .noise and kT/C)")
    print("\n".join(lines))
    print(f"set_mismatch_pct = {100 * (set_a.gain / set_b.gain - 1):.4f}")
    print(f"stage1_gain_a = {set_a.gain:.5f}")
    print(f"stage1_gain_b = {set_b.gain:.5f}")
    print(f"stage2_gain = {stage2.gain:.5f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError) as error:
        raise ModelBenchError(f"corner setting missing or unreadable: {error}") from None

    waveform = folder / "frontend.txt"
    blocks.run_ngspice(blocks.frontend_deck(header, netlist, vdd, waveform), folder, "frontend")
    frontend = blocks.frontend_parameters(waveform, vdd)
    output = blocks.run_ngspice(blocks.comparator_deck(header, netlist, vdd), folder, "comparators")
    comparators = blocks.comparator_parameters(output)
    noise_rms_v = noise.estimate(header, netlist, vdd, temperature, folder)[0] ** 0.5

    model = build(frontend, comparators, noise_rms_v)
    (folder / "parameters.json").write_text(json.dumps(pipeline.to_dict(model), indent=1))
    report(model, frontend, noise_rms_v)
    print(f"sndr_db = {noisy_sndr_db(model, seed):.3f}")
    print(f"sndr_noiseless_db = {noiseless_sndr_db(model, stimulus.read()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, blocks.BlockError, noise.NoiseError, pipeline.ModelError,
            MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
