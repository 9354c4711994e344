# ==============================================================================
# loop_netlist.py  opamp1 loop bench with the CMFB node split
# ==============================================================================
"""Runs bench/opamp1_loop.sp on the opamp1 netlist under test.

The common-mode loop is broken at cmc, between the gates of the second-stage
pfet loads and the CMFB network. The extraction is flat, so a bench cannot
reach the two sides through subcircuit ports. opamp1 is copied from the
netlist as opamp1_split, flattened where it is still hierarchical, with cmc
replaced by cmc_load on the load gates and by cmc_sense on everything else
(wiring capacitance included), and with vbp brought out for the operating
point paths of the bench.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model.measure import MeasurementError, printed_values

DECK = Path(__file__).resolve().parent.parent / "bench" / "opamp1_loop.sp"
CELL = "opamp1"
SPLIT = "opamp1_split"
LOAD_PORT = "cmc_load"
SENSE_PORT = "cmc_sense"
BIAS_PORT = "vbp"
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "rst", "rstb", "amp", "ampb", "pdx",
         "pdxb", "vdd", "vss"]
OUTPUTS = ("outp", "outn")
SENSE_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
FIGURES = ("dc_gain_db", "phase_margin_deg", "cm_phase_margin_deg")


class LoopNetlistError(RuntimeError):
    """A netlist, a run or a reading that gives no figure."""


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopNetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse_subcircuits(text):
    """Each subcircuit as name: (ports, parameters, element token lists).

    A name defined twice maps to None, and only fails if it is used.
    """
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise LoopNetlistError("a .subckt line has no name")
            if current is not None:
                raise LoopNetlistError(f"subcircuit {tokens[1]} opens inside {current[0]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            parameters = [token for token in tokens[2:] if "=" in token]
            current = (tokens[1], ports, parameters, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise LoopNetlistError(".ends outside a subcircuit")
            name, ports, parameters, elements = current
            subcircuits[name] = None if name in subcircuits else (ports, parameters, elements)
            current = None
        elif current is not None:
            current[3].append(tokens)
    if current is not None:
        raise LoopNetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def element_nodes(tokens):
    """Node count of an element, and its model or value."""
    kind = tokens[0][0]
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2 or any("=" in token for token in tokens[1:len(positional) + 1]):
            raise LoopNetlistError(f"cannot read instance {tokens[0]}")
        return len(positional) - 1, positional[-1]
    if kind in "cr":
        if len(tokens) < 4:
            raise LoopNetlistError(f"cannot read element {tokens[0]}")
        return 2, tokens[3]
    raise LoopNetlistError(f"element {tokens[0]} is of a kind that the split does not handle")


def flatten(subcircuits, name, nodes=None, prefix=""):
    """Elements of a subcircuit with every instance of the netlist's own expanded.

    Inner nets and names take the instance name and an underscore in front, as
    in Magic's extraction (x1/n becomes x1_n).
    """
    if subcircuits.get(name) is None:
        raise LoopNetlistError(f"subcircuit {name} is missing or defined twice")
    ports, parameters, elements = subcircuits[name]
    if prefix and parameters:
        raise LoopNetlistError(f"subcircuit {name} has parameters, which the split does not pass")
    nodes = nodes if nodes is not None else ports
    rename = dict(zip(ports, nodes))

    def net(node):
        if node in rename or node == "0":
            return rename.get(node, node)
        return prefix + node

    flat = []
    for tokens in elements:
        if tokens[0].startswith("."):
            raise LoopNetlistError(f"subcircuit {name} holds {tokens[0]}, "
                                   "which the split does not handle")
        count, model = element_nodes(tokens)
        inner = [net(node) for node in tokens[1:count + 1]]
        if tokens[0][0] == "x" and model in subcircuits:
            if subcircuits[model] is None:
                raise LoopNetlistError(f"subcircuit {model} is defined twice")
            if len(tokens) > count + 2:
                raise LoopNetlistError(f"instance {tokens[0]} of {model} has parameters")
            if len(inner) != len(subcircuits[model][0]):
                raise LoopNetlistError(f"instance {tokens[0]} does not match the ports of {model}")
            flat += flatten(subcircuits, model, inner, f"{prefix}{tokens[0]}_")
        else:
            label = f"{tokens[0][0]}{prefix}{tokens[0][1:]}" if prefix else tokens[0]
            flat.append([label] + inner + tokens[count + 1:])
    return flat


# ------------------------------------------------------------------------------
# Split of the control node
# ------------------------------------------------------------------------------
# cmc and vbp are found by what they connect, never by name, because a layout
# that does not match its schematic is extracted with its inner nets unnamed.
def mos(tokens):
    """Drain, gate, source and bulk of a kit MOS, else None."""
    count, model = element_nodes(tokens)
    if tokens[0][0] == "x" and count == 4 and "fet" in model:
        return tokens[1:5]
    return None


def width(tokens):
    for token in tokens:
        if token.startswith("w="):
            try:
                return float(token[2:])
            except ValueError:
                break
    raise LoopNetlistError(f"device {tokens[0]} has no numeric width")


def load_output(tokens):
    """The output that a second-stage pfet load drives, else None."""
    nodes = mos(tokens)
    if nodes is None or "pfet" not in element_nodes(tokens)[1]:
        return None
    drain, _, source, bulk = nodes
    outputs = [node for node in (drain, source) if node != "vdd"]
    if bulk == "vdd" and len(outputs) == 1 and outputs[0] in OUTPUTS:
        return outputs[0]
    return None


def control_nets(elements):
    """cmc, the gate of every load, and vbp, to which the preset ties cmc."""
    gates = sorted({mos(tokens)[1] for tokens in elements if load_output(tokens)})
    if len(gates) != 1:
        raise LoopNetlistError(f"the pfet loads of the outputs have {len(gates)} gate nets "
                               f"({', '.join(gates)}); the split needs exactly one")
    control = gates[0]

    presets = [nodes for nodes in map(mos, elements)
               if nodes and nodes[1] == "pdx" and control in (nodes[0], nodes[2])]
    if len(presets) != 1:
        raise LoopNetlistError(f"expected one preset switch on {control}, found {len(presets)}")
    drain, _, source, _ = presets[0]
    bias = source if drain == control else drain
    diodes = [nodes for nodes in map(mos, elements)
              if nodes and nodes[0] == nodes[1] == bias and nodes[2] == "vdd"]
    if not diodes:
        raise LoopNetlistError(f"the preset ties {control} to {bias}, which is no bias diode")
    return control, bias


def split_netlist(text):
    """The opamp1_split subcircuit, or an error that says what was not found."""
    subcircuits = parse_subcircuits(text)
    if CELL not in subcircuits:
        raise LoopNetlistError(f"the netlist holds no subcircuit {CELL}")
    if subcircuits[CELL] is None or subcircuits[CELL][0] != PORTS:
        raise LoopNetlistError(f"{CELL} is defined twice or does not have the ports "
                               f"{' '.join(PORTS)}")
    elements = flatten(subcircuits, CELL)
    control, bias = control_nets(elements)

    nets = {node for tokens in elements for node in tokens[1:element_nodes(tokens)[0] + 1]}
    if control in PORTS or bias in PORTS:
        raise LoopNetlistError(f"{control} or {bias} is a port of {CELL}")
    for name in (LOAD_PORT, SENSE_PORT, BIAS_PORT):
        if name in nets and name != bias:
            raise LoopNetlistError(f"{CELL} already has a net {name}")

    load_width = dict.fromkeys(OUTPUTS, 0.0)
    sensed = set()
    split = []
    for tokens in elements:
        count, model = element_nodes(tokens)
        nodes = [BIAS_PORT if node == bias else node for node in tokens[1:count + 1]]
        output = load_output(tokens)
        if output:
            load_width[output] += width(tokens)
            nodes[1] = LOAD_PORT
        elif control in nodes:
            if mos(tokens) and mos(tokens)[1] == control:
                raise LoopNetlistError(f"{tokens[0]} has its gate on {control} but is no pfet load")
            if model == SENSE_CAPACITOR:
                sensed |= set(nodes) & set(OUTPUTS)
            nodes = [SENSE_PORT if node == control else node for node in nodes]
        split.append([tokens[0]] + nodes + tokens[count + 1:])

    if min(load_width.values()) <= 0:
        raise LoopNetlistError("the pfet loads do not reach both outputs")
    if not math.isclose(load_width["outp"], load_width["outn"], rel_tol=1e-6):
        raise LoopNetlistError(f"the loads differ, {load_width['outp']} um on outp "
                               f"and {load_width['outn']} um on outn")
    if sensed != set(OUTPUTS):
        raise LoopNetlistError(f"{control} does not have a sense capacitor from both outputs")

    lines = [f"* {CELL} with {control} split into {LOAD_PORT} and {SENSE_PORT}, {bias} brought out",
             f".subckt {SPLIT} {' '.join(PORTS)} {LOAD_PORT} {SENSE_PORT} {BIAS_PORT}"]
    lines += [" ".join(tokens) for tokens in split]
    lines.append(f".ends {SPLIT}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------
def run_deck(deck, header, netlist, split):
    """The bench deck with the corner, the cells and the split copy included."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise LoopNetlistError("the bench deck has no title line")
    includes = [f".include {header}", f".include {netlist}", f".include {split}"]
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def parse_figures(text):
    """The one value of each figure that the deck prints."""
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise LoopNetlistError(f"ngspice reported {errors[0]!r}")

    # A transient operating point leaves the 1e12 H paths unsettled.
    if re.search(r"transient op started", text, re.IGNORECASE):
        raise LoopNetlistError("the operating point fell back to a transient one")

    try:
        return printed_values(text, FIGURES)
    except MeasurementError as error:
        raise LoopNetlistError(str(error)) from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise LoopNetlistError(f"setting missing: {error}") from None

    (folder / f"{SPLIT}.spice").write_text(split_netlist(Path(netlist).read_text()))
    deck = folder / "opamp1_loop.sp"
    deck.write_text(run_deck(DECK.read_text(), header, netlist, f"{SPLIT}.spice"))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise LoopNetlistError(f"ngspice timed out on {deck.name}") from None
    output = result.stdout + result.stderr
    (folder / "opamp1_loop.log").write_text(output)
    if result.returncode != 0:
        raise LoopNetlistError(f"ngspice failed on {deck.name} (exit {result.returncode})")

    values = parse_figures(output)
    for name in FIGURES:
        print(f"{name} = {values[name]:.4f}")
    for line in output.splitlines():
        if line.startswith("crossover:"):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except LoopNetlistError as error:
        print(f"loop_netlist: {error}", file=sys.stderr)
        sys.exit(1)
