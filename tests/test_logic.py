import pytest

from errcap.logic import LogicError, figure

BENCH_OUTPUT = """FAIL at 95.000 ns: rst went to 0 at 42.500 ns of read 0, where the table has no such edge
FAIL at 295.000 ns: rst went to 0 at 42.500 ns of read 1, where the table has no such edge
failures = 2
rtl/tb/seq_tb.sv:298: $finish called at 20862500 (1ps)
"""


def test_known_output():
    assert figure(BENCH_OUTPUT, "failures") == 2
    assert figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_line_fails():
    with pytest.raises(LogicError):
        figure(BENCH_OUTPUT.replace("failures = 2\n", ""), "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5", "failures=2",
                                  "failures = 2 of 40"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicError):
        figure(BENCH_OUTPUT.replace("failures = 2", line), "failures")


def test_repeated_line_fails():
    with pytest.raises(LogicError):
        figure(BENCH_OUTPUT + "failures = 0\n", "failures")
