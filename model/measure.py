# ==============================================================================
# measure.py  figures taken from converter waveforms
# ==============================================================================
"""Measurements shared by the converter benches and the model.

Every function raises MeasurementError rather than return a figure from input
that it cannot read, so a bench that lost a waveform fails instead of passing.
"""

import math
import re
from pathlib import Path

import numpy as np

BITS = 8
FULL_SCALE_CODES = 2 ** BITS


class MeasurementError(ValueError):
    """Input from which no figure can be taken."""


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------
def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. The first column is time.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform table at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path} has no time column in its header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def printed_values(text, names):
    """The one value printed as `name = value` by a simulation, for each name."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, flags=re.MULTILINE)
        if len(matches) != 1:
            raise MeasurementError(f"expected one {name} line, found {len(matches)}")
        try:
            value = float(matches[0])
        except ValueError:
            raise MeasurementError(f"{name} reads {matches[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} reads {value}")
        values[name] = value
    return values


def column(table, name):
    """One named column, failing plainly when it is absent."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasurementError(f"the table has no column {name}")


def value_at(time, values, instants):
    """Values linearly interpolated at the given instants, all inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, values)


# ------------------------------------------------------------------------------
# Output codes
# ------------------------------------------------------------------------------
def read_codes(table, instants, vdd):
    """Output codes and valid flags read at the given instants.

    The code bits are columns code7 to code0 and valid, as logic levels in volts.
    A bit more than 10% of vdd away from both rails is undecided and fails the reading.
    """
    time = table["time"]
    codes = np.zeros(len(instants), dtype=int)
    for bit in range(BITS):
        level = value_at(time, column(table, f"code{bit}"), instants)
        codes += _logic(level, vdd, f"code{bit}").astype(int) << bit
    valid = _logic(value_at(time, column(table, "valid"), instants), vdd, "valid")
    return codes, valid


def _logic(level, vdd, name):
    if np.any(np.abs(level - vdd / 2) < 0.4 * vdd):
        raise MeasurementError(f"{name} is between logic levels at a read instant")
    return level > vdd / 2


# ------------------------------------------------------------------------------
# Sine: SNDR of a coherent record
# ------------------------------------------------------------------------------
def alias_bin(signal_bin, samples):
    """Bin of the first Nyquist zone at which a tone of signal_bin cycles a record appears.

    A tone in any zone folds onto one bin from 1 to samples / 2 - 1 (bin 43 of
    64 onto bin 21). A tone that folds onto DC or exactly onto half the record,
    or whose cycles share a factor with the record, is refused.
    """
    try:
        whole = int(signal_bin)
    except (TypeError, ValueError, OverflowError):
        whole = None
    if isinstance(signal_bin, (bool, np.bool_)) or whole is None or whole != signal_bin or whole < 1:
        raise MeasurementError(f"signal bin {signal_bin!r} is not a positive whole number")
    signal_bin = whole
    folded = signal_bin % samples
    folded = min(folded, samples - folded)
    if folded == 0 or 2 * folded == samples:
        raise MeasurementError(f"signal bin {signal_bin} folds onto DC or half the record")
    if math.gcd(signal_bin, samples) != 1:
        raise MeasurementError("the signal bin and record length share a factor, so the record repeats")
    return folded


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled record, in dB.

    The signal is the power of the bin pair at the alias of signal_bin, and
    noise and distortion are every other bin but DC.
    """
    codes = np.asarray(codes, dtype=float)
    samples = codes.size
    if samples < 8:
        raise MeasurementError("a record of fewer than 8 samples")
    signal_bin = alias_bin(signal_bin, samples)
    power = np.abs(np.fft.fft(codes - codes.mean())) ** 2
    signal = power[signal_bin] + power[samples - signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("the record holds no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def ideal_codes(instants, frequency, amplitude, phase, offset, full_scale=1.6):
    """Codes of an ideal 8-bit quantiser for a sine of differential amplitude (volts)."""
    voltage = offset + amplitude * np.sin(2 * np.pi * frequency * np.asarray(instants) + phase)
    return quantise(voltage, full_scale)


def clipped_sine_error_lsb(codes, cycles_per_sample, amplitude, phase_deg, window_deg=10.0,
                           offset=0.0, full_scale=1.6, step_deg=0.01):
    """Largest distance of the codes from an ideal clipped quantiser of the sine, in LSB.

    phase_deg is the sine's expected phase at the first code. The sampling
    instant is not known to a nanosecond, so the phase is fitted within
    window_deg of it: the figure is the least, over phases on a step_deg grid,
    of the largest distance between the codes and the ideal clipped codes at that
    phase. The window is narrow enough that an inverted record, or one a period
    late, lies outside it.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise MeasurementError("a clipped-sine record needs at least 8 codes")
    if not np.all(np.isfinite(codes)) or np.any((codes < 0) | (codes > FULL_SCALE_CODES - 1)):
        raise MeasurementError("a code is not a converter code")
    turns = cycles_per_sample * np.arange(codes.size)
    phases = np.radians(phase_deg + np.arange(-window_deg, window_deg + step_deg / 2, step_deg))
    voltage = offset + amplitude * np.sin(2 * np.pi * turns[None, :] + phases[:, None])
    distance = np.max(np.abs(codes[None, :] - quantise(voltage, full_scale)), axis=1)
    return float(distance.min())


def quantise(voltage, full_scale=1.6):
    """Ideal transfer of the converter: code = floor(128 (1 + v / Vref)), clipped."""
    lsb = full_scale / FULL_SCALE_CODES
    codes = np.floor(np.asarray(voltage) / lsb) + FULL_SCALE_CODES / 2
    return np.clip(codes, 0, FULL_SCALE_CODES - 1).astype(int)


# ------------------------------------------------------------------------------
# Ramp: distance from the endpoint line
# ------------------------------------------------------------------------------
def endpoint_error_lsb(codes):
    """Largest distance of the codes from the straight line through the first and last."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 3:
        raise MeasurementError("an endpoint line needs at least three codes")
    steps = np.arange(codes.size)
    line = codes[0] + (codes[-1] - codes[0]) * steps / (codes.size - 1)
    return float(np.max(np.abs(codes - line)))


# ------------------------------------------------------------------------------
# Wake: release to the first settled valid code
# ------------------------------------------------------------------------------
def wake_time(instants, codes, valid, release, settled_count=4):
    """Time from release to the first valid code within 1 LSB of the settled value.

    The settled value is the median of the last settled_count codes; every later
    code must stay within 1 LSB of it too. Codes before release are ignored.
    """
    instants = np.asarray(instants, dtype=float)
    codes = np.asarray(codes, dtype=float)
    valid = np.asarray(valid, dtype=bool)
    if not instants.size == codes.size == valid.size:
        raise MeasurementError("instants, codes and valid flags differ in length")
    after = instants > release
    if np.count_nonzero(after & valid) < settled_count:
        raise MeasurementError("too few valid codes after release")
    tail = codes[after & valid][-settled_count:]
    settled = np.median(tail)
    inside = (np.abs(codes - settled) <= 1) & valid & after
    for index in np.flatnonzero(after):
        if np.all(inside[index:]):
            return float(instants[index] - release)
    raise MeasurementError("the codes never settle within 1 LSB")


# ------------------------------------------------------------------------------
# Ramp: levels and latency
# ------------------------------------------------------------------------------
def ramp_codes(first=19, spacing=7, steps=32):
    """Code centres of the ramp steps."""
    return first + spacing * np.arange(steps)


def code_centre_volts(codes, full_scale=1.6):
    """Differential input at the centre of each code."""
    lsb = full_scale / FULL_SCALE_CODES
    return (np.asarray(codes) - FULL_SCALE_CODES / 2 + 0.5) * lsb


def align_latency(codes, first_step, expected, candidates):
    """Latency in periods that best matches the codes to the steps.

    codes[k] is the code read in period k, and step j is sampled in period
    first_step + j. The latency is the candidate whose codes lie nearest the
    expected ones, and a tie between candidates fails the reading.
    """
    expected = np.asarray(expected, dtype=float)
    scores = {}
    for latency in candidates:
        start = first_step + latency
        if start < 0 or start + expected.size > len(codes):
            continue
        scores[latency] = float(np.sum(np.abs(np.asarray(codes[start:start + expected.size]) - expected)))
    if not scores:
        raise MeasurementError("no candidate latency fits inside the record")
    ranked = sorted(scores.items(), key=lambda item: item[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise MeasurementError("two latencies match the ramp equally well")
    return ranked[0][0]
