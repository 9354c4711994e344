# ==============================================================================
# test_loop_netlist.py  split of cmc and reading of the loop figures
# ==============================================================================
from pathlib import Path

import pytest

from model.loop_netlist import (LoopNetlistError, flatten, parse_figures, parse_subcircuits,
                                run_deck, split_netlist)

ROOT = Path(__file__).resolve().parent.parent
PORTS = "inp inn outp outn vcm ibias rst rstb amp ampb pdx pdxb vdd vss"

# flat, as Magic extracts it: loads in two fingers a side, wiring on cmc
FLAT = f"""\
* opamp1, extracted by Magic
.subckt opamp1 {PORTS}
X0 vdd cmc outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=12.8 as=1.8 ps=12.8 w=12.5 l=1
X1 outp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=12.8 as=1.8 ps=12.8 w=12.5 l=1
X2 outn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=12.8 as=1.8 ps=12.8
+ w=25 l=1
X3 outp cmc sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 outn cmc sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 cmc pdx vbp vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 outp xcore_firstn vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.6 as=2.9 ps=20.6 w=10 l=1
X8 outp ampb xcmfb_rop vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
Cw0 amp cmc 3.7e-16
Cw1 cmc outn 1.0e-14
.ends
"""

# hierarchical, as the schematic is written
HIERARCHICAL = f"""\
.subckt opamp1 {PORTS}
xcore inp inn outp outn ibias cmc vbp rst vdd vss core
xcmfb outp outn vcm cmc vbp amp ampb pdx vdd vss cmfb
.ends opamp1
.subckt core inp inn outp outn ibias cmc vbp rst vdd vss
xlp outp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
xln outn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.6 pd=200.6
xsp outp first vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.6 pd=80.6
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
.ends core
.subckt cmfb outp outn vcm cmc vbp amp ampb pdx vdd vss
xc1p outp cmc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1n outn cmc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xpc  cmc pdx vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends cmfb
"""


def elements(text):
    return [line.split() for line in text.splitlines() if not line.startswith(("*", "."))]


def element(text, name):
    found = [tokens for tokens in elements(text) if tokens[0] == name]
    assert len(found) == 1, name
    return found[0]


# ------------------------------------------------------------------------------
# Reading and flattening
# ------------------------------------------------------------------------------
def test_continuation_and_case_are_read():
    ports, parameters, elements = parse_subcircuits(FLAT)["opamp1"]
    assert ports == PORTS.split() and parameters == []
    assert elements[2][-2:] == ["w=25", "l=1"]
    assert elements[0][0] == "x0"


def test_flatten_names_inner_nets_as_the_extraction():
    flat = flatten(parse_subcircuits(HIERARCHICAL), "opamp1")
    names = [tokens[0] for tokens in flat]
    assert names == ["xxcore_lp", "xxcore_ln", "xxcore_sp", "xxcore_bp", "xxcmfb_c1p", "xxcmfb_c1n",
                     "xxcmfb_pc"]
    assert flat[2][1:5] == ["outp", "xcore_first", "vss", "vss"]
    assert flat[6][1:5] == ["cmc", "pdx", "vbp", "vss"]


def test_flatten_refuses_a_parametrised_instance():
    text = HIERARCHICAL.replace("vdd vss cmfb", "vdd vss cmfb ratio=2")
    with pytest.raises(LoopNetlistError, match="parameters"):
        flatten(parse_subcircuits(text), "opamp1")


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def test_split_of_the_flat_netlist():
    text = split_netlist(FLAT)
    assert f".subckt opamp1_split {PORTS} cmc_load cmc_sense vbp" in text
    assert element(text, "x0")[1:5] == ["vdd", "cmc_load", "outp", "vdd"]
    assert element(text, "x2")[1:5] == ["outn", "cmc_load", "vdd", "vdd"]
    assert element(text, "x3")[1:3] == ["outp", "cmc_sense"]
    assert element(text, "x5")[1:5] == ["cmc_sense", "pdx", "vbp", "vss"]
    assert element(text, "cw1")[1:4] == ["cmc_sense", "outn", "1.0e-14"]
    assert not any("cmc" in tokens for tokens in elements(text))
    assert sum("cmc_load" in tokens for tokens in elements(text)) == 3
    assert element(text, "x8")[1:5] == ["outp", "ampb", "xcmfb_rop", "vdd"]
    assert text.rstrip().endswith(".ends opamp1_split")


def test_split_finds_the_nets_without_their_names():
    unnamed = FLAT.replace(" cmc ", " net_17 ").replace("vbp", "net_3").replace("cmc\n", "net_17\n")
    assert "cmc" not in unnamed and "vbp" not in unnamed
    assert elements(split_netlist(unnamed)) == elements(split_netlist(FLAT))


def test_split_of_the_hierarchical_netlist():
    text = split_netlist(HIERARCHICAL)
    assert element(text, "xxcore_lp")[2] == "cmc_load"
    assert element(text, "xxcore_ln")[2] == "cmc_load"
    assert element(text, "xxcmfb_c1p")[2] == "cmc_sense"
    assert element(text, "xxcmfb_pc")[1] == "cmc_sense"


def test_split_of_the_project_schematic():
    text = split_netlist((ROOT / "circuit" / "opamp1.spice").read_text())
    loads = sorted(tokens[0] for tokens in elements(text) if "cmc_load" in tokens)
    sensing = sorted(tokens[0] for tokens in elements(text) if "cmc_sense" in tokens)
    assert loads == ["xxcore_lcn", "xxcore_lcp", "xxcore_lfn", "xxcore_lfp"]
    assert sensing == ["xxcmfb_acn", "xxcmfb_acp", "xxcmfb_c1n", "xxcmfb_c1p", "xxcmfb_pc"]


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit opamp1"),
    (FLAT.replace(".ends", ""), "no .ends"),
    (FLAT + FLAT, "defined twice"),
    (FLAT.replace(" pdxb vdd vss", " pdxb vss vdd", 1), "ports"),
    (FLAT.replace("cmc", "vss"), "a port"),
    (FLAT.replace("pfet_01v8_lvt ad=1.8 pd=12.8 as=1.8 ps=12.8\n+",
                  "nfet_01v8_lvt ad=1.8 pd=12.8 as=1.8 ps=12.8\n+"), "no pfet load"),
    (FLAT.replace("X2 outn cmc", "X2 outn cmc__2"), "2 gate nets"),
    (FLAT.replace("sky130_fd_pr__pfet", "sky130_fd_pr__special"), "0 gate nets"),
    (FLAT.replace("w=25", "w=24"), "differ"),
    (FLAT.replace("X4 outn cmc", "X4 outn ctl"), "sense capacitor"),
    (FLAT.replace("X5 cmc pdx", "X5 vbp cmc"), "one preset switch"),
    (FLAT.replace("X5 cmc pdx", "X5 cmc amp"), "one preset switch"),
    (FLAT.replace("X7 vbp vbp vdd", "X7 vbp vbc vdd"), "no bias diode"),
    (FLAT.replace("X0 vdd cmc outp", "X0 vdd cmc outq"), "no pfet load"),
    (FLAT.replace("Cw0 amp cmc", "L0 amp cmc"), "does not handle"),
    (FLAT.replace("Cw0 amp", "Cw0 cmc_load"), "already has"),
    (HIERARCHICAL.replace(".subckt core", ".subckt other"), "0 gate nets"),
    (HIERARCHICAL.replace("pdx vdd vss cmfb", "pdx vdd cmfb"), "does not match"),
])
def test_split_fails_on_a_missing_or_garbled_netlist(text, message):
    with pytest.raises(LoopNetlistError, match=message):
        split_netlist(text)


# ------------------------------------------------------------------------------
# Deck and figures
# ------------------------------------------------------------------------------
def test_run_deck_puts_the_includes_under_the_title():
    deck = run_deck("loop bench\nvdd vdd 0 1.8\n.end\n", "h.spice", "n.spice", "s.spice")
    assert deck.splitlines() == ["loop bench", ".include h.spice", ".include n.spice",
                                 ".include s.spice", "vdd vdd 0 1.8", ".end"]


def test_run_deck_needs_a_title_line():
    with pytest.raises(LoopNetlistError, match="title"):
        run_deck("* no title\n.end\n", "h", "n", "s")


def test_the_bench_deck_has_its_title_and_the_split_instance():
    text = (ROOT / "bench" / "opamp1_loop.sp").read_text()
    assert run_deck(text, "h", "n", "s").splitlines()[1] == ".include h"
    assert "cma cma vbpa opamp1_split" in text
    assert "cmx cmy vbpb opamp1_split" in text


LOG = """\
fdm                 =  7.543788e+07
dc_gain_db = 64.0104
phase_margin_deg = 81.8924
cm_phase_margin_deg = 94.7179
crossover: differential 7.54379E+07 Hz, common mode 5.0218E+06 Hz
"""


def test_parse_figures_known_answer():
    assert parse_figures(LOG) == {"dc_gain_db": 64.0104, "phase_margin_deg": 81.8924,
                                  "cm_phase_margin_deg": 94.7179}


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("phase_margin_deg = 81.8924\n", ""),
    LOG.replace("94.7179", "nan"),
    LOG.replace("64.0104", "abc"),
    LOG + "dc_gain_db = 1\n",
    LOG + "Error: unknown subckt: xb opamp1_split\n",
    "error: a loop measure did not run\n",
    "Note: Transient op started\nNote: Transient op finished successfully\n" + LOG,
])
def test_parse_figures_fails_on_missing_or_garbled(text):
    with pytest.raises(LoopNetlistError):
        parse_figures(text)
