# ==============================================================================
# logic_bench.py  Icarus benches of the logic, as one command bench
# ==============================================================================
"""Compiles and runs the vector bench and the reset test of the logic.

The reset test counts its functional misses (code or valid wrong while held
or in the flush) among the failures, and its unknown output bits apart.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic" / "alecs_logic.sv"
VECTORS = ROOT / "tests" / "cases" / "logic_vectors.txt"
BENCHES = {
    "alecs_logic_tb": ROOT / "logic" / "alecs_logic_tb.sv",
    "alecs_logic_reset_tb": ROOT / "logic" / "alecs_logic_reset_tb.sv",
}
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600


class BenchError(RuntimeError):
    """A bench that did not compile, did not finish or printed no summary."""


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
def parse_summary(text, name):
    """The count printed once as 'name = N' by a bench."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$")
    found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines, one expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def figures(bench_text, reset_text):
    """failures and reset_unknowns from the two benches' output."""
    return {
        "failures": parse_summary(bench_text, "failures") + parse_summary(reset_text, "reset_failures"),
        "reset_unknowns": parse_summary(reset_text, "reset_unknowns"),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command, log, timeout):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {timeout} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}\n{tail}")
    return result.stdout


def simulate(folder, top, source, plusargs=()):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(LOGIC), str(source)],
        folder / f"{top}.compile.log", COMPILE_TIMEOUT_S)
    return run(["vvp", "-n", str(image), *plusargs], folder / f"{top}.log", RUN_TIMEOUT_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench_text = simulate(folder, "alecs_logic_tb", BENCHES["alecs_logic_tb"],
                          [f"+vectors={VECTORS}"])
    reset_text = simulate(folder, "alecs_logic_reset_tb", BENCHES["alecs_logic_reset_tb"])
    values = figures(bench_text, reset_text)

    # bench lines are relayed unless they read as a figure
    for line in (bench_text + reset_text).splitlines():
        if "=" not in line and "$finish called" not in line:
            print(line)
    print(f"failures = {values['failures']}")
    print(f"reset_unknowns = {values['reset_unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
