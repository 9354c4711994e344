# ==============================================================================
# bench.py  model bench: block runs, then the model's SNDR
# ==============================================================================
"""Command bench `model`.

The block runs of model.blocks and the noise estimate of model.noise are
simulated at the corner and mismatch sample of the run, and the pipeline
model built from them converts two records: the -1 dBFS sine at 61/128 of the
clock with noise (8 records of 128 samples, seeded), and the stimulus of
adc_sine with noise off.

A 128-sample record at 61/128 of the clock takes the same 128 phases of the
sine on every period, so 8 copies of one record would average the noise but
never the quantisation pattern, which moves the ideal quantiser's SNDR from
48.1 dB to 49.9 dB with the starting phase. Each record therefore starts at
its own phase, drawn from a fixed seed.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, noise, pipeline, stimulus
from model.measure import MeasurementError, quantise, sndr_db

RECORDS = 8
RECORD_SAMPLES = 128
RECORD_BIN = 61
AMPLITUDE_DBFS = -1.0
FULL_SCALE_PEAK = pipeline.VREF
PHASE_SEED = 1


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
    records = checked_records(records)
    signal = rest = 0.0
    for codes in records:
        power = np.abs(np.fft.fft(codes - codes.mean())) ** 2
        bins = power[signal_bin] + power[codes.size - signal_bin]
        signal += bins
        rest += power[1:].sum() - bins
    if signal <= 0 or rest <= 0:
        raise ModelBenchError("the records hold no signal or no noise")
    return 10 * math.log10(signal / rest)


def worst_record_sndr_db(records, signal_bin):
    """Lowest SNDR of the records taken one at a time."""
    return min(sndr_db(codes, signal_bin) for codes in checked_records(records))


def checked_records(records):
    """Records as rows of finite codes, all of one length."""
    try:
        records = np.array([np.asarray(codes, dtype=float) for codes in records])
    except ValueError:
        raise ModelBenchError("the records are not all of one length") from None
    if records.ndim != 2 or records.shape[0] == 0 or records.shape[1] < 8:
        raise ModelBenchError("no records, or records of fewer than 8 codes")
    if not np.all(np.isfinite(records)):
        raise ModelBenchError("a record holds a code that is not a number")
    return records


def record_phases(count=RECORDS, seed=PHASE_SEED):
    """Starting phase of each record, radians."""
    return np.random.default_rng(seed).uniform(0.0, 2 * math.pi, count)


def noisy_records(amplitude, phases):
    """Input and slope of the records, one after the other."""
    parts = [sine(RECORD_SAMPLES, RECORD_BIN, amplitude, phase) for phase in phases]
    return np.concatenate([voltage for voltage, _ in parts]), np.concatenate([slope for _, slope in parts])


def noisy_figures(model, seed):
    """Model SNDR, the ideal quantiser's SNDR and the model's worst record at -1 dBFS and 61/128 fs."""
    amplitude = FULL_SCALE_PEAK * 10 ** (AMPLITUDE_DBFS / 20)
    voltage, slope = noisy_records(amplitude, record_phases())
    rng = np.random.default_rng(seed)
    codes = model.convert(voltage, slope, rng).codes.reshape(RECORDS, RECORD_SAMPLES)
    ideal = quantise(voltage, 2 * FULL_SCALE_PEAK).reshape(RECORDS, RECORD_SAMPLES)
    return {"sndr_db": averaged_sndr_db(codes, RECORD_BIN),
            "sndr_ideal_db": averaged_sndr_db(ideal, RECORD_BIN),
            "sndr_worst_record_db": worst_record_sndr_db(codes, RECORD_BIN)}


def noisy_sndr_db(model, seed):
    """SNDR at -1 dBFS and 61/128 of the clock, noise on, 8 records averaged."""
    return noisy_figures(model, seed)["sndr_db"]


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
    for name, value in noisy_figures(model, seed).items():
        print(f"{name} = {value:.3f}")
    print(f"sndr_noiseless_db = {noiseless_sndr_db(model, stimulus.read()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, blocks.BlockError, noise.NoiseError, pipeline.ModelError,
            MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
