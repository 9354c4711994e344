# ==============================================================================
# test_flow_reports.py  report reading of the OpenROAD flow script
# ==============================================================================
from pathlib import Path

import pytest

from flow.run import (FlowError, drc_report_violations, make_variable, printed_figures,
                      route_violations, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------------
def test_route_violations_takes_the_last_iteration():
    assert route_violations((CASES / "flow_route_log.txt").read_text()) == 0


def test_route_violations_reads_a_count_left_at_the_end():
    text = (CASES / "flow_route_log.txt").read_text()
    text = text.replace("Number of violations = 0.", "Number of violations = 7.")
    assert route_violations(text) == 7


def test_route_violations_ignores_counts_after_the_end():
    text = (CASES / "flow_route_log.txt").read_text() + "[INFO DRT-0199]   Number of violations = 5.\n"
    assert route_violations(text) == 0


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_violations_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(FlowError):
        route_violations(text)


def test_drc_report_counts_its_entries():
    assert drc_report_violations((CASES / "flow_drc_two.rpt").read_text()) == 2
    assert drc_report_violations("") == 0


def test_drc_report_rejects_lines_without_entries():
    with pytest.raises(FlowError):
        drc_report_violations("bbox = (47.54, 54.16) - (47.68, 54.64) on Layer met1\n")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_worst_slack_of_a_timing_session():
    assert worst_slack((CASES / "flow_timing_fast.txt").read_text()) == pytest.approx(0.1178)


@pytest.mark.parametrize("setup, hold, worst", [(4.8517, 0.1178, 0.1178), (0.1178, 4.8517, 0.1178),
                                                (-0.25, 0.3, -0.25), (0.3, -0.25, -0.25)])
def test_worst_slack_picks_the_worse_in_both_orders(setup, hold, worst):
    text = f"worst slack max {setup}\nworst slack min {hold}\n"
    assert worst_slack(text) == pytest.approx(worst)
    reversed_text = f"worst slack min {hold}\nworst slack max {setup}\n"
    assert worst_slack(reversed_text) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 4.8517\n",
    "worst slack min 0.1178\n",
    "worst slack max 4.8517\nworst slack min INF\n",
    "worst slack max 1e30\nworst slack min 0.1178\n",
    "worst slack max 4.8517\nworst slack min 0.1178\nworst slack min 0.2\n",
    "worst slack max 4.8517\nworst slack min nan\n",
])
def test_worst_slack_rejects_a_missing_or_garbled_session(text):
    with pytest.raises(FlowError):
        worst_slack(text)


# ------------------------------------------------------------------------------
# Areas
# ------------------------------------------------------------------------------
def test_printed_figures_of_a_timing_session():
    figures = printed_figures((CASES / "flow_timing_fast.txt").read_text(),
                              ["core_area_um2", "cell_area_um2", "cell_count"])
    assert figures == {"core_area_um2": 4692.0, "cell_area_um2": 2083.2, "cell_count": 119}


@pytest.mark.parametrize("text", ["cell_count = 119\n", "cell_count = 119\ncell_area_um2 = 2083.2\n"
                                  "cell_count = 120\n", "cell_count = some\ncell_area_um2 = 2083.2\n"])
def test_printed_figures_rejects_missing_twice_or_garbled(text):
    with pytest.raises(FlowError):
        printed_figures(text, ["cell_count", "cell_area_um2"])


# ------------------------------------------------------------------------------
# Flow variables
# ------------------------------------------------------------------------------
def test_make_variable_splits_its_words():
    text = "SLOW_LIB_FILES: /lib/a.lib /lib/b.lib\nFAST_LIB_FILES: /lib/c.lib\n"
    assert make_variable(text, "SLOW_LIB_FILES") == ["/lib/a.lib", "/lib/b.lib"]
    assert make_variable(text, "FAST_LIB_FILES") == ["/lib/c.lib"]


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES: \n", "SLOW_LIB_FILES: a\nSLOW_LIB_FILES: b\n",
                                  "XSLOW_LIB_FILES: a\n"])
def test_make_variable_rejects_an_empty_or_repeated_value(text):
    with pytest.raises(FlowError):
        make_variable(text, "SLOW_LIB_FILES")
