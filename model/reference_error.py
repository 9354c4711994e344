# ==============================================================================
# reference_error.py  reference error at the end of each stage-1 amplify
# ==============================================================================
"""Spread of vrefp - vrefn over the ends of the stage-1 amplifies of a record.

Each amplify ends where p2e falls through mid-rail, and the reference is read
ahead of that edge, as stage1_settling reads its output. The figure is the
largest distance of a reading from the mean of all readings, in mV.
"""

import numpy as np

from model.measure import MeasurementError, column, value_at

READ_AHEAD = 0.5e-9


def falling_edges(time, signal, level):
    """Instants where signal falls through level, interpolated."""
    above = signal > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    return time[index] + (signal[index] - level) / (signal[index] - signal[index + 1]) \
        * (time[index + 1] - time[index])


def amplify_ends(time, p2e, vdd, start, count):
    """The first count falling edges of p2e through vdd/2 after start."""
    edges = falling_edges(np.asarray(time, dtype=float), np.asarray(p2e, dtype=float), vdd / 2)
    edges = edges[edges > start]
    if edges.size < count:
        raise MeasurementError(f"{edges.size} amplify ends after {start * 1e9:.1f} ns, {count} needed")
    return edges[:count]


def reference_error_mv(time, reference, p2e, vdd, start, count, ahead=READ_AHEAD):
    """Largest distance of the reference at the amplify ends from its mean, mV."""
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not time.size == reference.size == np.asarray(p2e).size:
        raise MeasurementError("time, reference and p2e differ in length")
    if count < 2:
        raise MeasurementError("a reference spread needs at least two amplify ends")
    if not np.all(np.isfinite(reference)):
        raise MeasurementError("the reference holds a value that is not finite")
    readings = value_at(time, reference, amplify_ends(time, p2e, vdd, start, count) - ahead)
    return float(np.max(np.abs(readings - readings.mean())) * 1e3)


def from_table(table, vdd, start, count):
    """The figure from a table with the columns vref and xdut.p2e."""
    return reference_error_mv(table["time"], column(table, "vref"), column(table, "xdut.p2e"),
                              vdd, start, count)
