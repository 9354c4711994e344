# ==============================================================================
# logic_vectors.py  decision vectors of the logic bench
# ==============================================================================
"""Decisions of the behavioural pipeline and the codes its correction gives.

Inputs are rounded to a grid of 2^-20 V so that a last-place difference of a
sine routine cannot move a sample across a threshold and change the file.
"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model.pipeline import (FLASH_THRESHOLDS, STAGE_THRESHOLD, VREF, Comparator, Pipeline,
                            ideal)

VECTORS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "logic_vectors.txt"

GRID_V = 2.0 ** -20

NYQUIST_BIN = 61
NYQUIST_RECORD = 128
NYQUIST_SAMPLES = 256
NYQUIST_DBFS = -1.0
NYQUIST_PHASE = 0.37

RAMP_SAMPLES = 1024
RAMP_SPAN_V = 0.81

OVERRANGE_BIN = 7
OVERRANGE_RECORD = 128
OVERRANGE_DBFS = 2.0
OVERRANGE_PHASE = 1.1

RANDOM_SAMPLES = 1024
RANDOM_SPAN_V = 0.85
RANDOM_SEED = 20
OFFSET_SEED = 21
STAGE_OFFSET_V = 0.060
MEMORY_OFFSET_V = 0.005
FLASH_OFFSET_V = 0.020


class VectorError(ValueError):
    """A stimulus that does not give the coverage it is written for."""


# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------
def on_grid(voltage):
    return np.round(np.asarray(voltage, dtype=float) / GRID_V) * GRID_V


def sine(samples, signal_bin, record, dbfs, phase):
    amplitude = VREF * 10 ** (dbfs / 20)
    return on_grid(amplitude * np.sin(2 * np.pi * signal_bin / record * np.arange(samples) + phase))


def offset_pipeline(seed=OFFSET_SEED):
    """Every comparator off by tens of mV, with a few mV of memory of its last decision."""
    rng = np.random.default_rng(seed)

    def comparator(threshold, spread):
        after_low = threshold + rng.uniform(-spread, spread)
        after_high = after_low + rng.uniform(-MEMORY_OFFSET_V, MEMORY_OFFSET_V)
        return Comparator(float(np.round(after_low, 4)), float(np.round(after_high, 4)))

    base = ideal()
    stages = tuple(replace(stage, high=comparator(STAGE_THRESHOLD, STAGE_OFFSET_V),
                           low=comparator(-STAGE_THRESHOLD, STAGE_OFFSET_V))
                   for stage in base.stages)
    flash = tuple(comparator(threshold, FLASH_OFFSET_V) for threshold in FLASH_THRESHOLDS)
    return replace(base, stages=stages, flash=flash)


def segments():
    """(description, pipeline, inputs) of every stimulus, in the order of the file."""
    nyquist = sine(NYQUIST_SAMPLES, NYQUIST_BIN, NYQUIST_RECORD, NYQUIST_DBFS, NYQUIST_PHASE)
    ramp = on_grid(np.linspace(-RAMP_SPAN_V, RAMP_SPAN_V, RAMP_SAMPLES))
    overrange = sine(OVERRANGE_RECORD, OVERRANGE_BIN, OVERRANGE_RECORD, OVERRANGE_DBFS,
                     OVERRANGE_PHASE)
    random = on_grid(np.random.default_rng(RANDOM_SEED).uniform(-RANDOM_SPAN_V, RANDOM_SPAN_V,
                                                                RANDOM_SAMPLES))
    return [
        (f"sine at {NYQUIST_DBFS:g} dBFS, {NYQUIST_BIN}/{NYQUIST_RECORD} of the clock, "
         "ideal pipeline", ideal(), nyquist),
        (f"ramp from {-RAMP_SPAN_V:g} V to {RAMP_SPAN_V:g} V, ideal pipeline", ideal(), ramp),
        (f"sine at +{OVERRANGE_DBFS:g} dBFS, {OVERRANGE_BIN}/{OVERRANGE_RECORD} of the clock, "
         "ideal pipeline", ideal(), overrange),
        (f"uniform inputs within +-{RANDOM_SPAN_V:g} V (seed {RANDOM_SEED}), comparators off by "
         f"up to {STAGE_OFFSET_V * 1e3:g} mV in the stages and {FLASH_OFFSET_V * 1e3:g} mV in "
         f"the flash (seed {OFFSET_SEED})", offset_pipeline(), random),
    ]


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------
def pack(conversion):
    """Rows of s1..s6 ({cNh, cNl}), flash ({f1, f2, f3}) and code."""
    bits = conversion.stage_bits.astype(int)
    stages = 2 * bits[:, :, 0] + bits[:, :, 1]
    flash = conversion.flash_bits.astype(int) @ np.array([4, 2, 1])
    return np.column_stack([stages, flash, conversion.codes.astype(int)])


def render():
    blocks, notes, first = [], [], 0
    for description, pipeline, inputs in segments():
        conversion = pipeline.convert(inputs)
        rows = pack(conversion)
        last = first + len(rows) - 1
        note = f"// samples {first} to {last}: {description}"
        if pipeline != ideal():
            reference = ideal().convert(inputs)
            moved = np.any(reference.stage_bits != conversion.stage_bits, axis=(1, 2))
            if not moved.any():
                raise VectorError("the offset set takes no decision that the ideal pipeline does not")
            note += f"; {int(moved.sum())} of them take a stage decision the ideal pipeline does not"
        notes.append(note)
        blocks.append(rows)
        first = last + 1
    rows = np.concatenate(blocks)
    ramp_codes = set(blocks[1][:, 7])
    if ramp_codes != set(range(256)):
        raise VectorError(f"the ramp misses {256 - len(ramp_codes)} codes")

    lines = [
        "// Generated by `python3 -m model.logic_vectors` from the behavioural pipeline model; do not edit.",
        "// One sample a line, in hex: s1 s2 s3 s4 s5 s6 flash code, with sN = {cNh, cNl} of stage N",
        "// and flash = {f1, f2, f3}. code is what the digital correction gives for the decisions.",
        *notes,
        f"// total {len(rows)} samples",
    ]
    lines += [" ".join(f"{value:x}" for value in row[:7]) + f" {row[7]:02x}" for row in rows]
    return "\n".join(lines) + "\n"


def main(path=VECTORS):
    Path(path).write_text(render())


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else VECTORS)
