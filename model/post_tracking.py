# ==============================================================================
# post_tracking.py  bandwidth of the tracking network from its tones
# ==============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasurementError, column, read_table

WINDOW_S = 20e-9
GRID_POINTS = 2 ** 12
TONE_FRACTION = 0.1
MIN_TONES = 4
# The lowest tone must lag by far less than this, or the response is inverted
# or belongs to another node.
LOWEST_LAG_LIMIT_DEG = 45.0


def tone_gains(time, source, response, window=WINDOW_S, points=GRID_POINTS):
    """Tone frequencies of the source over the last window of a record, and the response's gain at each.

    Every tone must make a whole number of cycles in the window. Both
    waveforms are interpolated onto one even grid, and a tone is any bin of
    the source within TONE_FRACTION of the largest.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 8 or time[-1] - time[0] < window:
        raise MeasurementError(f"the record is shorter than the {window * 1e9:.0f} ns window")
    grid = time[-1] - window + window * np.arange(points) / points
    source_bins = np.fft.rfft(np.interp(grid, time, source))
    response_bins = np.fft.rfft(np.interp(grid, time, response))
    magnitude = np.abs(source_bins)
    magnitude[0] = 0.0
    if not magnitude.max() > 0:
        raise MeasurementError("the source holds no tone")
    tones = np.flatnonzero(magnitude > TONE_FRACTION * magnitude.max())
    if tones.size < MIN_TONES:
        raise MeasurementError(f"the source holds {tones.size} tones, {MIN_TONES} at least are needed")
    return tones / window, response_bins[tones] / source_bins[tones]


def bandwidth_hz(frequencies, gains):
    """Frequency at which the gain has fallen 3 dB below its DC value.

    The inverse power gain of one pole is a straight line against frequency
    squared. The DC value is that line through the two lowest tones, taken
    back to zero, so that a lowest tone near the pole does not raise the
    figure. Between the two tones around the crossing the same line is used.
    """
    inverse = 1.0 / np.abs(gains) ** 2
    squared = np.asarray(frequencies, dtype=float) ** 2
    slope = (inverse[1] - inverse[0]) / (squared[1] - squared[0])
    at_dc = inverse[0] - slope * squared[0]
    if not at_dc > 0:
        raise MeasurementError("the two lowest tones give no DC gain")
    inverse = inverse / at_dc
    beyond = np.flatnonzero(inverse >= 2.0)
    if beyond.size == 0:
        raise MeasurementError(f"the gain stays within 3 dB up to {frequencies[-1] * 1e-6:.0f} MHz")
    upper = beyond[0]
    if upper == 0:
        raise MeasurementError("the gain is 3 dB down at the lowest tone")
    lower = upper - 1
    share = (2.0 - inverse[lower]) / (inverse[upper] - inverse[lower])
    crossing = squared[lower] + share * (squared[upper] - squared[lower])
    return float(math.sqrt(crossing))


def delay_s(frequencies, gains):
    """Delay of the response at the lowest tone, from its phase lag."""
    lag = -float(np.angle(gains[0]))
    if abs(math.degrees(lag)) > LOWEST_LAG_LIMIT_DEG:
        raise MeasurementError(f"the lowest tone lags by {math.degrees(lag):.0f} degrees")
    return lag / (2 * math.pi * frequencies[0])


def figures(tables):
    """Bandwidth and delay of each set, the lower bandwidth, and the delay of A less that of B."""
    values = {}
    for name, table in tables.items():
        frequencies, gains = tone_gains(table["time"], column(table, "source"), column(table, "held"))
        values[f"bandwidth_{name}_mhz"] = bandwidth_hz(frequencies, gains) * 1e-6
        values[f"delay_{name}_ps"] = delay_s(frequencies, gains) * 1e12
    values["bandwidth_mhz"] = min(values[f"bandwidth_{name}_mhz"] for name in tables)
    values["skew_ps"] = values["delay_a_ps"] - values["delay_b_ps"]
    return values


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    tables = {name: read_table(run / f"tracking_{name}.txt") for name in ("a", "b")}
    for name, value in figures(tables).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"post_tracking: {error}", file=sys.stderr)
        sys.exit(1)
