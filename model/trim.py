# ==============================================================================
# trim.py  bias trim procedure and its figures
# ==============================================================================
"""Trim of the stage-1 bias current, as done at test.

The code is stepped from 0 to 15 at 1.8 V and 27 C, V(itest) is read across
the 40.0 kohm board resistor against the tester's own precision 0.8 V, and the
code whose ratio is nearest to 1 is kept. ib_s1 is then read with that code at the corner's supply, and at
both ends of the temperature range.

At test, the same choice is made from the tester's readings:

    python3 -m model.trim --readings FILE

FILE holds one line for each code from 0 to 15, in any order: the code in
decimal, then V(itest) in volts, separated by white space. A # starts a
comment that runs to the end of its line, and blank lines are skipped.

    # V(itest), 1.8 V, 27 C
    0   0.5712
    1   0.6003
    ...
    15  1.0391

A missing, repeated or out-of-range code, a field that is not a number, a
reading that is not above zero and a line with more or fewer than two fields
are refused.

The picked code is printed with its ratio and the stage-1 bias current that
it predicts, 20 uA times the ratio, since the itest mirror is 1:1 to ib_s1 by
design. The prediction leaves out the mismatch of the two mirrors and the
move from the trim supply to the working supply.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model.measure import MeasurementError, printed_values

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
COLD_TEMP = -40.0
HOT_TEMP = 125.0
# The tester's own precision reference. The on-chip Vref is not used, because
# its 1% tolerance would add to the trim error of the 5% row.
TESTER_REFERENCE_V = 0.8
TEST_RESISTOR = 40.0e3
TARGET_A = 20e-6
CODES = 16
MIDDLE_CODE = 0b1000


class TrimError(RuntimeError):
    """A simulation or a reading that gives no figure."""


# ------------------------------------------------------------------------------
# Procedure arithmetic
# ------------------------------------------------------------------------------
def code_bits(code):
    """trim0 to trim3 of a code, trim3 the MSB."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(4)]


def choose_code(ratios):
    """Index of the ratio V(itest)/0.8 V nearest to 1; a tie keeps the lower code."""
    if len(ratios) != CODES:
        raise TrimError(f"expected {CODES} ratios, got {len(ratios)}")
    for ratio in ratios:
        if not math.isfinite(ratio) or ratio <= 0:
            raise TrimError(f"ratio {ratio} is not a positive number")
    # Distances are rounded to 1e-12 so that readings which tie in decimal,
    # such as 0.79 V and 0.81 V, also tie after the division by 0.8 V.
    return min(range(CODES), key=lambda code: (round(abs(ratios[code] - 1), 12), code))


def pick(voltages):
    """Picked code and its ratio from V(itest) at each code, in volts."""
    ratios = [voltage / TESTER_REFERENCE_V for voltage in voltages]
    code = choose_code(ratios)
    return code, ratios[code]


def percent_error(value, target):
    """Signed deviation of value from target, %."""
    if not target > 0:
        raise TrimError("target must be positive")
    if not math.isfinite(value):
        raise TrimError(f"value {value} is not a number")
    return 100 * (value - target) / target


def drift_percent(cold, hot, reference):
    """Change from cold to hot against the reference value, %."""
    for value in (cold, hot):
        if not math.isfinite(value):
            raise TrimError(f"value {value} is not a number")
    if not reference > 0:
        raise TrimError("reference current must be positive")
    return 100 * (hot - cold) / reference


def parse_values(text, names):
    """The one value printed as `name = value` for each name."""
    try:
        return printed_values(text, names)
    except MeasurementError as error:
        raise TrimError(str(error)) from None


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Every reading is one operating point in one run, so that a mismatch sample
# stays the same across codes, supplies and temperatures.
DECK = """\
bias trim readings
.include {header}
.include {netlist}

vsupply  vdd   0 {trim_vdd}
vpd      pd    0 0
vtrim0   trim0 0 0
vtrim1   trim1 0 0
vtrim2   trim2 0 0
vtrim3   trim3 0 0

xdut     pd trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 itest vdd 0 bias

* ib_s1 into the opamp1 input diode, the rest into opamp2 diodes
vsense   ib1 ib1d 0
xload1   ib1d ib1d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload2   ib2  ib2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload3   ib3  ib3  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload4   ib4  ib4  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload5   ib5  ib5  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload6   ib6  ib6  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
rtest    itest 0 {resistor}

.control
set num_threads=1
{steps}
quit 0
.endc
.end
"""


def set_code(code, vdd):
    """Control lines that drive the trim pins with one code from a supply of vdd."""
    return [f"alter vtrim{bit} dc={level * vdd}" for bit, level in enumerate(code_bits(code))]


def trim_steps(vdd):
    """Control lines of the trim and of the readings with the code it picks.

    The deck picks the code itself, so that ib_s1 is read at that code and at
    the middle code alone. Each reading is printed under its code and the
    figures pick again from the printed V(itest), so a deck that picked
    another code leaves a reading missing and fails.
    """
    lines = [f"option temp={TRIM_TEMP}", f"alter vsupply dc={TRIM_VDD}",
             "let picked = -1", "let distance = 1e9"]
    for code in range(CODES):
        lines += set_code(code, TRIM_VDD)
        lines += ["destroy all", "op",
                  "let reading = v(itest)", f'echo "itest_{code} = $&reading"',
                  "let reading = i(vsense)", f'echo "ibtrim_{code} = $&reading"',
                  f"let reading = abs(v(itest)/{TESTER_REFERENCE_V} - 1)",
                  "if reading < distance",
                  "  let distance = reading",
                  f"  let picked = {code}",
                  "end"]
    lines.append(f"alter vsupply dc={vdd}")
    for code in range(CODES):
        lines += [f"if picked = {code}"] + ["  " + line for line in set_code(code, vdd)] + ["end"]
    for temperature, prefix in ((TRIM_TEMP, "ib"), (COLD_TEMP, "cold"), (HOT_TEMP, "hot")):
        lines += [f"option temp={temperature}", "destroy all", "op",
                  "let reading = i(vsense)", f'echo "{prefix}_$&picked = $&reading"']
    lines += [f"option temp={TRIM_TEMP}", f"if picked <> {MIDDLE_CODE}"]
    lines += ["  " + line for line in set_code(MIDDLE_CODE, vdd)]
    lines += ["  destroy all", "  op", "  let reading = i(vsense)",
              f'  echo "ib_{MIDDLE_CODE} = $&reading"', "end"]
    return lines


def reading_names(code):
    """Names of the readings that the figures take with the picked code."""
    return list(dict.fromkeys([f"ib_{code}", f"ib_{MIDDLE_CODE}", f"cold_{code}", f"hot_{code}"]))


def trim_deck(header, netlist, vdd):
    return DECK.format(header=header, netlist=netlist, trim_vdd=TRIM_VDD,
                       resistor=TEST_RESISTOR, steps="\n".join(trim_steps(vdd)))


def run_deck(text, folder):
    deck = Path(folder) / "trim.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise TrimError("ngspice timed out on trim.sp") from None
    (Path(folder) / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on trim.sp (exit {result.returncode})")
    return result.stdout


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(readings):
    """Figures of one trim from its readings.

    error_pct, spread_pct and drift_pct are the rows' figures. The error is
    split into its parts, which multiply: the code step left by the choice
    (step_pct, as read on itest at the trim supply), the mismatch of the itest
    and ib_s1 mirrors (mirror_pct, both at the trim supply) and the move of
    ib_s1 from the trim supply to the reading supply (supply_pct).
    largest_step_pct is the largest change of itest from one code to the next,
    and range_codes the number of codes left beyond the picked one towards the
    nearer end of the DAC.

    range_low_pct and range_high_pct are the ratios at codes 0 and 15 less 1,
    the reach of the trim on this sample. range_margin_pct is the distance from
    the target to the end of that reach on the side that corrects the untrimmed
    error at the middle code, so it is negative when the error is not covered.
    """
    voltages = [readings[f"itest_{code}"] for code in range(CODES)]
    ratios = [voltage / TESTER_REFERENCE_V for voltage in voltages]
    code, _ = pick(voltages)
    trimmed = readings[f"ib_{code}"]
    at_trim = readings[f"ibtrim_{code}"]
    if not trimmed > 0 or not at_trim > 0:
        raise TrimError(f"ib_s1 reads {trimmed} A and {at_trim} A with code {code}")
    steps = [ratios[index + 1] - ratios[index] for index in range(CODES - 1)]
    return {
        "code": code,
        "ratio": ratios[code],
        "error_pct": abs(percent_error(trimmed, TARGET_A)),
        "spread_pct": abs(percent_error(readings[f"ib_{MIDDLE_CODE}"], TARGET_A)),
        "drift_pct": drift_percent(readings[f"cold_{code}"], readings[f"hot_{code}"], trimmed),
        "step_pct": 100 * (ratios[code] - 1),
        "mirror_pct": percent_error(at_trim, ratios[code] * TARGET_A),
        "supply_pct": percent_error(trimmed, at_trim),
        "largest_step_pct": 100 * max(steps),
        "range_codes": min(code, CODES - 1 - code),
        "range_low_pct": 100 * (ratios[0] - 1),
        "range_high_pct": 100 * (ratios[CODES - 1] - 1),
        "range_margin_pct": range_margin(ratios),
    }


def range_margin(ratios):
    """How far the trim reaches past the target on the side it must move to, %."""
    if ratios[MIDDLE_CODE] >= 1:
        return 100 * (1 - ratios[0])
    return 100 * (ratios[CODES - 1] - 1)


# ------------------------------------------------------------------------------
# Tester readings
# ------------------------------------------------------------------------------
def parse_readings(text, source="readings"):
    """V(itest) in volts for codes 0 to 15 from the text of a readings file."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if len(fields) != 2:
            raise TrimError(f"{where}: {len(fields)} fields, expected a code and a reading")
        try:
            code = int(fields[0], 10)
        except ValueError:
            raise TrimError(f"{where}: code {fields[0]!r} is not a decimal number") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{where}: code {code} is outside 0 to {CODES - 1}")
        try:
            voltage = float(fields[1])
        except ValueError:
            raise TrimError(f"{where}: reading {fields[1]!r} is not a number") from None
        if not math.isfinite(voltage) or voltage <= 0:
            raise TrimError(f"{where}: reading {fields[1]} V is not a positive number")
        if code in voltages:
            raise TrimError(f"{where}: code {code} is read a second time")
        voltages[code] = voltage
    missing = [str(code) for code in range(CODES) if code not in voltages]
    if missing:
        raise TrimError(f"{source}: no reading for code {', '.join(missing)}")
    return [voltages[code] for code in range(CODES)]


def trim_readings(path):
    """Print the code picked from a file of tester readings."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    code, ratio = pick(parse_readings(text, str(path)))
    print(f"picked code {code:04b} ({code}), V(itest)/0.8 V {ratio:.4f}")
    print(f"predicted ib_s1 {1e6 * TARGET_A * ratio:.3f} uA (20 uA times the ratio, "
          "from the 1:1 itest mirror; a prediction, not a reading)")


def trim_bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise TrimError(f"corner setting missing or unreadable: {error}") from None
    cells = Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+bias\s", cells, flags=re.MULTILINE | re.IGNORECASE):
        raise TrimError("the netlist holds no subcircuit bias")

    output = run_deck(trim_deck(header, netlist, vdd), folder)
    names = [f"{prefix}_{code}" for prefix in ("itest", "ibtrim") for code in range(CODES)]
    readings = parse_values(output, names)
    code, _ = pick([readings[f"itest_{code}"] for code in range(CODES)])
    readings.update(parse_values(output, reading_names(code)))
    result = figures(readings)

    print(f"trimmed at {TRIM_VDD} V and {TRIM_TEMP:g} C to code {result['code']:04b}, "
          f"V(itest)/0.8 V {result['ratio']:.4f}; ib_s1 read at {vdd} V")
    for name in ("error_pct", "spread_pct", "drift_pct", "step_pct", "mirror_pct", "supply_pct",
                 "largest_step_pct"):
        print(f"{name} = {result[name]:.4f}")
    print(f"range_codes = {result['range_codes']}")
    for name in ("range_low_pct", "range_high_pct", "range_margin_pct"):
        print(f"{name} = {result[name]:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim",
                                     description="Trim of the stage-1 bias current.")
    parser.add_argument("--readings", metavar="FILE",
                        help="pick the code from tester readings instead of simulating")
    options = parser.parse_args(arguments)
    if options.readings is None:
        trim_bench()
    else:
        trim_readings(options.readings)


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
