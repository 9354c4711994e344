# ==============================================================================
# test_measure.py  known answers for the waveform measurements
# ==============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import stimulus
from model.measure import (MeasurementError, alias_bin, align_latency, clipped_sine_error_lsb,
                           code_centre_volts, endpoint_error_lsb, printed_values, quantise,
                           ramp_codes, read_codes, read_table, sndr_db, wake_time)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
def two_tones(second_ratio, samples=64, signal_bin=31, second_bin=5):
    k = np.arange(samples)
    return (100 * np.sin(2 * np.pi * signal_bin * k / samples + 0.3)
            + 100 * second_ratio * np.sin(2 * np.pi * second_bin * k / samples + 1.1) + 128)


def test_sndr_of_a_known_spur():
    assert sndr_db(two_tones(0.01), 31) == pytest.approx(40.0, abs=1e-6)
    assert sndr_db(two_tones(0.1), 31) == pytest.approx(20.0, abs=1e-6)


def test_sndr_takes_the_named_bin_as_signal():
    # the spur bin named as signal gives the negative of the true figure
    assert sndr_db(two_tones(0.01), 5) == pytest.approx(-40.0, abs=1e-6)


def test_ideal_quantiser_gives_the_recorded_figure():
    stim = stimulus.read()
    assert stimulus.ideal_sndr(stim) == pytest.approx(stim["ideal_sndr_db"], abs=0.01)


def test_recorded_phase_is_flat_against_offset():
    stim = stimulus.read()
    lsb = 1.6 / 256
    figures = [stimulus.ideal_sndr(stim, offset_v=x * lsb) for x in (-0.25, 0, 0.25)]
    assert max(figures) - min(figures) < 0.5


def test_ideal_quantiser_gives_the_recorded_subsampled_figure():
    stim = stimulus.subsampled(stimulus.read())
    assert stim["signal_bin"] == 43 and alias_bin(stim["signal_bin"], int(stim["samples"])) == 21
    assert stimulus.ideal_sndr(stim) == pytest.approx(stim["ideal_sndr_db"], abs=0.01)
    lsb = 1.6 / 256
    figures = [stimulus.ideal_sndr(stim, offset_v=x * lsb) for x in (-0.25, 0, 0.25)]
    assert max(figures) - min(figures) < 0.5


def test_subsampled_record_visits_the_phases_of_the_sine_record():
    # 43 k = 31 (53 k) mod 64, so sample k of the sub-sampled record sits at the
    # phase of sample 53 k mod 64 of the adc_sine record
    stim = stimulus.read()
    sub = stimulus.subsampled(stim)
    instants = np.arange(64) / stim["clock_hz"]

    def codes(values):
        return quantise(values["amplitude_v"] * np.sin(2 * np.pi * stimulus.signal_hz(values) * instants
                                                       + math.radians(values["phase_deg"])))
    assert sub["phase_deg"] == stim["phase_deg"]
    assert np.array_equal(codes(sub), codes(stim)[(53 * np.arange(64)) % 64])


@pytest.mark.parametrize("named", [43, 21, 85, 107])
def test_sndr_judges_a_tone_of_any_zone_at_its_alias(named):
    # 43/64 lies in the second Nyquist zone and folds onto bin 21, as do 85 and 107
    record = two_tones(0.01, signal_bin=43)
    assert sndr_db(record, named) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_a_second_zone_record_names_its_spur_in_either_zone():
    record = two_tones(0.1, signal_bin=43)
    assert sndr_db(record, 5) == pytest.approx(-20.0, abs=1e-6)
    assert sndr_db(record, 59) == pytest.approx(-20.0, abs=1e-6)


def test_alias_bins_of_a_record():
    assert [alias_bin(cycles, 64) for cycles in (1, 21, 31, 33, 43, 63, 65, 85, 107)] == \
        [1, 21, 31, 31, 21, 1, 1, 21, 21]


@pytest.mark.parametrize("codes, signal_bin", [
    (np.zeros(4), 1),
    (two_tones(0.01), 32),
    (two_tones(0.01), 96),
    (two_tones(0.01), 64),
    (two_tones(0.01), 128),
    (two_tones(0.01), 0),
    (two_tones(0.01, samples=64), 30),
    (two_tones(0.01, signal_bin=43), 86),
    (two_tones(0.01, signal_bin=43), -21),
    (two_tones(0.01, signal_bin=43), 21.5),
    (two_tones(0.01, signal_bin=43), "43"),
    (np.full(64, 7.0), 31),
    (np.full(64, 7.0), 43),
])
def test_sndr_refuses_unusable_records(codes, signal_bin):
    with pytest.raises(MeasurementError):
        sndr_db(codes, signal_bin)


def test_quantiser_transfer():
    lsb = 1.6 / 256
    assert list(quantise([-0.8, -lsb / 2, 0.0, lsb * 1.5, 0.79999, 0.9])) == [0, 127, 128, 129, 255, 255]


# ------------------------------------------------------------------------------
# Endpoint line
# ------------------------------------------------------------------------------
def test_endpoint_line_of_an_ideal_ramp_is_exact():
    assert endpoint_error_lsb(ramp_codes()) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_endpoint_error_picks_the_worst_in_either_order(order):
    codes = ramp_codes().astype(float)
    codes[5] += 2
    codes[20] -= 3
    assert endpoint_error_lsb(codes[::order]) == pytest.approx(3.0)


def test_endpoint_line_follows_a_gain_error():
    # a gain error moves the endpoints, so the line absorbs it
    assert endpoint_error_lsb(10 + 7.5 * np.arange(32)) == pytest.approx(0.0)


def test_code_centres_span_the_ramp():
    volts = code_centre_volts(ramp_codes())
    assert volts[0] == pytest.approx((19 - 127.5) * 1.6 / 256)
    assert np.all(quantise(volts) == ramp_codes())


# ------------------------------------------------------------------------------
# Wake time
# ------------------------------------------------------------------------------
def wake_record(first_good, total=20, release=1.0e-6, settled=100):
    instants = release + 0.05e-6 + 1e-7 * np.arange(total)
    codes = np.full(total, settled)
    codes[:first_good] = settled + 5
    valid = np.ones(total, dtype=bool)
    return instants, codes, valid, release


def test_wake_of_a_known_record():
    instants, codes, valid, release = wake_record(7)
    assert wake_time(instants, codes, valid, release) == pytest.approx(0.75e-6)


def test_wake_waits_for_the_last_excursion():
    instants, codes, valid, release = wake_record(3)
    codes[9] += 2
    assert wake_time(instants, codes, valid, release) == pytest.approx(1.05e-6)


def test_wake_ignores_codes_that_are_not_valid():
    instants, codes, valid, release = wake_record(0)
    valid[:4] = False
    assert wake_time(instants, codes, valid, release) == pytest.approx(0.45e-6)


def test_wake_fails_without_settling():
    instants, codes, valid, release = wake_record(0)
    codes[-8::2] += 3
    with pytest.raises(MeasurementError):
        wake_time(instants, codes, valid, release)


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("latency", [3, 5])
def test_latency_of_a_delayed_record(latency):
    expected = ramp_codes()
    codes = np.concatenate([np.full(10 + latency, expected[0]), expected, np.full(8, expected[-1])])
    assert align_latency(codes, 10, expected, range(2, 9)) == latency


def test_latency_tie_fails():
    with pytest.raises(MeasurementError):
        align_latency(np.full(60, 5), 10, np.full(32, 5), range(2, 9))


# ------------------------------------------------------------------------------
# Tables and codes
# ------------------------------------------------------------------------------
def write_codes_table(path, codes, vdd=1.8, period=1e-7):
    rows = []
    for index, code in enumerate(codes):
        for time in (index * period, index * period + period * 0.9):
            bits = [vdd * ((code >> bit) & 1) for bit in range(8)]
            rows.append([time] + bits + [vdd])
    header = "time " + " ".join(f"v(code{bit})" for bit in range(8)) + " v(valid)"
    np.savetxt(path, rows, header=header, comments=" ")


def write_reference_table(path, periods, spread=0.0, vdd=1.8, period=1e-7):
    """vrefp - vrefn of 0.8 V +- spread in turn, read before each fall of p2e at 3 ns + k periods."""
    rows = []
    for index in range(periods):
        level = 0.8 + spread * (-1) ** index
        start = index * period
        rows += [[start + 2.5e-9, level, 0.9, vdd], [start + 3.5e-9, level, 0.9, 0.0],
                 [start + 54e-9, level, 0.9, vdd], [start + 99e-9, level, 0.9, vdd]]
    np.savetxt(path, rows, header="time vref v(xdut.cm) v(xdut.p2e)", comments=" ")


def test_codes_read_back(tmp_path):
    write_codes_table(tmp_path / "t.txt", [3, 200, 129])
    table = read_table(tmp_path / "t.txt")
    codes, valid = read_codes(table, [0.5e-7, 1.5e-7, 2.5e-7], 1.8)
    assert list(codes) == [3, 200, 129]
    assert valid.all()


def test_mid_rail_bit_fails(tmp_path):
    write_codes_table(tmp_path / "t.txt", [3, 200])
    table = read_table(tmp_path / "t.txt")
    table["v(code7)"] = table["v(code7)"] * 0 + 0.9
    with pytest.raises(MeasurementError):
        read_codes(table, [0.5e-7], 1.8)


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "garbled_table.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    write_codes_table(tmp_path / "t.txt", [1, 2])
    table = read_table(tmp_path / "t.txt")
    del table["v(valid)"]
    with pytest.raises(MeasurementError):
        read_codes(table, [0.5e-7], 1.8)


# ------------------------------------------------------------------------------
# Post scripts end to end
# ------------------------------------------------------------------------------
def run_post(module, run):
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_ideal_sine(folder, name="sine.txt", view=dict):
    """A table of an ideal quantiser on the stimulus; returns the number of periods."""
    stim = view(stimulus.read())
    period = 1 / stim["clock_hz"]
    count = int(stim["samples"]) + 8
    sample_instants = np.arange(count) * period
    codes = quantise(stim["amplitude_v"] * np.sin(2 * np.pi * stimulus.signal_hz(stim)
                                                   * sample_instants + math.radians(stim["phase_deg"])))
    # output table starts at the first clk edge, so shift by the clock delay
    shifted = folder / "raw.txt"
    write_codes_table(shifted, codes)
    table = np.loadtxt(shifted, skiprows=1)
    table[:, 0] += stim["clock_delay_ns"] * 1e-9 + stim["read_delay_ns"] * 1e-9 - 0.5e-7
    header = "time " + " ".join(f"v(code{bit})" for bit in range(8)) + " v(valid)"
    np.savetxt(folder / name, table, header=header, comments=" ")
    return count


def test_post_sine_on_an_ideal_record(tmp_path):
    count = write_ideal_sine(tmp_path)
    write_reference_table(tmp_path / "references.txt", count, spread=1e-3)
    result = run_post("model.post_sine", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_values(result.stdout, ["sndr_db", "ref_error_mv"])
    assert figures["sndr_db"] == pytest.approx(stimulus.read()["ideal_sndr_db"], abs=0.01)
    assert figures["ref_error_mv"] == pytest.approx(1.0, abs=1e-6)


def test_post_subsample_on_an_ideal_record(tmp_path):
    stim = stimulus.subsampled(stimulus.read())
    write_ideal_sine(tmp_path, "subsample.txt", stimulus.subsampled)
    result = run_post("model.post_subsample", tmp_path)
    assert result.returncode == 0, result.stderr
    figure = printed_values(result.stdout, ["sndr_db"])["sndr_db"]
    assert figure == pytest.approx(stim["ideal_sndr_db"], abs=0.01)


def test_post_sine_without_references_fails(tmp_path):
    write_ideal_sine(tmp_path)
    result = run_post("model.post_sine", tmp_path)
    assert result.returncode != 0
    assert "ref_error_mv" not in result.stdout


def test_post_subsample_judges_the_alias_not_the_first_zone_sine(tmp_path):
    # the adc_sine record named at bin 43 holds no signal at its alias
    stim = stimulus.read()
    instants = np.arange(int(stim["samples"]) + 8) / stim["clock_hz"]
    codes = quantise(stim["amplitude_v"] * np.sin(2 * np.pi * stimulus.signal_hz(stim) * instants))
    shifted = tmp_path / "raw.txt"
    write_codes_table(shifted, codes)
    table = np.loadtxt(shifted, skiprows=1)
    table[:, 0] += stim["clock_delay_ns"] * 1e-9 + stim["read_delay_ns"] * 1e-9 - 0.5e-7
    header = "time " + " ".join(f"v(code{bit})" for bit in range(8)) + " v(valid)"
    np.savetxt(tmp_path / "subsample.txt", table, header=header, comments=" ")
    result = run_post("model.post_subsample", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) < 0


@pytest.mark.parametrize("module", ["model.post_sine", "model.post_subsample"])
def test_post_sine_without_table_fails(tmp_path, module):
    result = run_post(module, tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_post_subsample_with_an_invalid_code_fails(tmp_path):
    write_codes_table(tmp_path / "subsample.txt", np.full(80, 128))
    table = np.loadtxt(tmp_path / "subsample.txt", skiprows=1)
    table[-3:, -1] = 0.0
    header = "time " + " ".join(f"v(code{bit})" for bit in range(8)) + " v(valid)"
    np.savetxt(tmp_path / "subsample.txt", table, header=header, comments=" ")
    result = run_post("model.post_subsample", tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_post_ramp_without_table_fails(tmp_path):
    result = run_post("model.post_ramp", tmp_path)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Over-range sine against the clipped quantiser
# ------------------------------------------------------------------------------
OVER_CYCLES = 31 / 64
OVER_AMPLITUDE = 1.0
OVER_PHASE = 37.3


def clipped_record(phase_deg=OVER_PHASE, amplitude=OVER_AMPLITUDE, samples=32):
    turns = OVER_CYCLES * np.arange(samples)
    return quantise(amplitude * np.sin(2 * np.pi * turns + math.radians(phase_deg)))


def test_clipped_record_is_clipped():
    codes = clipped_record()
    assert codes.min() == 0 and codes.max() == 255


def test_ideal_clipped_record_has_no_error():
    for phase in (0.0, 37.3, 200.1):
        assert clipped_sine_error_lsb(clipped_record(phase), OVER_CYCLES, OVER_AMPLITUDE, phase) == 0


def test_phase_is_fitted_inside_its_window_only():
    # 4 degrees late is found; an inverted record or one a period late is not
    codes = clipped_record(OVER_PHASE + 4)
    assert clipped_sine_error_lsb(codes, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) == 0
    inverted = 255 - clipped_record()
    assert clipped_sine_error_lsb(inverted, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) > 50
    late = clipped_record(OVER_PHASE - 360 * OVER_CYCLES)
    assert clipped_sine_error_lsb(late, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) > 50


def deep_clipped(codes):
    """Samples whose sine lies so far past full scale that no phase fit unclips them."""
    turns = OVER_CYCLES * np.arange(codes.size)
    return np.flatnonzero(np.abs(np.sin(2 * np.pi * turns + math.radians(OVER_PHASE))) > 0.95)


def test_one_wrong_code_is_found_at_its_size():
    codes = clipped_record().astype(float)
    deep = deep_clipped(codes)
    codes[deep[0]] += -5 if codes[deep[0]] == 255 else 5
    assert clipped_sine_error_lsb(codes, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) == 5


def test_worst_of_two_errors_in_either_order():
    codes = clipped_record().astype(float)
    first, second = deep_clipped(codes)[:2]
    towards = [-1 if codes[index] == 255 else 1 for index in (first, second)]
    low = codes.copy()
    low[first] += 2 * towards[0]
    low[second] += 4 * towards[1]
    high = codes.copy()
    high[first] += 4 * towards[0]
    high[second] += 2 * towards[1]
    assert clipped_sine_error_lsb(low, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) == 4
    assert clipped_sine_error_lsb(high, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) == 4


def test_wrapped_codes_at_the_clip_are_caught():
    # a correction that wraps instead of clipping turns 255 into a small code
    codes = clipped_record()
    wrapped = np.where(codes == 255, 2, codes)
    assert clipped_sine_error_lsb(wrapped, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) > 100


def test_half_amplitude_record_is_far_off():
    codes = clipped_record(amplitude=OVER_AMPLITUDE / 2)
    assert clipped_sine_error_lsb(codes, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE) > 20


def test_short_or_garbled_clipped_record_fails():
    with pytest.raises(MeasurementError):
        clipped_sine_error_lsb(clipped_record()[:5], OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE)
    garbled = clipped_record().astype(float)
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        clipped_sine_error_lsb(garbled, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE)
    garbled[3] = 300
    with pytest.raises(MeasurementError):
        clipped_sine_error_lsb(garbled, OVER_CYCLES, OVER_AMPLITUDE, OVER_PHASE)
