# ==============================================================================
# test_blocks.py  waveform arithmetic and readers of the model's block runs
# ==============================================================================
import math

import numpy as np
import pytest

from model import blocks, pipeline


def amplify_waveform(tau=2e-9, slew=1e8, step=0.6, drift=1e5, length=45e-9):
    """Slewing, then one pole and a slow straight drift, from t = 0."""
    time = np.linspace(0, length, 4501)
    slewing = (step - slew * tau) / slew
    rising = np.minimum(time, slewing) * slew
    tail = step - slew * tau * np.exp(-np.maximum(time - slewing, 0) / tau)
    return time, np.where(time < slewing, rising, tail) + drift * time


def test_time_constant_of_a_known_tail():
    for tau in (1.5e-9, 3e-9):
        time, signal = amplify_waveform(tau=tau)
        assert blocks.time_constant(time, signal, 0.0, time[-1]) == pytest.approx(tau, rel=0.03)


def test_time_constant_of_a_falling_step():
    time, signal = amplify_waveform(tau=2.5e-9)
    assert blocks.time_constant(time, -signal, 0.0, time[-1]) == pytest.approx(2.5e-9, rel=0.03)


def test_time_constant_of_a_flat_window_fails():
    time = np.linspace(0, 45e-9, 451)
    with pytest.raises(blocks.BlockError):
        blocks.time_constant(time, np.ones_like(time) + 1e-3 * np.sin(time / 1e-9), 0.0, time[-1])


def test_slew_rate_of_a_known_ramp():
    time, signal = amplify_waveform(slew=2e8)
    assert blocks.slew_rate(time, signal, 0.5e-9, time[-1]) == pytest.approx(2e8 + 1e5, rel=0.01)
    assert blocks.slew_rate(time, -signal, 0.5e-9, time[-1]) == pytest.approx(2e8 + 1e5, rel=0.01)


def test_edges_are_found_in_order_and_sense():
    time = np.linspace(0, 400e-9, 4001)
    clock = 0.9 + 0.9 * np.sign(np.sin(2 * math.pi * time / 100e-9 + 1e-3))
    falls = blocks.falling_edges(time, clock, 0.9)
    rises = blocks.rising_edges(time, clock, 0.9)
    assert falls[:2] == pytest.approx([50e-9, 150e-9], abs=0.2e-9)
    assert rises[:2] == pytest.approx([100e-9, 200e-9], abs=0.2e-9)


def test_static_target_inverts_settling():
    for target in (0.05, -0.7, 0.75):
        reached = float(pipeline.settle(0.0, target, 4e-9, 6e7, 20e-9))
        assert blocks.static_target(0.0, reached, 4e-9, 6e7, 20e-9) == pytest.approx(target, abs=1e-7)


def test_least_squares_recovers_a_known_residue():
    rng = np.random.default_rng(1)
    inputs = rng.uniform(-0.7, 0.7, 12)
    decisions = np.sign(np.round(inputs / 0.4))
    values = 2.01 * inputs + 0.004 * inputs ** 3 - 0.798 * decisions + 0.002
    fit, rms = blocks.least_squares([inputs, inputs ** 3, -decisions, np.ones_like(inputs)], values,
                                    ["gain", "cubic", "dac_step", "offset"])
    assert fit["gain"] == pytest.approx(2.01) and fit["dac_step"] == pytest.approx(0.798)
    assert rms < 1e-9
    with pytest.raises(blocks.BlockError):
        blocks.least_squares([inputs, 2 * inputs], values, ["a", "b"])


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time out1 v(p2)\n0 0.1 0\n1e-9 0.2 1.8\n2e-9 0.3 1.8\n")
    columns = blocks.read_columns(path, ["v(p2)", "out1"])
    assert list(columns["out1"]) == [0.1, 0.2, 0.3] and list(columns["v(p2)"]) == [0, 1.8, 1.8]


@pytest.mark.parametrize("text", ["", "time out1\n0 0.1\n", "time out1\n0 0.1\n1e-9 x\n2e-9 0.3\n",
                                  "time out1\n0 0.1\n1e-9 0.2 0.4\n2e-9 0.3\n",
                                  "time out2\n0 0.1\n1e-9 0.2\n2e-9 0.3\n"])
def test_short_garbled_or_wrong_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, ["out1"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "none.txt", ["out1"])


def comparator_output(shift=0.0, drop=None):
    lines = []
    for label, offset in (("after_high", 0.001), ("after_low", -0.002)):
        for name, nominal, _, _ in blocks.COMPARATORS:
            if f"{label}_{name}" != drop:
                lines.append(f"{label}_{name} = {nominal + offset + shift}")
    return "\n".join(lines)


def test_comparator_thresholds_keep_their_order():
    comparators = blocks.comparator_parameters(comparator_output())
    assert comparators["s1h"].after_high == pytest.approx(0.201)
    assert comparators["s1h"].after_low == pytest.approx(0.198)
    assert comparators["f1"].after_low == pytest.approx(-0.402)
    assert len(comparators) == 15


def test_comparator_missing_or_at_the_window_edge_fails():
    with pytest.raises(blocks.BlockError):
        blocks.comparator_parameters(comparator_output(drop="after_low_s4l"))
    with pytest.raises(blocks.BlockError):
        blocks.comparator_parameters(comparator_output(shift=blocks.SEARCH_SPAN))


def test_comparator_search_brackets_every_comparator():
    lines = blocks.comparator_search(span=0.064, steps=3)
    assert lines.count("tran 0.1n 200n 0 0.5n") == 6
    assert "alter vsign dc=1" in lines and "alter vsign dc=-1" in lines
    assert sum(line.startswith("let low_") for line in lines) == 2 * len(blocks.COMPARATORS)


def test_comparator_deck_takes_the_wrapper_of_each_threshold():
    deck = blocks.comparator_deck("header.spice", "netlist.spice", 1.8)
    instances = [line.split() for line in deck.splitlines() if line.startswith("x_")]
    cells = {fields[0][2:]: fields[-1] for fields in instances}
    assert len(cells) == 15
    assert {cells[f"s{stage}{side}"] for stage in range(1, 7) for side in "hl"} == {"comparator_quarter"}
    assert {cells[name] for name in ("f1", "f2", "f3")} == {"comparator_half"}
    assert not any("m=" in field or "ratio" in field for fields in instances for field in fields)
