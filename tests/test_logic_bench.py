"""The logic bench's reading of its Icarus output."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from simulate import BenchError  # noqa: E402


def test_count_and_lines():
    output = "case reset\n  pass  core off\n  FAIL  known\n  FAIL  again\nfailures = 2\n"
    count, lines = logic.failures(output, "reset_tb", "tb/reset_tb.sv")
    assert count == 2
    assert lines == ["case reset", "  pass  core off", "  FAIL  known", "  FAIL  again"]


def test_no_count_fails():
    with pytest.raises(BenchError):
        logic.failures("case reset\n  pass  core off\n", "reset_tb", "tb/reset_tb.sv")


def test_garbled_or_doubled_count_fails():
    with pytest.raises(BenchError):
        logic.failures("failures = two\n", "reset_tb", "tb/reset_tb.sv")
    with pytest.raises(BenchError):
        logic.failures("failures = 0\nfailures = 0\n", "reset_tb", "tb/reset_tb.sv")
