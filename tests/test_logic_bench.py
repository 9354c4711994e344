# ==============================================================================
# test_logic_bench.py  summaries, vectors and failure paths of the logic bench
# ==============================================================================
import numpy as np
import pytest

from model import logic_vectors
from model.logic_bench import BENCHES, VECTORS, BenchError, figures, parse_summary, run, simulate
from model.pipeline import correct


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, count", [
    ("failures = 0\n", 0),
    ("checked 10 reads\nfailures = 17\n", 17),
    ("miss: read 3\nfailures=4", 4),
    ("failures   =   250   \n", 250),
])
def test_parse_summary_known_answers(text, count):
    assert parse_summary(text, "failures") == count


def test_parse_summary_takes_only_its_own_name():
    text = "reset_failures = 3\nreset_unknowns = 5\nfailures = 1\n"
    assert parse_summary(text, "failures") == 1
    assert parse_summary(text, "reset_failures") == 3
    assert parse_summary(text, "reset_unknowns") == 5


@pytest.mark.parametrize("text", [
    "",
    "checked 4884 reads of 2432 samples in two passes\n",
    "failure = 0\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0 1\n",
    "failures = 0\nfailures = 0\n",
])
def test_parse_summary_rejects_missing_or_garbled(text):
    with pytest.raises(BenchError):
        parse_summary(text, "failures")


def test_figures_add_reset_misses_to_failures():
    bench = "failures = 2\n"
    reset = "reset_failures = 3\nreset_unknowns = 7\n"
    assert figures(bench, reset) == {"failures": 5, "reset_unknowns": 7}


def test_figures_need_every_summary():
    with pytest.raises(BenchError):
        figures("failures = 0\n", "reset_unknowns = 0\n")


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------
def test_committed_vectors_equal_the_generator():
    assert VECTORS.read_text() == logic_vectors.render()


def test_vectors_name_their_generator_and_count():
    lines = VECTORS.read_text().splitlines()
    assert "python3 -m model.logic_vectors" in lines[0]
    rows = [line for line in lines if not line.startswith("//")]
    assert f"// total {len(rows)} samples" in lines
    assert 1000 < len(rows) < 5000


def test_vector_codes_follow_the_correction():
    rows = np.array([[int(value, 16) for value in line.split()]
                     for line in VECTORS.read_text().splitlines() if not line.startswith("//")])
    stages = rows[:, :6]
    stage_bits = np.stack([stages >> 1, stages & 1], axis=2)
    flash_bits = np.stack([(rows[:, 6] >> shift) & 1 for shift in (2, 1, 0)], axis=1)
    assert np.array_equal(correct(stage_bits, flash_bits), rows[:, 7])
    assert set(rows[:, 7]) == set(range(256))


def test_offset_set_leaves_the_ideal_decisions():
    description, pipeline, inputs = logic_vectors.segments()[-1]
    moved = pipeline.convert(inputs).stage_bits != logic_vectors.ideal().convert(inputs).stage_bits
    assert moved.any(axis=(1, 2)).sum() > 50


# ------------------------------------------------------------------------------
# Failure paths
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_bench")
    simulate(folder, "alecs_logic_tb", BENCHES["alecs_logic_tb"], [f"+vectors={VECTORS}"])
    return folder / "alecs_logic_tb.vvp"


def test_missing_vectors_count_a_failure(bench_image, tmp_path):
    text = run(["vvp", "-n", str(bench_image), f"+vectors={tmp_path / 'none.txt'}"],
               tmp_path / "run.log", 60)
    assert parse_summary(text, "failures") > 0


def test_short_vectors_count_a_failure(bench_image, tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(VECTORS.read_text().splitlines(keepends=True)[:500]))
    text = run(["vvp", "-n", str(bench_image), f"+vectors={short}"], tmp_path / "run.log", 60)
    assert parse_summary(text, "failures") > 0


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module alecs_logic_tb; initial begin $display(\"failures = 0\") end\n")
    with pytest.raises(BenchError):
        simulate(tmp_path, "alecs_logic_tb", broken)


def test_crash_and_time_out_raise(tmp_path):
    with pytest.raises(BenchError):
        run(["false"], tmp_path / "false.log", 10)
    with pytest.raises(BenchError):
        run(["sleep", "5"], tmp_path / "sleep.log", 0.2)
