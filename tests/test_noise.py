# ==============================================================================
# test_noise.py  arithmetic and reading of the noise estimate
# ==============================================================================
import pytest

from model.noise import NoiseError, estimate, input_variance, parse_total, sampled_variance


def test_sampled_variance_known_answer():
    # 2 kT/C of 400 fF at 125 C is 0.166 mV rms
    assert sampled_variance(400e-15, 125) ** 0.5 == pytest.approx(166e-6, rel=0.01)


def test_sampled_variance_scales_with_capacitance():
    assert sampled_variance(200e-15, 27) == pytest.approx(2 * sampled_variance(400e-15, 27))


def test_sampled_variance_rejects_zero_capacitance():
    with pytest.raises(NoiseError):
        sampled_variance(0, 27)


def test_input_variance_refers_through_gain():
    # stage-1 terms only
    assert input_variance(1.0, 4.0, 0.0, 0.0) == pytest.approx(2.0)
    # stage-2 sampling divides by 4, its amplify by 16, and later stages by 4 more each
    assert input_variance(0.0, 0.0, 4.0, 0.0, backend_stages=1) == pytest.approx(1.0)
    assert input_variance(0.0, 0.0, 0.0, 16.0, backend_stages=1) == pytest.approx(1.0)
    assert input_variance(0.0, 0.0, 4.0, 0.0, backend_stages=2) == pytest.approx(1.25)


def test_input_variance_is_not_symmetric_in_its_terms():
    assert input_variance(1.0, 2.0, 0.0, 0.0) != input_variance(2.0, 1.0, 0.0, 0.0)


def test_parse_total_reads_one_line():
    text = "Circuit: x\n onoise_total = 1.250000e-04\n"
    assert parse_total(text) == pytest.approx(1.25e-4)


@pytest.mark.parametrize("text", ["", "onoise_total = nan\n", "onoise_total = abc\n",
                                  "onoise_total = 1e-4\nonoise_total = 2e-4\n",
                                  "onoise_total = -1e-4\n"])
def test_parse_total_fails_on_missing_or_garbled(text):
    with pytest.raises(NoiseError):
        parse_total(text)


def test_reference_is_referred_through_the_stage_gain():
    assert input_variance(0.0, 0.0, 0.0, 0.0, reference=4.0) == pytest.approx(1.0)
    assert input_variance(0.0, 0.0, 0.0, 0.0, reference=8.0) == pytest.approx(2.0)


def test_estimate_fails_without_the_reference_buffer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n"
                               for cell in ("opamp1", "opamp2", "tgate")))
    with pytest.raises(NoiseError, match="refbuf"):
        estimate("header.spice", str(netlist), 1.8, 125, tmp_path)
