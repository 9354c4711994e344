# ==============================================================================
# test_sweeps.py  spectra, histogram linearity and parameter files of the sweeps
# ==============================================================================
import json
import math

import numpy as np
import pytest

from model import pipeline, sweeps
from model.measure import quantise


def test_sndr_and_sfdr_of_a_sine_with_one_spur():
    samples, signal_bin, spur_bin = 1024, 101, 303
    turns = np.arange(samples) / samples
    record = np.sin(2 * math.pi * signal_bin * turns) + 0.01 * np.sin(2 * math.pi * spur_bin * turns)
    sndr, sfdr = sweeps.sndr_sfdr_db(record, signal_bin)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)
    record += 0.01 * np.sin(2 * math.pi * 401 * turns)
    sndr, sfdr = sweeps.sndr_sfdr_db(record, signal_bin)
    assert sfdr == pytest.approx(40.0, abs=0.01) and sndr == pytest.approx(40.0 - 10 * math.log10(2), abs=0.01)


def test_sndr_and_sfdr_of_a_second_zone_sine_at_its_alias():
    samples, signal_bin, spur_bin = 1024, 613, 303
    turns = np.arange(samples) / samples
    record = np.sin(2 * math.pi * signal_bin * turns) + 0.01 * np.sin(2 * math.pi * spur_bin * turns)
    assert sweeps.sndr_sfdr_db(record, signal_bin) == pytest.approx((40.0, 40.0), abs=0.01)
    assert sweeps.sndr_sfdr_db(record, 1024 - signal_bin) == pytest.approx((40.0, 40.0), abs=0.01)
    assert sweeps.sndr_sfdr_db(record, 2048 - spur_bin)[0] == pytest.approx(-40.0, abs=0.01)
    for unusable in (512, 1024, 1536, 614):
        with pytest.raises(sweeps.SweepError):
            sweeps.sndr_sfdr_db(record, unusable)


def test_frequency_sweep_of_the_ideal_model_reaches_one_and_a_half_clocks():
    rows = sweeps.frequency_sweep(pipeline.ideal())
    assert rows[0][0] < 0.02 and rows[-1][0] == pytest.approx(1.5, abs=0.01)
    assert any(0.5 < row[0] < 1.0 for row in rows) and any(1.0 < row[0] < 1.5 for row in rows)
    assert all(48.5 < row[1] < 50.5 for row in rows)


def overdriven_codes(transfer):
    samples = 2 ** 17
    amplitude = pipeline.VREF * 10 ** (sweeps.HISTOGRAM_OVERDRIVE_DB / 20)
    voltage = amplitude * np.sin(2 * math.pi * sweeps.HISTOGRAM_CYCLES * np.arange(samples) / samples + 0.3)
    return transfer(voltage), 128 * 10 ** (sweeps.HISTOGRAM_OVERDRIVE_DB / 20)


def test_histogram_of_the_ideal_quantiser_is_flat():
    codes, amplitude = overdriven_codes(quantise)
    dnl, inl, missing = sweeps.histogram_linearity(codes, amplitude)
    assert np.abs(dnl).max() < 0.05 and np.abs(inl).max() < 0.05 and missing == []


def test_histogram_finds_a_wide_code_and_a_missing_code():
    lsb = pipeline.LSB

    def transfer(voltage):
        # code 100 takes the lower half of code 101, and code 180 never occurs
        codes = quantise(voltage)
        codes[(codes == 101) & (voltage < (101 - 128 + 0.5) * lsb)] = 100
        codes[codes == 180] = 181
        return codes

    codes, amplitude = overdriven_codes(transfer)
    dnl, inl, missing = sweeps.histogram_linearity(codes, amplitude)
    assert dnl[100 - 1] == pytest.approx(0.5, abs=0.06)
    assert dnl[101 - 1] == pytest.approx(-0.5, abs=0.06)
    assert missing == [180]
    assert dnl[181 - 1] == pytest.approx(1.0, abs=0.08)


def test_histogram_without_overdrive_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.histogram_linearity(np.arange(256), 120.0)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.load("tt", tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "parameters.json").write_text("{not json")
    with pytest.raises(sweeps.SweepError):
        sweeps.load("tt", tmp_path)
    (tmp_path / "tt" / "parameters.json").write_text(json.dumps(pipeline.to_dict(pipeline.ideal())))
    assert sweeps.load("tt", tmp_path).stages[0].sets[0].gain == 2.0


def test_monte_carlo_of_the_ideal_model_spreads_below_the_quantiser():
    figures = sweeps.monte_carlo(pipeline.ideal(), seeds=4)
    assert figures.shape == (4,) and np.all(figures < 49.9) and np.all(figures > 40)


def test_spectrum_of_a_full_scale_sine_is_at_zero_dbfs(tmp_path):
    from model import spectrum
    turns = np.arange(64) / 64
    codes = np.round(127.5 + 127.5 * np.sin(2 * math.pi * 31 * turns + 0.1))
    power = spectrum.spectrum_dbfs(codes)
    assert power[31] == pytest.approx(0.0, abs=0.1)
    half = np.round(127.5 + 63.75 * np.sin(2 * math.pi * 31 * turns + 0.1))
    assert spectrum.spectrum_dbfs(half)[31] == pytest.approx(-6.02, abs=0.15)
    path = tmp_path / "codes.txt"
    path.write_text("12\n300\n")
    with pytest.raises(Exception):
        spectrum.read_codes(path)
    with pytest.raises(Exception):
        spectrum.read_codes(tmp_path / "none.txt")
