# ==============================================================================
# test_trim.py  code choice, percentages and readings of the trim
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import pytest

from model.trim import (CODES, MIDDLE_CODE, TrimError, choose_code, code_bits, drift_percent,
                        figures, main, parse_readings, parse_values, percent_error, pick,
                        reading_names, trim_deck)

CASES = Path(__file__).resolve().parent / "cases"
NAMES = [f"{prefix}_{code}" for prefix in ("itest", "ibtrim") for code in range(CODES)]


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def test_code_bits_trim3_is_msb():
    assert code_bits(0b1000) == [0, 0, 0, 1]
    assert code_bits(0b0001) == [1, 0, 0, 0]
    assert code_bits(0b1101) == [1, 0, 1, 1]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_bits_rejects_out_of_range(code):
    with pytest.raises(TrimError):
        code_bits(code)


def test_choose_code_nearest_to_one_in_both_orders():
    ratios = [0.7 + 0.04 * code for code in range(CODES)]
    ratios[3], ratios[9] = 0.99, 1.02
    assert choose_code(ratios) == 3
    ratios[3], ratios[9] = 1.02, 0.99
    assert choose_code(ratios) == 9
    assert choose_code(list(reversed([0.7 + 0.04 * code for code in range(CODES)]))) == 7


def test_choose_code_takes_the_lower_code_on_a_tie():
    ratios = [2.0] * CODES
    ratios[4] = ratios[11] = 1.5
    assert choose_code(ratios) == 4


@pytest.mark.parametrize("ratios", [[1.0] * 15, [1.0] * 15 + [math.nan], [1.0] * 15 + [-1.0]])
def test_choose_code_rejects_garbled_ratios(ratios):
    with pytest.raises(TrimError):
        choose_code(ratios)


# ------------------------------------------------------------------------------
# Percentages
# ------------------------------------------------------------------------------
def test_percent_error_sign_and_size():
    assert percent_error(21e-6, 20e-6) == pytest.approx(5.0)
    assert percent_error(19e-6, 20e-6) == pytest.approx(-5.0)


@pytest.mark.parametrize("value, target", [(1.0, 0.0), (math.nan, 20e-6)])
def test_percent_error_rejects_bad_input(value, target):
    with pytest.raises(TrimError):
        percent_error(value, target)


def test_drift_percent_known_answer_in_both_orders():
    assert drift_percent(15e-6, 25e-6, 20e-6) == pytest.approx(50.0)
    assert drift_percent(25e-6, 15e-6, 20e-6) == pytest.approx(-50.0)


def test_drift_percent_rejects_zero_reference():
    with pytest.raises(TrimError):
        drift_percent(15e-6, 25e-6, 0.0)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def readings():
    values = {}
    for code in range(CODES):
        values[f"itest_{code}"] = 0.57 + 0.032 * code
        values[f"ib_{code}"] = 19e-6 + 0.5e-6 * (code - 7)
        values[f"ibtrim_{code}"] = 19.5e-6 + 0.5e-6 * (code - 7)
        values[f"cold_{code}"] = 16e-6
        values[f"hot_{code}"] = 22e-6
    return values


def test_figures_known_answer():
    result = figures(readings())
    assert result["code"] == 7
    assert result["ratio"] == pytest.approx(0.794 / 0.8)
    assert result["error_pct"] == pytest.approx(5.0)
    assert result["spread_pct"] == pytest.approx(2.5)
    assert result["drift_pct"] == pytest.approx(100 * 6 / 19)


def test_figures_split_the_error_into_its_parts():
    result = figures(readings())
    # itest at code 7 reads 0.794 V: 0.75% low; the mirror gives 19.5 uA for 19.85 uA
    assert result["step_pct"] == pytest.approx(-0.75)
    assert result["mirror_pct"] == pytest.approx(100 * (19.5 / 19.85 - 1))
    assert result["supply_pct"] == pytest.approx(100 * (19 / 19.5 - 1))
    total = (1 + result["step_pct"] / 100) * (1 + result["mirror_pct"] / 100) * (
        1 + result["supply_pct"] / 100)
    assert 100 * abs(total - 1) == pytest.approx(result["error_pct"])
    assert result["largest_step_pct"] == pytest.approx(100 * 0.032 / 0.8)
    assert result["range_codes"] == 7


def test_range_codes_counts_towards_the_nearer_end_in_both_directions():
    values = readings()
    for code in range(CODES):
        values[f"itest_{code}"] = 0.9 + 0.032 * code
    assert figures(values)["code"] == 0 and figures(values)["range_codes"] == 0
    for code in range(CODES):
        values[f"itest_{code}"] = 0.39 + 0.032 * code
    assert figures(values)["code"] == 13 and figures(values)["range_codes"] == 2


def test_trim_range_against_the_untrimmed_error_on_both_sides():
    # the middle code reads 0.826 V, 3.25% high, so the trim must reach down
    result = figures(readings())
    assert result["range_low_pct"] == pytest.approx(100 * (0.57 / 0.8 - 1))
    assert result["range_high_pct"] == pytest.approx(100 * (1.05 / 0.8 - 1))
    assert result["range_margin_pct"] == pytest.approx(100 * (1 - 0.57 / 0.8))
    values = readings()
    for code in range(CODES):
        values[f"itest_{code}"] = 0.5 + 0.032 * code
    result = figures(values)
    assert result["range_margin_pct"] == pytest.approx(100 * (0.98 / 0.8 - 1))
    for code in range(CODES):
        values[f"itest_{code}"] = 0.2 + 0.032 * code
    assert figures(values)["range_margin_pct"] == pytest.approx(100 * (0.68 / 0.8 - 1))


def test_figures_reports_magnitudes_of_errors():
    values = readings()
    values["ib_7"] = 21e-6
    values["ib_8"] = 21.5e-6
    result = figures(values)
    assert result["error_pct"] == pytest.approx(5.0)
    assert result["spread_pct"] == pytest.approx(7.5)


def test_parse_values_reads_a_trim_log():
    text = (CASES / "trim_log.txt").read_text()
    values = parse_values(text, NAMES)
    code, _ = pick([values[f"itest_{code}"] for code in range(CODES)])
    assert code == 8
    values.update(parse_values(text, reading_names(code)))
    assert values["itest_8"] == pytest.approx(0.800242)
    assert values["ib_8"] == pytest.approx(1.98969e-05)
    assert figures(values)["code"] == 8


def test_reading_names_follow_the_picked_code():
    assert reading_names(3) == ["ib_3", f"ib_{MIDDLE_CODE}", "cold_3", "hot_3"]
    assert reading_names(MIDDLE_CODE) == [f"ib_{MIDDLE_CODE}", f"cold_{MIDDLE_CODE}", f"hot_{MIDDLE_CODE}"]


def test_parse_values_fails_on_a_garbled_log():
    with pytest.raises(TrimError):
        parse_values((CASES / "trim_garbled.txt").read_text(), NAMES)


@pytest.mark.parametrize("text", ["", "ib_3 = \n", "ib_3 = abc\n", "ib_3 = nan\n",
                                  "ib_3 = 1e-5\nib_3 = 2e-5\n"])
def test_parse_values_fails_on_missing_or_garbled(text):
    with pytest.raises(TrimError):
        parse_values(text, ["ib_3"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_trim_deck_steps_every_code_then_reads_the_picked_one():
    deck = trim_deck("header.spice", "cells.spice", 1.7)
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    # 16 codes at the trim supply, the picked code at three temperatures, the middle code
    assert sum(line.strip() == "op" for line in deck.splitlines()) == CODES + 4
    for name in NAMES:
        assert f'echo "{name} = $&reading"' in deck
    for prefix in ("ib", "cold", "hot"):
        assert f'echo "{prefix}_$&picked = $&reading"' in deck
    assert "option temp=27.0\nalter vsupply dc=1.8" in deck
    assert "alter vsupply dc=1.7" in deck and "option temp=-40.0" in deck
    # code 1000 at the trim supply drives trim3 alone
    code8 = deck.split('echo "ibtrim_7')[1].split('echo "itest_8')[0]
    assert "alter vtrim3 dc=1.8" in code8 and "alter vtrim0 dc=0.0" in code8
    # and at the corner's supply once picked
    picked8 = deck.split("if picked = 8")[1].split("end")[0]
    assert "alter vtrim3 dc=1.7" in picked8 and "alter vtrim2 dc=0.0" in picked8


def test_a_deck_that_picked_another_code_fails():
    text = (CASES / "trim_log.txt").read_text().replace("ib_8 = ", "ib_9 = ")
    values = parse_values(text, NAMES)
    with pytest.raises(TrimError):
        parse_values(text, reading_names(8))


# ------------------------------------------------------------------------------
# Tester readings
# ------------------------------------------------------------------------------
BAD_READINGS = ["missing", "duplicate", "text", "negative", "zero", "extra"]


def readings_text(voltages):
    return "".join(f"{code} {voltage}\n" for code, voltage in enumerate(voltages))


def ramp(first=0.56, step=0.032):
    return [first + step * code for code in range(CODES)]


def test_readings_file_known_pick(capsys):
    path = CASES / "trim_readings_good.txt"
    voltages = parse_readings(path.read_text())
    assert voltages[0] == pytest.approx(0.5543) and voltages[15] == pytest.approx(1.1524)
    code, ratio = pick(voltages)
    assert code == 6 and ratio == pytest.approx(0.992)
    main(["--readings", str(path)])
    printed = capsys.readouterr().out
    assert "code 0110 (6)" in printed and "0.9920" in printed
    assert "19.840 uA" in printed and "prediction" in printed


def test_readings_in_any_line_order_give_the_same_pick():
    lines = (CASES / "trim_readings_good.txt").read_text().splitlines()
    assert pick(parse_readings("\n".join(reversed(lines))))[0] == 6


@pytest.mark.parametrize("name", BAD_READINGS)
def test_bad_readings_file_fails(name):
    path = CASES / f"trim_readings_{name}.txt"
    assert path.is_file()
    with pytest.raises(TrimError):
        parse_readings(path.read_text())
    with pytest.raises(TrimError):
        main(["--readings", str(path)])


@pytest.mark.parametrize("name", BAD_READINGS)
def test_bad_readings_file_exits_non_zero(name):
    result = subprocess.run([sys.executable, "-m", "model.trim", "--readings",
                             str(CASES / f"trim_readings_{name}.txt")],
                            cwd=CASES.parent.parent, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("trim: ") and not result.stdout


@pytest.mark.parametrize("line", ["16 0.8", "-1 0.8", "1.0 0.8", "0b11 0.8", "3 nan", "3 inf",
                                  "3", "3 0.8 0.9"])
def test_garbled_reading_lines_fail(line):
    voltages = ramp()
    text = readings_text(voltages).replace(f"3 {voltages[3]}", line)
    with pytest.raises(TrimError):
        parse_readings(text)


def test_missing_readings_file_fails():
    with pytest.raises(TrimError):
        main(["--readings", str(CASES / "no_such_readings.txt")])


def test_readings_comments_and_blank_lines_are_skipped():
    text = "# header\n\n" + readings_text(ramp()).replace("\n", "  # note\n", 1)
    assert parse_readings(text) == pytest.approx(ramp())


def test_readings_tie_keeps_the_lower_code():
    # 0.784 V and 0.816 V sit 2% either side of Vref
    voltages = ramp()
    voltages[7], voltages[8] = 0.784, 0.816
    assert pick(parse_readings(readings_text(voltages)))[0] == 7
    voltages[7], voltages[8] = 0.816, 0.784
    assert pick(parse_readings(readings_text(voltages)))[0] == 7


def test_unequal_readings_pick_the_nearer_in_both_orders():
    voltages = ramp()
    voltages[7], voltages[8] = 0.790, 0.812
    assert pick(parse_readings(readings_text(voltages))) == (7, pytest.approx(0.9875))
    voltages[7], voltages[8] = 0.788, 0.810
    assert pick(parse_readings(readings_text(voltages))) == (8, pytest.approx(1.0125))


def test_bench_and_readings_share_the_pick():
    values = readings()
    voltages = [values[f"itest_{code}"] for code in range(CODES)]
    assert figures(values)["code"] == pick(voltages)[0]
    assert pick(parse_readings(readings_text(voltages)))[0] == figures(values)["code"]
