# ==============================================================================
# test_pipeline.py  behavioural model equations and the model bench arithmetic
# ==============================================================================
import math
from dataclasses import replace

import numpy as np
import pytest

from model import bench, pipeline, stimulus
from model.measure import quantise

LSB = pipeline.LSB
PERIOD = 100e-9
# seeded uniform inputs, so that no equation lands exactly on a code edge
INPUTS = np.sort(np.random.default_rng(3).uniform(-0.79, 0.79, 4001))


def stage1_with(**changes):
    ideal = pipeline.ideal()
    stage = replace(ideal.stages[0], sets=(replace(pipeline.Residue(), **changes),))
    return replace(ideal, stages=(stage,) + ideal.stages[1:])


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------
def test_ideal_model_is_the_ideal_quantiser():
    assert np.array_equal(pipeline.ideal().convert(INPUTS).codes, quantise(INPUTS))


def test_ideal_model_gives_the_ideal_sndr_of_the_stimulus():
    values = stimulus.read()
    assert bench.noiseless_sndr_db(pipeline.ideal(), values) == pytest.approx(
        stimulus.ideal_sndr(values), abs=1e-9)
    assert stimulus.ideal_sndr(values) == pytest.approx(values["ideal_sndr_db"], abs=0.01)


def test_correction_spans_every_code_without_clipping():
    codes = pipeline.ideal().convert(np.linspace(-0.9, 0.9, 20001)).codes
    assert codes.min() == 0 and codes.max() == 255
    assert set(np.unique(codes)) == set(range(256))


# ------------------------------------------------------------------------------
# Known errors move the codes as their equations say
# ------------------------------------------------------------------------------
def test_stage1_gain_error_is_an_input_gain_error():
    # residue (2(1+e) v - Vref d) read by an ideal back end is (1+e) v at the input
    error = 0.01
    codes = stage1_with(gain=2 * (1 + error)).convert(INPUTS).codes
    assert np.array_equal(codes, quantise((1 + error) * INPUTS))


def test_stage1_output_offset_is_half_at_the_input():
    offset = 8 * LSB
    codes = stage1_with(offset=offset).convert(INPUTS).codes
    expected = quantise(INPUTS + offset / 2)
    assert np.array_equal(codes, expected)
    assert np.median(codes - quantise(INPUTS)) == 4


def test_dac_step_error_is_a_code_step_at_the_decisions():
    error = 0.0123
    codes = stage1_with(dac_step=pipeline.VREF * (1 + error)).convert(INPUTS).codes
    decision = (INPUTS >= pipeline.STAGE_THRESHOLD).astype(int) + (INPUTS >= -pipeline.STAGE_THRESHOLD) - 1
    assert np.array_equal(codes, quantise(INPUTS - decision * pipeline.VREF * error / 2))


def test_incomplete_linear_settling_scales_the_residue():
    tau, amplify = 5e-9, 20e-9
    codes = stage1_with(tau_s=tau, amplify_s=amplify).convert(INPUTS).codes
    decision = (INPUTS >= pipeline.STAGE_THRESHOLD).astype(int) + (INPUTS >= -pipeline.STAGE_THRESHOLD) - 1
    residue = (2 * INPUTS - pipeline.VREF * decision) * (1 - math.exp(-amplify / tau))
    assert np.array_equal(codes, quantise(decision * pipeline.VREF / 2 + residue / 2))


def test_offsets_inside_the_redundancy_leave_the_codes():
    ideal = pipeline.ideal()
    shifted = tuple(replace(stage, low=pipeline.Comparator.ideal(-0.2 + 0.06),
                            high=pipeline.Comparator.ideal(0.2 - 0.07)) for stage in ideal.stages)
    codes = replace(ideal, stages=shifted).convert(INPUTS).codes
    assert np.array_equal(codes, quantise(INPUTS))


def test_tracking_skew_samples_the_input_later():
    skew = 1e-9
    slope = np.full_like(INPUTS, 2e7)
    codes = stage1_with(skew_s=skew).convert(INPUTS, slope).codes
    assert np.array_equal(codes, quantise(INPUTS + skew * slope))


def test_tracking_skew_is_a_delay_above_nyquist():
    # 1.41 fs, in the third zone: the set takes the sine 3 ns late, and a
    # first-order step along the slope would misplace most codes
    skew, samples, cycles, amplitude, phase = 3e-9, 1024, 1445, 0.7, 0.4
    waveform = pipeline.sine_waveform(samples, cycles, amplitude, phase, PERIOD)
    codes = stage1_with(skew_s=skew).convert(waveform).codes
    assert np.array_equal(codes, quantise(waveform(skew)))
    turns = cycles * np.arange(samples) / samples + cycles / samples * skew / 100e-9
    assert np.array_equal(codes, quantise(amplitude * np.sin(2 * math.pi * turns + phase)))
    voltage, slope = bench.sine(samples, cycles, amplitude, phase)
    assert np.count_nonzero(quantise(voltage + skew * slope) != codes) > samples / 4
    # the alias at 421/1024 taken 3 ns late runs the other way and is another record
    alias = pipeline.sine_waveform(samples, 1445 - 1024, amplitude, phase, PERIOD)(skew)
    assert not np.array_equal(codes, quantise(alias))


def test_sub_adc_and_residue_take_the_same_late_sample():
    # 6 ns at 0.68 fs moves the input by up to 0.19 V, and with the high
    # threshold 50 mV up, decisions on the nominal sample would leave the
    # redundancy and misplace codes by many LSB
    skew = 6e-9
    waveform = pipeline.sine_waveform(1024, 697, 0.75, 0.1, PERIOD)
    late = stage1_with(skew_s=skew)
    first = replace(late.stages[0], high=pipeline.Comparator.ideal(pipeline.STAGE_THRESHOLD + 0.05))
    model = replace(late, stages=(first,) + late.stages[1:])
    assert np.array_equal(model.convert(waveform).codes, quantise(waveform(skew)))


def test_two_sets_take_their_own_delays():
    early, late = 1e-9, 4e-9
    ideal = pipeline.ideal()
    stage = replace(ideal.stages[0], sets=(pipeline.Residue(skew_s=early), pipeline.Residue(skew_s=late)))
    model = replace(ideal, stages=(stage,) + ideal.stages[1:])
    waveform = pipeline.sine_waveform(64, 43, 0.7, 0.2, PERIOD)
    expected = np.where(np.arange(64) % 2 == 0, quantise(waveform(early)), quantise(waveform(late)))
    assert np.array_equal(model.convert(waveform).codes, expected)


def test_subsampled_stimulus_through_the_ideal_model_gives_its_figure():
    values = stimulus.subsampled(stimulus.read())
    waveform = pipeline.sine_waveform(64, int(values["signal_bin"]), values["amplitude_v"],
                                      math.radians(values["phase_deg"]), PERIOD)
    from model.measure import sndr_db
    figure = sndr_db(pipeline.ideal().convert(waveform).codes, int(values["signal_bin"]))
    assert figure == pytest.approx(values["ideal_sndr_db"], abs=0.01)


@pytest.mark.parametrize("waveform, slope", [
    (lambda shift: np.full(8, 0.1), np.zeros(8)),
    (lambda shift: np.full(8 if shift == 0 else 7, 0.1), None),
    (lambda shift: np.full(8, 0.1 if shift == 0 else float("nan")), None),
])
def test_bad_waveform_fails(waveform, slope):
    with pytest.raises(pipeline.ModelError):
        stage1_with(skew_s=1e-9).convert(waveform, slope)


# ------------------------------------------------------------------------------
# Settling and comparator memory
# ------------------------------------------------------------------------------
def test_settling_slews_then_settles_with_one_pole():
    tau, slew, amplify = 2e-9, 1e8, 30e-9
    # small step: linear from the start
    assert pipeline.settle(0.0, 0.1, tau, slew, amplify) == pytest.approx(0.1 * (1 - math.exp(-15)))
    # large step: 8 ns of slewing to within slew * tau, then 22 ns of one pole
    reached = pipeline.settle(0.0, 1.0, tau, slew, amplify)
    assert reached == pytest.approx(1.0 - 0.2 * math.exp(-(30e-9 - 8e-9) / tau))
    assert pipeline.settle(0.0, -1.0, tau, slew, amplify) == pytest.approx(-reached)
    # too short to leave slewing
    assert pipeline.settle(0.0, 1.0, tau, slew, 5e-9) == pytest.approx(0.5)


def test_comparator_threshold_follows_its_last_decision():
    memory = pipeline.Comparator(after_low=0.01, after_high=-0.01)
    assert list(pipeline.decide([0.02, 0.0, 0.0, -0.02, 0.0], memory)) == [True, True, True, False, False]
    reversed_memory = pipeline.Comparator(after_low=-0.01, after_high=0.01)
    assert list(pipeline.decide([0.02, 0.0, -0.02, 0.0], reversed_memory)) == [True, False, False, True]


def test_two_sets_take_alternate_samples():
    ideal = pipeline.ideal()
    sets = (pipeline.Residue(), pipeline.Residue(offset=16 * LSB))
    stage = replace(ideal.stages[0], sets=sets)
    model = replace(ideal, stages=(stage,) + ideal.stages[1:])
    inputs = np.full(6, 0.1 + 0.3 * LSB)
    shift = model.convert(inputs).codes - quantise(inputs)
    assert list(shift) == [0, 8, 0, 8, 0, 8]


def test_noise_is_seeded_and_needs_a_generator():
    noisy = replace(pipeline.ideal(), noise_rms_v=2 * LSB)
    first = noisy.convert(INPUTS, rng=np.random.default_rng(5)).codes
    again = noisy.convert(INPUTS, rng=np.random.default_rng(5)).codes
    assert np.array_equal(first, again)
    assert not np.array_equal(first, quantise(INPUTS))
    with pytest.raises(pipeline.ModelError):
        noisy.convert(INPUTS)


# ------------------------------------------------------------------------------
# Missing or garbled parameters
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [dict(gain=float("nan")), dict(gain=0.5), dict(dac_step=None),
                                     dict(tau_s=-1e-9), dict(offset=float("inf")),
                                     dict(slew_v_per_s=0.0)])
def test_bad_residue_parameter_fails(changes):
    with pytest.raises(pipeline.ModelError):
        stage1_with(**changes).convert(INPUTS)


def test_bad_threshold_or_stage_count_fails():
    ideal = pipeline.ideal()
    broken = replace(ideal.stages[2], high=pipeline.Comparator(after_low=None, after_high=0.2))
    with pytest.raises(pipeline.ModelError):
        replace(ideal, stages=ideal.stages[:2] + (broken,) + ideal.stages[3:]).convert(INPUTS)
    with pytest.raises(pipeline.ModelError):
        replace(ideal, stages=ideal.stages[:5]).convert(INPUTS)
    with pytest.raises(pipeline.ModelError):
        ideal.convert(np.array([0.1, float("nan")]))


# ------------------------------------------------------------------------------
# Model bench arithmetic
# ------------------------------------------------------------------------------
def test_averaged_sndr_of_one_record_is_its_sndr():
    values = stimulus.read()
    codes = pipeline.ideal().convert(bench.sine(128, 61, 0.713, 0.3)[0]).codes
    from model.measure import sndr_db
    assert bench.averaged_sndr_db([codes], 61) == pytest.approx(sndr_db(codes, 61))
    assert bench.averaged_sndr_db([codes, codes], 61) == pytest.approx(sndr_db(codes, 61))
    assert values["samples"] == 64


def test_noisy_sndr_of_the_ideal_model_is_the_quantiser():
    figures = bench.noisy_figures(pipeline.ideal(), seed=0)
    assert figures["sndr_db"] == pytest.approx(figures["sndr_ideal_db"], abs=1e-9)
    assert bench.noisy_sndr_db(pipeline.ideal(), seed=0) == figures["sndr_db"]
    assert 48.1 < figures["sndr_worst_record_db"] < figures["sndr_db"] < 49.9
    amplitude = pipeline.VREF * 10 ** (bench.AMPLITUDE_DBFS / 20)
    noisy = bench.noisy_sndr_db(replace(pipeline.ideal(), noise_rms_v=LSB), seed=0)
    # one LSB rms of noise beside LSB^2/12 of quantisation noise
    expected = 10 * math.log10(amplitude ** 2 / 2 / (LSB ** 2 / 12 + LSB ** 2))
    assert noisy == pytest.approx(expected, abs=0.5)


def ideal_records(phases):
    amplitude = pipeline.VREF * 10 ** (bench.AMPLITUDE_DBFS / 20)
    voltage, _ = bench.noisy_records(amplitude, phases)
    return quantise(voltage).reshape(len(phases), bench.RECORD_SAMPLES)


def test_ideal_quantiser_on_records_of_one_phase():
    # the ideal quantiser on the record at 61/128 fs, at two starting phases
    assert bench.averaged_sndr_db(ideal_records([0.3] * 8), 61) == pytest.approx(48.31, abs=0.01)
    assert bench.averaged_sndr_db(ideal_records([0.0] * 8), 61) == pytest.approx(49.91, abs=0.01)


def test_records_take_their_own_phases_from_a_fixed_seed():
    phases = bench.record_phases()
    assert np.array_equal(phases, bench.record_phases())
    assert len(set(np.round(phases, 6))) == bench.RECORDS
    records = ideal_records(phases)
    assert len({tuple(record) for record in records}) == bench.RECORDS
    assert not np.array_equal(phases, bench.record_phases(seed=bench.PHASE_SEED + 1))


def tone_records(first, second):
    """Unit sine at bin 61 with a tone of the given amplitude at bin 5, one record each."""
    turns = np.arange(128) / 128
    return [np.sin(2 * math.pi * 61 * turns) + spur * np.sin(2 * math.pi * 5 * turns)
            for spur in (first, second)]


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_averaged_and_worst_record_sndr_of_known_records(first, second):
    records = tone_records(first, second)
    # powers averaged: 2 / (0.1^2 + 0.2^2) = 40, not the mean of 20 dB and 13.98 dB
    assert bench.averaged_sndr_db(records, 61) == pytest.approx(10 * math.log10(40), abs=1e-6)
    assert bench.worst_record_sndr_db(records, 61) == pytest.approx(20 * math.log10(5), abs=1e-6)


@pytest.mark.parametrize("records", [
    [],
    [np.ones(128), np.ones(64)],
    [np.full(128, np.nan)],
    [np.ones(4)],
])
def test_garbled_records_fail(records):
    with pytest.raises(bench.ModelBenchError):
        bench.averaged_sndr_db(records, 61)
    with pytest.raises(bench.ModelBenchError):
        bench.worst_record_sndr_db(records, 61)


def test_sine_slope_is_the_derivative():
    voltage, slope = bench.sine(128, 61, 0.7, 0.2)
    step = 1e-12
    turns = 61 * np.arange(128) / 128
    later = 0.7 * np.sin(2 * math.pi * (turns + 61 / 128 * step / 100e-9) + 0.2)
    assert np.allclose((later - voltage) / step, slope, rtol=1e-3, atol=1e3)


def test_parameter_file_round_trip_and_bad_files():
    model = stage1_with(gain=2.01, offset=0.003)
    again = pipeline.from_dict(pipeline.to_dict(model))
    assert np.array_equal(again.convert(INPUTS).codes, model.convert(INPUTS).codes)
    values = pipeline.to_dict(model)
    del values["stages"][3]["high"]
    with pytest.raises(pipeline.ModelError):
        pipeline.from_dict(values)
    values = pipeline.to_dict(model)
    values["stages"][0]["sets"][0]["gain"] = "two"
    with pytest.raises(pipeline.ModelError):
        pipeline.from_dict(values)
