# ==============================================================================
# sweeps.py  long model records: frequency, amplitude, linearity, Monte Carlo
# ==============================================================================
"""Records too long for CI, on the model built by the model bench.

make sweeps runs the model bench at every corner without mismatch, then this
module reads each run's parameter file and writes doc/model_sweeps.md and the
datasheet's model plots. Every figure is from the model.
"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import bench, blocks, pipeline
from model.measure import FULL_SCALE_CODES, MeasurementError, alias_bin

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "alecs.sim.model" / "spec" / "model"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RECORD = 1024
# first Nyquist zone, then the second and third up to 1.5 fs, judged at their aliases
FREQUENCY_BINS = (11, 51, 101, 151, 201, 251, 301, 351, 401, 451, 477, 487, 499, 509,
                  525, 561, 601, 651, 689, 751, 801, 851, 901, 951, 1013,
                  1035, 1101, 1151, 1201, 1251, 1301, 1351, 1401, 1451, 1501, 1535)
AMPLITUDES_DBFS = (-40, -30, -20, -12, -6, -3, -2, -1, -0.5)
HISTOGRAM_SAMPLES = 2 ** 17
HISTOGRAM_CYCLES = 1999
HISTOGRAM_OVERDRIVE_DB = 0.3
SEEDS = 100
# Spreads of one mismatch sample, from the 30-sample runs of make mismatch and
# the comparator offset runs of the README: stage gain and DAC step 0.11%,
# comparator offset 16.5 mV.
GAIN_SIGMA = 0.0011
OFFSET_SIGMA_V = 0.0165


class SweepError(RuntimeError):
    """A parameter file that is missing, or a record that gives no figure."""


def load(corner, runs=RUNS):
    path = Path(runs) / corner / "parameters.json"
    if not path.is_file():
        raise SweepError(f"no model parameters at {path}; run the model bench at {corner} first")
    try:
        return pipeline.from_dict(json.loads(path.read_text()))
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def sndr_sfdr_db(codes, signal_bin):
    """SNDR and SFDR of one coherent record, DC left out, the signal at its alias."""
    codes = np.asarray(codes, dtype=float)
    try:
        signal_bin = alias_bin(signal_bin, codes.size)
    except MeasurementError as error:
        raise SweepError(str(error)) from None
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    if signal <= 0:
        raise SweepError("the record holds no signal")
    rest = np.delete(power, signal_bin)
    return 10 * math.log10(signal / rest.sum()), 10 * math.log10(signal / rest.max())


def sine_codes(model, samples, cycles, amplitude_dbfs, seed, phase=0.3):
    amplitude = pipeline.VREF * 10 ** (amplitude_dbfs / 20)
    waveform = pipeline.sine_waveform(samples, cycles, amplitude, phase, blocks.PERIOD)
    return model.convert(waveform, rng=np.random.default_rng(seed)).codes


def frequency_sweep(model, seed=1):
    rows = []
    for signal_bin in FREQUENCY_BINS:
        sndr, sfdr = sndr_sfdr_db(sine_codes(model, RECORD, signal_bin, -1.0, seed), signal_bin)
        rows.append((signal_bin / RECORD, sndr, sfdr))
    return rows


def amplitude_sweep(model, seed=1, signal_bin=487):
    rows = []
    for amplitude in AMPLITUDES_DBFS:
        sndr, sfdr = sndr_sfdr_db(sine_codes(model, RECORD, signal_bin, amplitude, seed), signal_bin)
        rows.append((amplitude, sndr, sfdr))
    return rows


# ------------------------------------------------------------------------------
# Linearity from a sine histogram
# ------------------------------------------------------------------------------
def histogram_linearity(codes, amplitude_codes):
    """DNL and INL (LSB) of codes 1 to 254 from the histogram of an overdriven sine.

    The expected hits of code k are the sine's probability between its edges,
    (asin((k + 1 - 128) / a) - asin((k - 128) / a)) / pi of the samples, for a
    sine of amplitude a codes about code 128. The end codes hold the overdrive
    and are left out.
    """
    codes = np.asarray(codes)
    counts = np.bincount(codes, minlength=FULL_SCALE_CODES).astype(float)
    edges = np.arange(FULL_SCALE_CODES + 1) - FULL_SCALE_CODES / 2
    if amplitude_codes <= FULL_SCALE_CODES / 2:
        raise SweepError("the histogram sine must overdrive both ends")
    probability = np.diff(np.arcsin(edges / amplitude_codes)) / math.pi
    inner = slice(1, FULL_SCALE_CODES - 1)
    dnl = counts[inner] / (probability[inner] * codes.size) - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    missing = [int(code) + 1 for code in np.nonzero(counts[inner] == 0)[0]]
    return dnl, inl, missing


def linearity(model, seed=1):
    amplitude_dbfs = HISTOGRAM_OVERDRIVE_DB
    codes = sine_codes(model, HISTOGRAM_SAMPLES, HISTOGRAM_CYCLES, amplitude_dbfs, seed)
    amplitude_codes = FULL_SCALE_CODES / 2 * 10 ** (amplitude_dbfs / 20)
    return histogram_linearity(codes, amplitude_codes)


# ------------------------------------------------------------------------------
# Monte Carlo over the model's own mismatch draws
# ------------------------------------------------------------------------------
def perturbed(model, rng):
    """Model with every stage gain, DAC step and comparator threshold drawn anew."""
    def comparator(item):
        shift = rng.normal(0.0, OFFSET_SIGMA_V)
        return pipeline.Comparator(item.after_low + shift, item.after_high + shift)
    stages = []
    for stage in model.stages:
        sets = tuple(replace(residue, gain=residue.gain * (1 + rng.normal(0.0, GAIN_SIGMA)),
                             dac_step=residue.dac_step * (1 + rng.normal(0.0, GAIN_SIGMA)))
                     for residue in stage.sets)
        stages.append(pipeline.Stage(low=comparator(stage.low), high=comparator(stage.high), sets=sets))
    flash = tuple(comparator(item) for item in model.flash)
    return pipeline.Pipeline(stages=tuple(stages), flash=flash, noise_rms_v=model.noise_rms_v)


def monte_carlo(model, seeds=SEEDS):
    figures = []
    for seed in range(seeds):
        rng = np.random.default_rng(1000 + seed)
        figures.append(bench.noisy_sndr_db(perturbed(model, rng), seed))
    return np.array(figures)


# ------------------------------------------------------------------------------
# Plots and record
# ------------------------------------------------------------------------------
def plot_frequency(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, rows in sweeps.items():
        axis.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3, label=corner)
    axis.axhline(46, color="grey", linestyle="--", linewidth=0.8)
    for edge in (0.5, 1.0):
        axis.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input frequency / clock frequency")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("Model SNDR at -1 dBFS, noise on (make sweeps)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(dnl, inl, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.0), dpi=100, sharex=True)
    codes = np.arange(1, FULL_SCALE_CODES - 1)
    axes[0].plot(codes, dnl, linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, inl, linewidth=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Model linearity from a sine histogram at {corner} (make sweeps)", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(runs=RUNS, doc=ROOT / "doc"):
    models = {corner: load(corner, runs) for corner in CORNERS}
    lines = ["# Model sweeps", "",
             "Generated by make sweeps with python3 -m model.sweeps. Every figure is from the behavioural",
             "model, built from the model bench's block runs at each corner without mismatch (extracted",
             "front end, other blocks from their schematics), with the input-referred noise estimate on",
             "and fixed seeds.", ""]

    sweeps = {corner: frequency_sweep(model) for corner, model in models.items()}
    lines += ["## 1. SNDR and SFDR against input frequency", "",
              f"The input is a -1 dBFS sine on a record of {RECORD} samples, from near DC to 1.5 times the",
              "clock. Above half the clock the record holds the alias, where the signal is taken. The",
              "model samples the sine itself at each sampling set's delay, so the tracking lag moves the",
              "phase in proportion to the input frequency in every Nyquist zone. The amplitude loss of the",
              "tracking network is left out of the model, and the tracking_bandwidth bench measures it.", "",
              "| fin / fs | " + " | ".join(f"{corner} SNDR | {corner} SFDR" for corner in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    for index, signal_bin in enumerate(FREQUENCY_BINS):
        cells = " | ".join(f"{sweeps[corner][index][1]:.2f} | {sweeps[corner][index][2]:.2f}" for corner in CORNERS)
        lines.append(f"| {signal_bin / RECORD:.4f} | {cells} |")

    lines += ["", "## 2. SNDR and SFDR against amplitude", "",
              f"The input is at 487/{RECORD} of the clock.", "",
              "| amplitude (dBFS) | " + " | ".join(f"{corner} SNDR | {corner} SFDR" for corner in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    amplitude_rows = {corner: amplitude_sweep(model) for corner, model in models.items()}
    for index, amplitude in enumerate(AMPLITUDES_DBFS):
        cells = " | ".join(f"{amplitude_rows[corner][index][1]:.2f} | {amplitude_rows[corner][index][2]:.2f}"
                           for corner in CORNERS)
        lines.append(f"| {amplitude:g} | {cells} |")

    lines += ["", "## 3. DNL and INL from a sine histogram", "",
              f"A sine {HISTOGRAM_OVERDRIVE_DB} dB over full scale, {HISTOGRAM_SAMPLES} samples of "
              f"{HISTOGRAM_CYCLES} cycles, noise on. Codes 0 and 255 are left out.", "",
              "| corner | DNL min | DNL max | INL min | INL max | missing codes |", "|---|---|---|---|---|---|"]
    worst_dnl = None
    for corner, model in models.items():
        dnl, inl, missing = linearity(model)
        lines.append(f"| {corner} | {dnl.min():+.3f} | {dnl.max():+.3f} | {inl.min():+.3f} | {inl.max():+.3f} | "
                     f"{', '.join(map(str, missing)) or 'none'} |")
        if worst_dnl is None or np.abs(dnl).max() > worst_dnl[0]:
            worst_dnl = (np.abs(dnl).max(), corner, dnl, inl)

    worst = min(CORNERS, key=lambda corner: bench.noisy_sndr_db(models[corner], 0))
    figures = monte_carlo(models[worst])
    lines += ["", "## 4. Monte Carlo at the worst corner", "",
              f"The worst corner by model SNDR is {worst}. Each of {SEEDS} seeds draws every stage gain and",
              f"DAC step with a spread of {GAIN_SIGMA * 100:.2f}% and every comparator threshold with "
              f"{OFFSET_SIGMA_V * 1e3:.1f} mV, on top of that corner's parameters, and its own noise.", "",
              "| figure | value |", "|---|---|",
              f"| lowest SNDR | {figures.min():.2f} dB |",
              f"| 5th percentile | {np.percentile(figures, 5):.2f} dB |",
              f"| mean | {figures.mean():.2f} dB |",
              f"| seeds below 46 dB | {int(np.sum(figures < 46))} of {SEEDS} |"]

    (Path(doc) / "model_sweeps.md").write_text("\n".join(lines) + "\n")
    plot_frequency(sweeps, Path(doc) / "model_sndr_frequency.png")
    plot_linearity(worst_dnl[2], worst_dnl[3], worst_dnl[1], Path(doc) / "model_inl_dnl.png")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, pipeline.ModelError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
