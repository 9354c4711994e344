# ==============================================================================
# test_reference_error.py  reference error at the stage-1 amplify ends
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasurementError, read_table
from model.reference_error import amplify_ends, from_table, reference_error_mv

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 100e-9
STEP = 0.05e-9


def waveforms(levels, glitch=0.0, kick=0.0):
    """p2e falling at 98 ns + k periods with 1 ns edges, and a reference.

    The reference holds levels[k] in the 2 ns before fall k and 0.8 V
    elsewhere, plus glitch in the 2 ns before each rising edge and kick from
    0.2 ns before each fall, which a reading 0.5 ns ahead must miss.
    """
    time = np.arange(0, PERIOD * len(levels) + 10e-9, STEP)
    phase = np.mod(time, PERIOD)
    p2e = np.interp(phase, [0, 48e-9, 49e-9, 97.5e-9, 98.5e-9, PERIOD], [0, 0, VDD, VDD, 0, 0])
    reference = np.full_like(time, 0.8)
    period = np.floor(time / PERIOD).astype(int)
    for index, level in enumerate(levels):
        fall = index * PERIOD + 98e-9
        reference[(time > fall - 2e-9) & (time < fall - 0.2e-9) & (period == index)] = level
        reference[(time >= fall - 0.2e-9) & (time < fall + 1e-9)] = level + kick
        rise = index * PERIOD + 48.5e-9
        reference[(time > rise - 2e-9) & (time < rise)] = 0.8 + glitch
    return time, reference, p2e


def test_known_answer():
    time, reference, p2e = waveforms([0.800, 0.801, 0.799, 0.800])
    assert reference_error_mv(time, reference, p2e, VDD, 0, 4) == pytest.approx(1.0, abs=1e-6)


def test_twice_the_spread_reads_twice():
    time, reference, p2e = waveforms([0.800, 0.802, 0.798, 0.800])
    assert reference_error_mv(time, reference, p2e, VDD, 0, 4) == pytest.approx(2.0, abs=1e-6)


def test_largest_distance_in_either_order():
    # mean 0.80025 V: distances 1.75 mV and 1.25 mV
    for levels in ([0.802, 0.799, 0.800, 0.800], [0.800, 0.800, 0.799, 0.802],
                   [0.798, 0.801, 0.800, 0.800]):
        time, reference, p2e = waveforms(levels)
        assert reference_error_mv(time, reference, p2e, VDD, 0, 4) == pytest.approx(1.75, abs=1e-6)


def test_reads_before_the_falling_edge_only():
    # a glitch before each rising edge and a kick on each falling edge are not read
    time, reference, p2e = waveforms([0.800, 0.801, 0.799, 0.800], glitch=0.05, kick=0.02)
    assert reference_error_mv(time, reference, p2e, VDD, 0, 4) == pytest.approx(1.0, abs=1e-6)


def test_amplify_ends_fall_through_mid_rail():
    time, _, p2e = waveforms([0.8] * 3)
    ends = amplify_ends(time, p2e, VDD, 0, 3)
    assert ends == pytest.approx(98e-9 + PERIOD * np.arange(3), abs=1e-12)


def test_start_leaves_out_earlier_amplifies():
    time, reference, p2e = waveforms([0.810, 0.800, 0.801, 0.799])
    assert reference_error_mv(time, reference, p2e, VDD, 120e-9, 3) == pytest.approx(1.0, abs=1e-6)


def test_too_few_amplify_ends_fail():
    time, reference, p2e = waveforms([0.8] * 3)
    with pytest.raises(MeasurementError, match="amplify ends"):
        reference_error_mv(time, reference, p2e, VDD, 0, 4)


def test_flat_p2e_fails():
    time, reference, _ = waveforms([0.8] * 3)
    with pytest.raises(MeasurementError):
        reference_error_mv(time, reference, np.zeros_like(time), VDD, 0, 2)


@pytest.mark.parametrize("damage", ["nan", "short", "one"])
def test_damaged_input_fails(damage):
    time, reference, p2e = waveforms([0.8] * 4)
    count = 4
    if damage == "nan":
        reference[10] = np.nan
    elif damage == "short":
        reference = reference[:-5]
    else:
        count = 1
    with pytest.raises(MeasurementError):
        reference_error_mv(time, reference, p2e, VDD, 0, count)


def test_table_known_answer():
    table = read_table(CASES / "references.txt")
    assert from_table(table, VDD, 0, 4) == pytest.approx(1.0, abs=1e-6)


def test_table_without_p2e_fails():
    table = read_table(CASES / "references.txt")
    del table["v(xdut.p2e)"]
    with pytest.raises(MeasurementError, match="xdut.p2e"):
        from_table(table, VDD, 0, 4)


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "references_garbled.txt")
