# ==============================================================================
# spectrum.py  output spectrum plot of an adc_sine run
# ==============================================================================
"""Plots the spectrum of the 64 codes that post_sine kept from an adc_sine run.

python3 -m model.spectrum CODES PNG, where CODES is the sine_codes.txt of the run.
"""

import math
import sys
from pathlib import Path

import numpy as np

from model import stimulus
from model.measure import MeasurementError, sndr_db


def spectrum_dbfs(codes):
    """Power of each bin from DC to fs/2, dB against a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise MeasurementError("a spectrum needs a record of at least 8 codes")
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    full_scale = 128.0
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(amplitude, 1e-12) / full_scale)


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no codes at {path}")
    try:
        codes = np.loadtxt(path, ndmin=1)
    except ValueError:
        raise MeasurementError(f"{path} holds a line that is not a code") from None
    if codes.size == 0 or np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 255)):
        raise MeasurementError(f"{path} holds no 8-bit codes")
    return codes


def main(codes_path, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = stimulus.read()
    codes = read_codes(codes_path)
    if codes.size != int(values["samples"]):
        raise MeasurementError(f"expected {int(values['samples'])} codes, read {codes.size}")
    power = spectrum_dbfs(codes)
    figure_db = sndr_db(codes, int(values["signal_bin"]))
    frequency = np.arange(power.size) / codes.size

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.vlines(frequency[1:], -100, power[1:], linewidth=1.2)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency / clock frequency")
    axis.set_ylabel("dBFS")
    axis.set_title(f"adc_sine at tt, 64 codes, SNDR {figure_db:.2f} dB (transistors)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    print(f"sndr_db = {figure_db:.3f}, spectrum written to {picture}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise MeasurementError("usage: python3 -m model.spectrum CODES PNG")
        main(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
