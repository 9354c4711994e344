# ==============================================================================
# test_tracking.py  known answers for the tracking bandwidth post script
# ==============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import post_tracking
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TONES_HZ = (50e6, 100e6, 200e6, 300e6, 500e6, 700e6, 1e9, 1.5e9, 2e9, 3e9)


def record(corner_hz, delay=0.0, sign=1.0, tones=TONES_HZ, stop=40e-9):
    """Uneven time points, a sum of tones, and their response through one pole and a delay."""
    steps = np.random.default_rng(7).uniform(2e-12, 10e-12, int(stop / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    source = np.zeros_like(time)
    held = np.zeros_like(time)
    for frequency in tones:
        gain = 1 / (1 + 1j * frequency / corner_hz) * np.exp(-2j * math.pi * frequency * delay)
        angle = 2 * math.pi * frequency * time
        source += 0.004 * np.sin(angle)
        held += sign * 0.004 * abs(gain) * np.sin(angle + np.angle(gain))
    return {"time": time, "source": source, "held": held}


def test_bandwidth_of_one_pole():
    table = record(800e6)
    frequencies, gains = post_tracking.tone_gains(table["time"], table["source"], table["held"])
    assert np.allclose(frequencies, TONES_HZ)
    assert post_tracking.bandwidth_hz(frequencies, gains) == pytest.approx(800e6, rel=0.01)
    table = record(150e6)
    frequencies, gains = post_tracking.tone_gains(table["time"], table["source"], table["held"])
    assert post_tracking.bandwidth_hz(frequencies, gains) == pytest.approx(150e6, rel=0.01)


def test_delay_is_the_pole_lag_plus_the_delay():
    table = record(800e6, delay=30e-12)
    frequencies, gains = post_tracking.tone_gains(table["time"], table["source"], table["held"])
    expected = 30e-12 + math.atan(50e6 / 800e6) / (2 * math.pi * 50e6)
    assert post_tracking.delay_s(frequencies, gains) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("slow, fast", [("a", "b"), ("b", "a")])
def test_lower_set_bandwidth_is_taken_in_either_order(slow, fast):
    tables = {slow: record(300e6, delay=50e-12), fast: record(900e6)}
    values = post_tracking.figures(dict(sorted(tables.items())))
    assert values["bandwidth_mhz"] == pytest.approx(300, rel=0.01)
    assert values[f"bandwidth_{fast}_mhz"] == pytest.approx(900, rel=0.01)
    later = 50 + (1 / 300e6 - 1 / 900e6) / (2 * math.pi) * 1e12
    assert values["skew_ps"] == pytest.approx(later if slow == "a" else -later, rel=0.05)


def test_inverted_response_fails():
    table = record(800e6, sign=-1.0)
    frequencies, gains = post_tracking.tone_gains(table["time"], table["source"], table["held"])
    with pytest.raises(MeasurementError):
        post_tracking.delay_s(frequencies, gains)


def test_response_within_3_db_to_the_last_tone_fails():
    table = record(40e9)
    frequencies, gains = post_tracking.tone_gains(table["time"], table["source"], table["held"])
    with pytest.raises(MeasurementError):
        post_tracking.bandwidth_hz(frequencies, gains)


@pytest.mark.parametrize("tones, stop", [((50e6, 100e6), 40e-9), (TONES_HZ, 15e-9), ((), 40e-9)])
def test_too_few_tones_or_a_short_record_fails(tones, stop):
    table = record(800e6, tones=tones, stop=stop)
    with pytest.raises(MeasurementError):
        post_tracking.tone_gains(table["time"], table["source"], table["held"])


def run_post(run):
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    return subprocess.run([sys.executable, "-m", "model.post_tracking"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write(path, table):
    rows = np.column_stack([table["time"], table["source"], table["held"]])
    np.savetxt(path, rows, header="time source held", comments=" ")


def test_post_script_prints_the_lower_bandwidth(tmp_path):
    write(tmp_path / "tracking_a.txt", record(600e6))
    write(tmp_path / "tracking_b.txt", record(400e6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["bandwidth_mhz"]) == pytest.approx(400, rel=0.01)
    assert float(printed["bandwidth_a_mhz"]) == pytest.approx(600, rel=0.01)


def test_post_script_without_a_table_fails(tmp_path):
    write(tmp_path / "tracking_a.txt", record(600e6))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "bandwidth_mhz" not in result.stdout


def test_pole_below_the_lowest_tone_fails():
    table = record(20e6)
    frequencies, gains = post_tracking.tone_gains(table["time"], table["source"], table["held"])
    with pytest.raises(MeasurementError):
        post_tracking.bandwidth_hz(frequencies, gains)
