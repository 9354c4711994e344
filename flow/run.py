#!/usr/bin/env python3
# ==============================================================================
# run.py  stock OpenROAD flow and corner timing of the logic
# ==============================================================================
"""Every figure is read from a report or log, and one that cannot be read
ends the run with a non-zero exit."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"

DESIGN = "alecs_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
NUM_CORES = 2
CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
AREA_FIGURES = ("die_area_um2", "core_area_um2", "cell_area_um2", "cell_count", "register_count")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that gives no figure."""


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------
ROUTE_COMPLETE = "[INFO DRT-0198] Complete detail routing."
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def route_violations(log_text):
    """Violations left by the last iteration of the detailed router."""
    finished = log_text.find(ROUTE_COMPLETE)
    if finished < 0:
        raise FlowError("the detailed-route log does not reach the end of detailed routing")
    counts = ROUTE_VIOLATIONS.findall(log_text[:finished])
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Violations listed in the detailed router's DRC report."""
    entries = [line for line in report_text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in entries)
    if entries and not count:
        raise FlowError("the DRC report holds lines but no violation entry")
    return count


def worst_slack(timing_text):
    """Worst of the setup and hold slack that the timing session printed, in ns."""
    found = {}
    for kind, value in WORST_SLACK.findall(timing_text):
        if kind in found:
            raise FlowError(f"the timing session printed worst slack {kind} twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {value}") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing session printed no worst slack {kind}")
        if found[kind] != found[kind] or abs(found[kind]) > 1e6:
            raise FlowError(f"worst slack {kind} is {found[kind]}: nothing is timed")
    return min(found.values())


def make_variable(text, name):
    """Words of a variable as ORFS prints it for print-NAME."""
    values = re.findall(rf"^{name}: (.*)$", text, re.M)
    if len(values) != 1 or not values[0].split():
        raise FlowError(f"ORFS gives no single value of {name}")
    return values[0].split()


def printed_figures(text, names):
    """Figures printed as 'name = value' by the timing session, each exactly once."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in figures:
            raise FlowError(f"{name} was printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"the timing session printed no {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def liberty_files(work):
    """Each corner's Liberty, as the flow itself reads it."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(work, "-s", *[f"print-{name}" for name in names]),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"ORFS does not print its Liberty files: {result.stderr.strip()}")
    files = {corner: [Path(word) for word in make_variable(result.stdout, name)]
             for corner, name in zip(CORNERS, names)}
    for path in sum(files.values(), []):
        if not path.is_file():
            raise FlowError(f"no Liberty at {path}")
    return files


def run_flow(work):
    command = make_command(work, "finish")

    # ORFS decides what to rebuild from time stamps only, so the design's
    # folders are cleared to avoid reusing steps run with another config.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {log}\n{tail}")
    return log


def read_file(path, what):
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
TIMING_TCL = """\
{liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
# The release of hold on a rising edge is the design's tightest hold path, so
# recovery and removal are kept among the setup and hold checks.
set sta_recovery_removal_checks_enabled 1

# Drivers without parasitics
# Open outputs (tree dummy loads, tie and unused adder outputs) have no SPEF
# net, so only a driver with a load counts.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set net [[get_pins $name] net]
  if {{$net eq "NULL"}} continue
  if {{[llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0
       || [llength [get_ports -quiet -of_objects $net]] > 0}} {{
    puts "unannotated loaded driver $name"
    incr loaded
  }}
}}
puts "unannotated_loaded_drivers = $loaded"

# Paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > {reports}/max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > {reports}/min.rpt
with_output_to_variable setup {{ check_setup -verbose }}
puts "check_setup_lines = [llength [lsearch -all -regexp [split $setup "\\n"] {{\\S}}]]"
puts $setup
report_check_types -max_slew -max_capacitance -max_fanout -violators > {reports}/electrical.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Areas
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc um2 {{rect dbu}} {{ return [expr {{double([$rect dx]) * [$rect dy] / $dbu / $dbu}}] }}
set cell_area 0.0
set cell_count 0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] ne "CORE"}} continue
  set cell_area [expr {{$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
  incr cell_count
}}
puts "die_area_um2 = [format %.1f [um2 [$block getDieArea] $dbu]]"
puts "core_area_um2 = [format %.1f [um2 [$block getCoreArea] $dbu]]"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "cell_count = $cell_count"
puts "register_count = [llength [all_registers]]"
"""


def time_corner(work, corner, liberty):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path, what in ((odb, "routed database"), (spef, "SPEF")):
        if not path.is_file():
            raise FlowError(f"no {what} at {path}")
    reports = work / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    script = reports / "timing.tcl"
    reads = "\n".join(f"read_liberty {path}" for path in liberty)
    script.write_text(TIMING_TCL.format(liberty=reads, odb=odb, sdc=SDC, spef=spef, early=DERATE_EARLY,
                                        late=DERATE_LATE, reports=reports))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (reports / "timing.log").write_text(text)
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error:)", text, re.M):
        raise FlowError(f"the {corner} timing session failed, see {reports / 'timing.log'}")
    checks = printed_figures(text, ["unannotated_loaded_drivers", "check_setup_lines"])
    if checks["unannotated_loaded_drivers"]:
        raise FlowError(f"the {corner} timing has loaded nets without parasitics")
    if checks["check_setup_lines"]:
        raise FlowError(f"check_setup is not clean at the {corner} corner, see {reports / 'timing.log'}")
    return worst_slack(text), printed_figures(text, AREA_FIGURES)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    start = time.monotonic()
    work = work_folder()
    liberty = liberty_files(work)
    run_flow(work)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    violations = route_violations(read_file(logs / "5_2_route.log", "detailed-route log"))
    listed = drc_report_violations(read_file(reports / "5_route_drc.rpt", "DRC report"))
    if listed != violations:
        raise FlowError(f"the route log gives {violations} violations and the DRC report {listed}")

    slow_slack, areas = time_corner(work, "slow", liberty["slow"])
    fast_slack, _ = time_corner(work, "fast", liberty["fast"])

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow_slack:.4f}")
    print(f"slack_fast_ns = {fast_slack:.4f}")
    for name in AREA_FIGURES:
        value = areas[name]
        print(f"{name} = {value:.0f}" if name.endswith("count") else f"{name} = {value:.1f}")
    print(f"flow and timing took {time.monotonic() - start:.0f} s of wall time")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
