"""Controller testbench runner tests."""

import pytest

from oursarcal.controller_benches import BenchError, figure


def test_figure_found_among_progress_lines():
    text = "case ideal array\n  e9 reads 0.000 steps\nfailures = 3\n$finish called at 10 (1ps)\n"
    assert figure(text, "failures") == 3


def test_figure_missing_raises():
    with pytest.raises(BenchError, match="found 0"):
        figure("case ideal array\n", "failures")


def test_figure_twice_raises():
    with pytest.raises(BenchError, match="found 2"):
        figure("unknown_outputs = 0\nunknown_outputs = 4\n", "unknown_outputs")


def test_figure_needs_whole_line():
    with pytest.raises(BenchError):
        figure("FAIL: failures = 0 expected\n", "failures")
