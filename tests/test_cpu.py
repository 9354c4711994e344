# ==============================================================================
# test_cpu.py  CPU minutes of sign-off benches
# ==============================================================================
import sys

import pytest

from model import cpu

# pid 4242, utime 300 ticks, stime 60 ticks, start 9000 ticks; the name holds a space and a bracket
STAT = "4242 (ngspice (x) y) S 1 2 3 4 5 6 7 8 9 10 300 60 0 0 20 0 1 0 9000 1000 10"


def test_parse_stat_known_answer():
    start, seconds = cpu.parse_stat(STAT, 100)
    assert start == 9000
    assert seconds == pytest.approx(3.6)


def test_parse_stat_refuses_garbled_lines():
    with pytest.raises(cpu.CpuError):
        cpu.parse_stat("4242 ngspice S 1 2", 100)
    with pytest.raises(cpu.CpuError):
        cpu.parse_stat("4242 (ngspice) S 1 2 3", 100)
    with pytest.raises(cpu.CpuError):
        cpu.parse_stat(STAT.replace(" 300 ", " x "), 100)


def test_bench_of_run_folders():
    root = "/work/main/build/signoff"
    assert cpu.bench_of(f"{root}/alecs/spec/adc_sine/tt ngspice -b run.sp") == ("alecs", "adc_sine")
    assert cpu.bench_of(f"SIGNOFF_DIR={root}/alecs/spec/model/tt_sample_1") == ("alecs", "model")
    assert cpu.bench_of(f"--out {root}/alecs/faults/mdac_missing_unit/run/spec/model/tt") == \
        ("alecs", "fault mdac_missing_unit")
    assert cpu.bench_of(f"cd {root}/frontend/drc") == ("frontend", "drc")
    assert cpu.bench_of("/work/main pytest -q tests") is None


def test_totals_sum_processes_of_one_bench():
    one = {(1, 10): [("alecs", "trim"), 30.0], (2, 11): [("alecs", "trim"), 90.0],
           (3, 12): [("alecs", "noise"), 6.0], (4, 13): None}
    table = cpu.totals(one)
    assert table[("alecs", "trim")] == (120.0, 2)
    assert table[("alecs", "noise")] == (6.0, 1)
    assert len(table) == 2


def test_table_orders_by_cpu_in_both_orders():
    for items in ([(("a", "small"), (60.0, 1)), (("a", "large"), (600.0, 2))],
                  [(("a", "large"), (600.0, 2)), (("a", "small"), (60.0, 1))]):
        text = cpu.format_table(dict(items), 900.0, 300.0)
        lines = text.splitlines()
        assert lines[2] == "| a | large | 2 | 10.0 |"
        assert lines[3] == "| a | small | 1 | 1.0 |"
        assert "charged to benches: 11.0" in text
        assert "whole command: 15.0" in text
        assert "not charged to a bench: 4.0" in text
        assert "wall minutes of the whole command: 5.0" in text


def test_table_refuses_a_command_without_cpu():
    with pytest.raises(cpu.CpuError):
        cpu.format_table({}, 0.0, 1.0)


def test_run_charges_a_busy_process_to_its_folder(tmp_path):
    folder = tmp_path / "build" / "signoff" / "alecs" / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    burn = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass\n"
    status, table, total, wall = cpu.run([sys.executable, "-c", f"import os; os.chdir({str(folder)!r})\n{burn}"])
    assert status == 0
    spent, count = table[("alecs", "busy")]
    assert count == 1
    assert 1.0 < spent <= total + 0.01
    assert total < 3.0


def test_main_refuses_no_command(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.main(["--table", str(tmp_path / "cpu.md"), "--"])
