# ============================================================================
# test_logic_bench.py  Known answers for the logic bench's own figures
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# ============================================================================
# Reset test over seeds
# ============================================================================

def test_outputs_of_one_run():
    assert logic_bench.reset_outputs(text("reset_seed_a.txt")) == 0x3F0A


def test_bits_that_differ_between_seeds():
    first = logic_bench.reset_outputs(text("reset_seed_a.txt"))
    second = logic_bench.reset_outputs(text("reset_seed_b.txt"))
    # 0x0a against 0x8b differs in bits 0 and 7
    assert logic_bench.differing_bits([first, second]) == 2
    assert logic_bench.differing_bits([second, first]) == 2
    assert logic_bench.differing_bits([first, first, first]) == 0


def test_a_bit_that_differs_in_one_seed_only_counts_once():
    assert logic_bench.differing_bits([0b1000, 0b1000, 0b0000, 0b0001]) == 2


@pytest.mark.parametrize("name", ["reset_twice.txt", "reset_garbled.txt"])
def test_garbled_run_fails(name):
    with pytest.raises(BenchError):
        logic_bench.reset_outputs(text(name))


def test_one_run_is_no_comparison():
    with pytest.raises(BenchError):
        logic_bench.differing_bits([0x3F0A])


# ============================================================================
# Cases split over two workers
# ============================================================================

def case_names():
    """Case names of the bench, from its source and its generated cases."""
    import re
    source = (ROOT / "tb" / "test_logic.py").read_text()
    names = re.findall(r"^@bench_case\nasync def (\w+)", source, re.MULTILINE)
    return names + [f"word_offset_latency_{latency}" for latency in range(7, 16)]


def test_every_case_runs_in_exactly_one_worker():
    import re
    filters = logic_bench.case_filters()
    assert len(filters) == 2
    names = case_names()
    assert len(names) > 30
    for name in names:
        hits = [bool(re.search(pattern, f"test_logic.{name}")) for pattern in filters]
        assert hits.count(True) == 1, name
    first = [name for name in names if re.search(filters[0], f"test_logic.{name}")]
    assert len(first) == len(logic_bench.FIRST_WORKER) + 9


def test_first_worker_names_only_cases_of_the_bench():
    assert set(logic_bench.FIRST_WORKER) <= set(case_names())


def test_offsets_are_found_where_they_are_read():
    # Every case that records an aligner offset must run beside
    # word_offsets_all_sixteen, which reads them all
    import re
    source = (ROOT / "tb" / "test_logic.py").read_text()
    feeding = re.findall(r"^async def (\w+)\(dut\):\n(?:    .*\n)*?    (?:run = )?await loops_case",
                         source, re.MULTILINE)
    assert len(feeding) == 7
    first = logic_bench.case_filters()[0]
    for name in feeding + ["word_offsets_all_sixteen"] + [f"word_offset_latency_{n}" for n in range(7, 16)]:
        assert re.search(first, f"test_logic.{name}"), name


def test_named_cases_run_in_one_worker():
    import re
    filters = logic_bench.case_filters(["far_end_dead", "role_both_leaders"])
    assert len(filters) == 1
    assert re.search(filters[0], "test_logic.far_end_dead")
    assert not re.search(filters[0], "test_logic.far_end_dead_long")
    assert not re.search(filters[0], "test_logic.replica_too_weak")


def test_worker_without_results_fails(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.worker_checks(tmp_path)
