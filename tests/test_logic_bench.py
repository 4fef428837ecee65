"""Figures of the logic bench, read from the testbench's log."""

from pathlib import Path

import pytest

from eadc import logic_bench

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_passing_log():
    assert logic_bench.figures(read("passing.log")) == {"failures": 0, "unknown_outputs": 0}


def test_failing_log_keeps_its_counts():
    assert logic_bench.figures(read("failing.log")) == {"failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("name", ["cut_short.log", "summary_disagrees.log", "no_checks.log"])
def test_broken_log_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(read(name))


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures("")
