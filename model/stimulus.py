# ==============================================================================
# stimulus.py  sine stimulus shared by adc_sine and the model
# ==============================================================================
"""Reads the stimulus file and, run as a program, writes it anew.

The phase is chosen where an ideal 8-bit quantiser on the 64-sample record
changes least against a small offset (Design review, section 1), and the ideal SNDR at
that phase is recorded beside it. The sine of adc_sine and the sub-sampled sine
of adc_subsample each get their own phase and figure.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from model.measure import (MeasurementError, code_centre_volts, ideal_codes, ramp_codes,
                           read_codes, sndr_db)

STIMULUS = Path(__file__).resolve().parent.parent / "bench" / "stimulus.spice"
RAMP = STIMULUS.parent / "ramp.spice"

CLOCK_HZ = 10e6
SAMPLES = 64
SIGNAL_BIN = 31
SUBSAMPLE_BIN = 43
AMPLITUDE_DBFS = -1.0
FULL_SCALE_V = 1.6
OFFSET_SPAN_LSB = 0.25
OVERRANGE_DB = 3.0
OVERRANGE_SAMPLES = 32

# clk rises first at CLOCK_DELAY_NS; the front end samples SAMPLE_DELAY_NS after
# a rising edge (the falling edge of p2e, just before the next rising edge), and
# the outputs are read READ_DELAY_NS after a rising edge
CLOCK_DELAY_NS = 5
SAMPLE_DELAY_NS = 98
READ_DELAY_NS = 60


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path=STIMULUS):
    """The .param values of the stimulus file, as floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no stimulus file at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(".param"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unreadable .param line")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(2)} is not a number") from None
    needed = ("clock_hz", "samples", "signal_bin", "amplitude_v", "phase_deg", "offset_v",
              "ideal_sndr_db", "warmup_periods", "clock_delay_ns", "sample_delay_ns",
              "read_delay_ns", "ramp_pd_ns", "ramp_hold_ns", "ramp_steps", "ramp_first_code",
              "ramp_code_spacing", "overrange_db", "overrange_samples", "subsample_bin",
              "subsample_phase_deg", "subsample_ideal_sndr_db")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def subsampled(stimulus):
    """The stimulus with the bin, phase and ideal figure of the sub-sampled sine."""
    view = dict(stimulus)
    view["signal_bin"] = stimulus["subsample_bin"]
    view["phase_deg"] = stimulus["subsample_phase_deg"]
    view["ideal_sndr_db"] = stimulus["subsample_ideal_sndr_db"]
    return view


def read_instants(stimulus, end):
    """Instants at which the output code is read, one a period, up to end."""
    period = 1 / stimulus["clock_hz"]
    first = (stimulus["clock_delay_ns"] + stimulus["read_delay_ns"]) * 1e-9
    return np.arange(first, end, period)


def final_record(table, stimulus, vdd):
    """The last `samples` codes of a converter run, read once a period, every one valid."""
    codes, valid = read_codes(table, read_instants(stimulus, table["time"][-1]), vdd)
    samples = int(stimulus["samples"])
    if codes.size < samples or not np.all(valid[-samples:]):
        raise MeasurementError(f"fewer than {samples} valid codes at the end of the run")
    return codes[-samples:]


def signal_hz(stimulus):
    return stimulus["clock_hz"] * stimulus["signal_bin"] / stimulus["samples"]


def ideal_sndr(stimulus, offset_v=None, phase_deg=None):
    """SNDR of the ideal quantiser on the stimulus record."""
    samples = int(stimulus["samples"])
    instants = np.arange(samples) / stimulus["clock_hz"]
    codes = ideal_codes(instants, signal_hz(stimulus), stimulus["amplitude_v"],
                        math.radians(stimulus["phase_deg"] if phase_deg is None else phase_deg),
                        stimulus["offset_v"] if offset_v is None else offset_v, FULL_SCALE_V)
    return sndr_db(codes, int(stimulus["signal_bin"]))


# ------------------------------------------------------------------------------
# Choice of phase
# ------------------------------------------------------------------------------
def flattest_phase(base):
    """Phase (degrees) whose ideal SNDR moves least over offsets of +-0.25 LSB.

    Phases repeat every 360/64 degrees on a coherent record, so one such span is searched.
    """
    lsb = FULL_SCALE_V / 256
    offsets = np.linspace(-OFFSET_SPAN_LSB, OFFSET_SPAN_LSB, 11) * lsb
    best = None
    for phase in np.arange(0.0, 360.0 / SAMPLES, 0.05):
        figures = [ideal_sndr(base, offset_v=offset, phase_deg=phase) for offset in offsets]
        spread = max(figures) - min(figures)
        if best is None or spread < best[0] - 1e-9:
            best = (spread, phase, figures[len(figures) // 2])
    return best


def write(path=STIMULUS):
    amplitude = FULL_SCALE_V / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    base = {"clock_hz": CLOCK_HZ, "samples": SAMPLES, "signal_bin": SIGNAL_BIN,
            "amplitude_v": amplitude, "offset_v": 0.0, "phase_deg": 0.0}
    spread, phase, figure = flattest_phase(base)
    sub_spread, sub_phase, sub_figure = flattest_phase(dict(base, signal_bin=SUBSAMPLE_BIN))
    lines = [
        "* ==============================================================================",
        "* stimulus.spice  sine stimulus of adc_sine and the model",
        "* ==============================================================================",
        "* Generated by python3 -m model.stimulus; do not edit by hand.",
        f"* The ideal 8-bit quantiser gives {figure:.2f} dB on this record, and moves by",
        f"* {spread:.2f} dB over offsets of +-{OFFSET_SPAN_LSB} LSB at this phase.",
        "* phase_deg is the sine's phase at the first sampling instant of the record.",
        f".param clock_hz = {CLOCK_HZ:.6g}",
        f".param samples = {SAMPLES}",
        f".param signal_bin = {SIGNAL_BIN}",
        f".param amplitude_v = {amplitude:.6f}",
        f".param phase_deg = {phase:.2f}",
        ".param offset_v = 0",
        f".param ideal_sndr_db = {figure:.2f}",
        ".param warmup_periods = 6",
        "* clock and read timing, from the first clk rising edge",
        f".param clock_delay_ns = {CLOCK_DELAY_NS}",
        f".param sample_delay_ns = {SAMPLE_DELAY_NS}",
        f".param read_delay_ns = {READ_DELAY_NS}",
        "* ramp of adc_ramp: power-down, release, hold, then one step a period",
        ".param ramp_pd_ns = 500",
        ".param ramp_hold_ns = 2200",
        ".param ramp_steps = 32",
        ".param ramp_first_code = 19",
        ".param ramp_code_spacing = 7",
        "* over-range sine of adc_overrange: 3 dB above the sine, 2 dB over full scale",
        f".param overrange_db = {OVERRANGE_DB:g}",
        f".param overrange_samples = {OVERRANGE_SAMPLES}",
        f"* sub-sampled sine of adc_subsample: {SUBSAMPLE_BIN}/{SAMPLES} of the clock, in the second",
        "* Nyquist zone, with the amplitude and record above. The ideal quantiser gives",
        f"* {sub_figure:.2f} dB at its alias, and moves by {sub_spread:.2f} dB over the same offsets.",
        f".param subsample_bin = {SUBSAMPLE_BIN}",
        f".param subsample_phase_deg = {sub_phase:.2f}",
        f".param subsample_ideal_sndr_db = {sub_figure:.2f}",
        "",
    ]
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Ramp of adc_ramp
# ------------------------------------------------------------------------------
def ramp_edges(stimulus):
    """Step levels (differential volts) and the times of their edges.

    Step k is sampled on the sampling edge of period first_step + k, and its edge
    falls half a period before that edge. Step 0 is also the level held through
    power-down and the wake.
    """
    period = 1 / stimulus["clock_hz"]
    clock = stimulus["clock_delay_ns"] * 1e-9
    release = clock + stimulus["ramp_pd_ns"] * 1e-9
    first_step = round((release + stimulus["ramp_hold_ns"] * 1e-9 - clock) / period)
    levels = code_centre_volts(ramp_codes(int(stimulus["ramp_first_code"]),
                                          int(stimulus["ramp_code_spacing"]),
                                          int(stimulus["ramp_steps"])), FULL_SCALE_V)
    sample = stimulus["sample_delay_ns"] * 1e-9
    edges = clock + (first_step + np.arange(levels.size)) * period + sample - period / 2
    return first_step, levels, edges


def write_ramp(path=RAMP, stimulus_path=STIMULUS):
    stim = read(stimulus_path)
    first_step, levels, edges = ramp_edges(stim)
    rise = 1e-9

    def pwl(sign):
        points = [(0.0, 0.9 + sign * levels[0] / 2)]
        for level, before, edge in zip(levels[1:], levels[:-1], edges[1:]):
            points.append((edge, 0.9 + sign * before / 2))
            points.append((edge + rise, 0.9 + sign * level / 2))
        return "\n".join(f"+ {time:.4e} {value:.6f}" for time, value in points)

    lines = [
        "* ==============================================================================",
        "* ramp.spice  input steps of adc_ramp",
        "* ==============================================================================",
        "* Generated by python3 -m model.stimulus; do not edit by hand.",
        f"* Step k is sampled in period {first_step} + k, and its edge falls half a period",
        "* before that sampling edge.",
        "vrampp  inp_src 0 pwl(",
        pwl(+1),
        "+ )",
        "vrampn  inn_src 0 pwl(",
        pwl(-1),
        "+ )",
        "",
    ]
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else STIMULUS)
    write_ramp(Path(sys.argv[2]) if len(sys.argv) > 2 else RAMP,
               Path(sys.argv[1]) if len(sys.argv) > 1 else STIMULUS)
