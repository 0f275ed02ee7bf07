"""Short tests of tools/logic.py's reading of the Icarus benches' closing lines."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic  # noqa: E402

NAMES = ("bench_cases", "bench_misses", "bench_failures")


def test_known_answer():
    log = "ok: a\nFAIL at 3 us: b\nbench_cases = 50\nbench_misses = 2\nbench_failures = 1\n"
    assert logic.closing_figures(log, NAMES) == {"bench_cases": 50, "bench_misses": 2,
                                                 "bench_failures": 1}


def test_order_does_not_matter_and_other_lines_are_ignored():
    log = "bench_failures = 3\nreset_unknowns = 9\nbench_misses = 0\nbench_cases = 7\n"
    got = logic.closing_figures(log, NAMES)
    assert got["bench_failures"] == 3 and got["bench_cases"] == 7


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="bench_failures"):
        logic.closing_figures("bench_cases = 5\nbench_misses = 0\n", NAMES)


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.closing_figures("", ("reset_unknowns",))


def test_garbled_count_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.closing_figures("reset_unknowns = x\n", ("reset_unknowns",))


def test_negative_count_fails():
    with pytest.raises(logic.LogicError, match="negative"):
        logic.closing_figures("reset_unknowns = -1\n", ("reset_unknowns",))


def test_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.closing_figures("reset_unknowns = 0\nreset_unknowns = 2\n", ("reset_unknowns",))
