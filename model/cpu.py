# ==============================================================================
# cpu.py  CPU minutes of each sign-off bench during a run
# ==============================================================================
"""CPU time of a command, split by the sign-off bench that each process served.

    python3 -m model.cpu --table build/cpu.md -- make test

The command runs as a child. While it runs, /proc is read every half second,
and each process that belongs to a sign-off run folder (its working folder,
command line or SIGNOFF_DIR names build/signoff/CONFIG/...) is charged to its
configuration and bench with the last user and system time read from it. A
process that lives less than half a second can be missed, so the total of the
command, taken from the kernel when the command ends, is printed beside the sum
of the benches, and the difference is printed as time not charged to a bench.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

POLL_SECONDS = 0.5
RUN_FOLDER = re.compile(r"build/signoff/(?P<config>[^/\s]+)/(?P<rest>[^\s'\"]*)")


class CpuError(RuntimeError):
    """A process record or a command that gives no figure."""


# ------------------------------------------------------------------------------
# Process records
# ------------------------------------------------------------------------------
def parse_stat(text, ticks_per_second):
    """Start time (ticks) and CPU seconds (user + system) from a /proc/PID/stat line."""
    close = text.rfind(")")
    if close < 0:
        raise CpuError("a stat line without its command name")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise CpuError(f"a stat line with {len(fields)} fields after the name")
    try:
        user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError:
        raise CpuError("a stat line whose times are not numbers") from None
    return start, (user + system) / ticks_per_second


def bench_of(text):
    """(configuration, bench) of the first sign-off run folder named in text, or None."""
    match = RUN_FOLDER.search(text)
    if not match:
        return None
    parts = [part for part in match.group("rest").split("/") if part]
    if not parts:
        return match.group("config"), "configuration"
    if parts[0] in ("spec", "faults") and len(parts) > 1:
        name = parts[1] if parts[0] == "spec" else f"fault {parts[1]}"
        return match.group("config"), name
    return match.group("config"), parts[0]


def process_text(folder):
    """Working folder, command line and SIGNOFF_DIR of one process, as one string."""
    pieces = []
    try:
        pieces.append(os.readlink(folder / "cwd"))
    except OSError:
        pass
    for name in ("cmdline", "environ"):
        try:
            raw = (folder / name).read_bytes()
        except OSError:
            continue
        for item in raw.split(b"\0"):
            item = item.decode(errors="replace")
            if name == "cmdline" or item.startswith("SIGNOFF_DIR="):
                pieces.append(item)
    return " ".join(pieces)


def poll(proc, ticks_per_second, seen):
    """Record the CPU seconds of every process that serves a bench, keyed by PID and start."""
    for folder in Path(proc).iterdir():
        if not folder.name.isdigit():
            continue
        try:
            start, seconds = parse_stat((folder / "stat").read_text(), ticks_per_second)
        except (OSError, CpuError):
            continue
        key = (int(folder.name), start)
        # A process can enter its run folder after it was first seen, so one
        # not yet charged is looked at again on every poll.
        if seen.get(key) is None:
            bench = bench_of(process_text(folder))
            seen[key] = None if bench is None else [bench, seconds]
        else:
            seen[key][1] = max(seen[key][1], seconds)


def totals(seen):
    """CPU seconds and process count of each (configuration, bench)."""
    table = {}
    for record in seen.values():
        if record is None:
            continue
        bench, seconds = record
        spent, count = table.get(bench, (0.0, 0))
        table[bench] = (spent + seconds, count + 1)
    return table


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def format_table(table, total_seconds, wall_seconds):
    if total_seconds <= 0:
        raise CpuError("the command used no CPU time")
    lines = ["| Configuration | Bench | Processes | CPU minutes |", "|---|---|---|---|"]
    for (config, bench), (seconds, count) in sorted(table.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {config} | {bench} | {count} | {seconds / 60:.1f} |")
    charged = sum(seconds for seconds, _ in table.values())
    lines += ["", f"CPU minutes charged to benches: {charged / 60:.1f}",
              f"CPU minutes of the whole command: {total_seconds / 60:.1f}",
              f"CPU minutes not charged to a bench: {(total_seconds - charged) / 60:.1f}",
              f"wall minutes of the whole command: {wall_seconds / 60:.1f}"]
    return "\n".join(lines) + "\n"


def run(command, proc="/proc"):
    """Run command, returning its exit status, CPU table and total CPU and wall seconds."""
    ticks = os.sysconf("SC_CLK_TCK")
    seen = {}
    began = time.monotonic()
    child = subprocess.Popen(command)
    while True:
        poll(proc, ticks, seen)
        pid, status, usage = os.wait4(child.pid, os.WNOHANG)
        if pid:
            break
        time.sleep(POLL_SECONDS)
    wall = time.monotonic() - began
    return os.waitstatus_to_exitcode(status), totals(seen), usage.ru_utime + usage.ru_stime, wall


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.cpu",
                                     description="CPU minutes of each sign-off bench of a command.")
    parser.add_argument("--table", required=True, help="Markdown file for the table")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command to run")
    options = parser.parse_args(arguments)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        raise CpuError("no command to run")
    status, table, total, wall = run(command)
    text = format_table(table, total, wall)
    Path(options.table).parent.mkdir(parents=True, exist_ok=True)
    Path(options.table).write_text(text)
    print(text, end="")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
