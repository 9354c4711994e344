# ==============================================================================
# test_area.py  device rules, hierarchy and figures of the area estimate
# ==============================================================================
from pathlib import Path

import pytest

from model.area import (CIRCUIT, DRAWN, AreaError, device_area, evaluate, expand, figures,
                        grouped, main, read_library, summed)

CASES = Path(__file__).resolve().parent / "cases"
TWO_BLOCKS = ["area_two_blocks.spice", "area_two_blocks_swapped.spice"]

# hand-worked areas of the two-block netlists, um^2
BIG_OWN = 2 * (4.71 + 0.58) * (1.28 + 0.72) + (1.2 + 0.8) * (5.68 + 4.32)
SMALL = (1.42 + 0.58) * 1.0 + 5.0 * 10.0
SMALL_IN_BIG = (3.42 + 0.58) * 1.0 + 5.0 * 10.0
DECOUPLING = 2 * 21.0 * 21.0
FACTORS = {"big": 1.2, "small": 2.5, "chip": 1.2}
GROUPS = {"big": "big", "small": "small"}


def library_of(text, tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return read_library([path])


def chip(body, tmp_path, top="chip"):
    library, globals_ = library_of(f".subckt chip a b\n{body}\n.ends chip\n", tmp_path)
    return expand(library, top, globals_=globals_)


# ------------------------------------------------------------------------------
# Device rules
# ------------------------------------------------------------------------------
def test_mos_rule_counts_every_finger():
    assert device_area("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15}, "t")[1] == pytest.approx(0.87)
    one = device_area("sky130_fd_pr__pfet_01v8_lvt", {"w": 8, "l": 1}, "t")[1]
    two = device_area("sky130_fd_pr__pfet_01v8_lvt", {"w": 8, "l": 1, "nf": 2}, "t")[1]
    assert one == pytest.approx(8.58 * 1.72)
    assert two == pytest.approx(2 * 4.58 * 1.72)


def test_mim_rule_splits_plates_over_the_kit_limit():
    assert device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 4.85, "l": 4.85}, "t")[1] == pytest.approx(5.85 ** 2)
    assert device_area("sky130_fd_pr__cap_mim_m3_2", {"w": 100, "l": 100}, "t")[1] == pytest.approx(16 * 26.0 ** 2)


def test_stacked_mim_adds_no_area(tmp_path):
    lower = "x1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=10"
    upper = "x2 b a sky130_fd_pr__cap_mim_m3_2 w=20 l=10"
    devices = chip(f"{lower}\n{upper}", tmp_path).devices
    assert [item.area for item in devices] == pytest.approx([21.0 * 11.0, 0.0])
    # with the plates the other way round, the upper one finds no plate to stand on
    with pytest.raises(AreaError, match="stand on"):
        chip(f"{upper}\n{lower}", tmp_path)


@pytest.mark.parametrize("upper", ["x2 a b sky130_fd_pr__cap_mim_m3_2 w=10 l=20",
                                   "x2 a c sky130_fd_pr__cap_mim_m3_2 w=20 l=10",
                                   "x2 a b sky130_fd_pr__cap_mim_m3_2 w=20 l=10\n"
                                   "x3 a b sky130_fd_pr__cap_mim_m3_2 w=20 l=10"])
def test_stacked_mim_needs_its_own_lower_plate(upper, tmp_path):
    with pytest.raises(AreaError, match="stand on"):
        chip(f"x1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=10\n{upper}", tmp_path)


def test_resistor_rule_adds_both_heads_and_takes_width_from_the_name():
    assert device_area("sky130_fd_pr__res_high_po", {"w": 0.69, "l": 26.5}, "t")[1] == pytest.approx(
        1.49 * 30.82)
    assert device_area("sky130_fd_pr__res_xhigh_po_0p35", {"l": 10}, "t")[1] == pytest.approx(1.15 * 14.32)


def test_kit_device_without_rule_returns_none():
    assert device_area("sky130_fd_pr__diode_pw2nd_05v5", {"area": 1}, "t") is None


@pytest.mark.parametrize("values", [{"w": 1}, {"w": 1e-6, "l": 0.15}, {"w": 1, "l": 0.15, "nf": 1.5},
                                    {"w": 1, "l": 0.15, "wn": 2}])
def test_mos_rule_rejects_bad_parameters(values):
    with pytest.raises(AreaError):
        device_area("sky130_fd_pr__nfet_01v8", values, "t")


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------
def test_evaluate_numbers_suffixes_and_functions():
    assert evaluate("3f", {}, "t") == pytest.approx(3e-15)
    assert evaluate("1meg", {}, "t") == pytest.approx(1e6)
    assert evaluate("{2*wn+0.58}", {"wn": 0.42}, "t") == pytest.approx(1.42)
    assert evaluate("{max(1.15, sqrt(x))}", {"x": 4.0}, "t") == pytest.approx(2.0)
    assert evaluate("'2^3'", {}, "t") == pytest.approx(8.0)


@pytest.mark.parametrize("text", ["{wq*2}", "{1/0}", "{sqrt(-1)}", "{a if b else c}", "{2*}",
                                  "{__import__('os')}", "{wn", "{max(wn=1)}"])
def test_evaluate_fails_on_what_it_cannot_compute(text):
    with pytest.raises(AreaError):
        evaluate(text, {"wn": 1.0}, "t")


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", TWO_BLOCKS)
def test_two_blocks_sum_in_either_order(name):
    library, globals_ = read_library([CASES / name])
    tally = expand(library, "chip", globals_=globals_)
    device, estimate = summed(tally.devices, FACTORS)
    assert device == pytest.approx(BIG_OWN + SMALL_IN_BIG + 2 * SMALL + DECOUPLING)
    assert estimate == pytest.approx(1.2 * BIG_OWN + 2.5 * (SMALL_IN_BIG + 2 * SMALL) + 1.2 * DECOUPLING)
    assert len(tally.devices) == 9
    assert sorted(item.name for item in tally.ideal) == ["c", "c", "c", "v"]

    by_group, ideal = grouped(tally, GROUPS, "top")
    assert summed(by_group["big"], FACTORS)[0] == pytest.approx(BIG_OWN + SMALL_IN_BIG)
    assert summed(by_group["small"], FACTORS)[0] == pytest.approx(2 * SMALL)
    assert summed(by_group["top"], FACTORS)[0] == pytest.approx(DECOUPLING)
    assert len(ideal["top"]) == 1


def test_two_blocks_give_the_same_devices_in_both_orders():
    areas = []
    for name in TWO_BLOCKS:
        library, globals_ = read_library([CASES / name])
        tally = expand(library, "chip", globals_=globals_)
        areas.append(sorted((item.path, round(item.area, 9)) for item in tally.devices))
    assert areas[0] == areas[1]


def test_missing_subcircuit_fails():
    library, globals_ = read_library([CASES / "area_missing.spice"])
    with pytest.raises(AreaError, match="absent"):
        expand(library, "chip", globals_=globals_)


def test_garbled_instance_fails():
    library, globals_ = read_library([CASES / "area_garbled.spice"])
    with pytest.raises(AreaError, match="after the parameters"):
        expand(library, "chip", globals_=globals_)


@pytest.mark.parametrize("body", [
    "xn a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "xn a b b b sky130_fd_pr__nfet_01v8 w={wz} l=0.15",
    "xn a b b b sky130_fd_pr__nfet_01v8 w= l=0.15",
    "xn a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ww=2",
    "xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "xn sky130_fd_pr__nfet_01v8",
    "mn a b b b nmos w=1 l=0.15",
    "rr a b sky130_fd_pr__res_high_po w=1 l=2",
])
def test_garbled_lines_fail(body, tmp_path):
    with pytest.raises(AreaError):
        chip(body, tmp_path)


def test_wrong_port_count_and_unknown_parameter_fail(tmp_path):
    cell = ".subckt cell a b wn=1\nxn a b b b sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n.ends cell\n"
    for line in ["x1 a cell", "x1 a b cell wp=2"]:
        library, globals_ = library_of(cell + f".subckt chip a b\n{line}\n.ends chip\n", tmp_path)
        with pytest.raises(AreaError):
            expand(library, "chip", globals_=globals_)


def test_duplicate_definition_and_self_instance_fail(tmp_path):
    cell = ".subckt cell a\nxn a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n"
    with pytest.raises(AreaError, match="defined again"):
        library_of(cell + cell, tmp_path)
    library, globals_ = library_of(".subckt loop a\nx1 a loop\n.ends loop\n", tmp_path)
    with pytest.raises(AreaError):
        expand(library, "loop", globals_=globals_)


def test_excluded_block_adds_no_device(tmp_path):
    library, globals_ = library_of(".subckt chip a\nx1 a drawn\n"
                                   "x2 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends chip\n", tmp_path)
    tally = expand(library, "chip", excluded={"drawn"}, globals_=globals_)
    assert [item.name for item in tally.excluded] == ["drawn"]
    assert len(tally.devices) == 1


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------
def test_converter_figures_hold_together():
    library, globals_ = read_library(sorted(CIRCUIT.glob("*.spice")))
    rows, parts, checks, ideal, values = figures(library, globals_)
    assert values["area_stages_um2"] == pytest.approx(5 * values["area_stage_um2"])
    assert {row.key: row.blocks for row in parts}["comparators"] == 15
    assert values["area_estimated_total_um2"] == pytest.approx(sum(row.estimate for row in rows))
    assert values["area_drawn_and_flow_um2"] == pytest.approx(sum(area for area, _ in DRAWN.values()))
    assert [block for block, *_ in checks] == ["capshare", "opamp1"]


def test_comparators_take_their_reference_units():
    library, globals_ = read_library(sorted(CIRCUIT.glob("*.spice")))
    rows, parts, checks, ideal, values = figures(library, globals_)
    core = expand(library, "comparator", globals_=globals_).devices
    comparators = {row.key: row for row in parts}["comparators"]
    # twelve sub-ADC comparators with one unit a side, three flash comparators with two
    assert comparators.devices == 15 * len(core) + 12 * 2 + 3 * 4
    unit = device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 2, "l": 2}, "t")[1]
    assert comparators.device == pytest.approx(15 * summed(core, {"comparator": 1, "tgate": 1})[0]
                                               + (12 * 2 + 3 * 4) * unit)


def test_main_prints_every_named_figure(capsys):
    assert main() == 0
    text = capsys.readouterr().out
    for name in ["area_stage_um2", "area_stages_um2", "area_comparators_um2", "area_decoupling_um2",
                 "area_estimated_total_um2", "area_check_capshare_drawn_over_estimate"]:
        assert f"\n{name} = " in text


def test_main_fails_without_the_top_level(capsys):
    assert main([CASES / "area_missing.spice"]) == 1
    assert "no subcircuit alecs" in capsys.readouterr().err


def test_element_outside_a_subcircuit_fails(tmp_path):
    with pytest.raises(AreaError, match="outside"):
        library_of("xn a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", tmp_path)
