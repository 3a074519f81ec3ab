import re

import pytest

from errcap import timing
from errcap.channel import CLOCK, CLOCK_PERIOD, PROBLEM, ROOT, ChannelError, clock_edges, deck, harmless, run_stop
from errcap.channel_post import FIRST_READ, HIGH_ROW, LOW_ROW

HEADER = ".temp 27\n.param vdd=1.8\n"


def test_deck_sets_both_measured_rows_ahead_of_the_control_section():
    text = deck(HEADER, "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("errcap channel")
    assert lines[1:4] == [".temp 27", ".param vdd=1.8", ".include cells.spice"]
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/seq_cosim"]' in text
    assert text.count(".param csol_row1=150f csol_row2=10f") == 1
    assert text.index(".param csol_row1=150f csol_row2=10f") < text.index("\n.control")
    assert "csol=" not in text.replace("csol_row", "")


def test_deck_runs_past_the_second_measured_read():
    stop = run_stop(deck(HEADER, "cells.spice"))
    assert timing.reading_times(LOW_ROW, FIRST_READ)[1] < stop < timing.read_start(LOW_ROW + 1, FIRST_READ) + 50e-9
    assert HIGH_ROW < LOW_ROW


def test_a_deck_without_a_transient_fails():
    with pytest.raises(ChannelError):
        run_stop("title\n.control\nop\n.endc\n")
    assert run_stop("title\n.control\ntran 0.5n 622n uic\n.endc\n") == pytest.approx(622e-9)


def test_clock_comes_from_the_digital_source_alone():
    text = deck(HEADER, "cells.spice")
    assert f'd_source input_file="{CLOCK}"' in text
    assert not re.search(r"^v\w*\s+clock\b", text, re.M | re.I)
    assert re.search(r"^ainputs \[reset start\] \[reset_logic start_logic\]", text, re.M)


def test_clock_edges_from_the_reset_edge_past_the_end_of_the_run():
    stop = 622e-9
    lines = clock_edges(stop).splitlines()
    assert lines[0] == "0 0s"
    times = [float(line.split()[0]) for line in lines[1:]]
    levels = [line.split()[1] for line in lines[1:]]
    assert levels == ["1s", "0s"] * (len(levels) // 2)
    assert times[0] == pytest.approx(5e-9)
    assert times[1] == pytest.approx(7.5e-9)
    assert all(later - earlier == pytest.approx(CLOCK_PERIOD / 2) for earlier, later in zip(times, times[1:]))
    assert times[-1] >= stop
    assert times[-1] < stop + 2 * CLOCK_PERIOD


def test_every_read_input_starts_at_a_trip_point():
    text = deck(HEADER, "cells.spice")
    started = set(re.findall(r"v\(el(\d+)\)=0\.6\b", text))
    assert {str(row) for row in range(LOW_ROW + 1)} <= started


def test_a_cosimulation_that_did_not_start_fails_the_run():
    line = "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."
    assert PROBLEM.match(line)
    assert PROBLEM.match("Error: measure  x  when(WHEN) : out of interval")
    assert not PROBLEM.match("Override trtol to 7 for xspice 'A' devices")


def test_a_clock_source_without_its_file_fails_the_run():
    assert PROBLEM.match("Instance: aclock   Message: cannot open file channel_clock.txt")
    assert PROBLEM.match("ERROR **")


def test_a_short_time_reversal_of_the_shim_does_not_fail_the_run():
    line = "Error: time reversal (1.325e-07->1.323570735e-07) in Icarus Shim VPI!"
    assert PROBLEM.match(line)
    assert harmless(line)


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.35e-07->1.32e-07) in Icarus Shim VPI!",
    "Error: time reversal (1.32e-07->1.35e-07) in Icarus Shim VPI!",
    "Error: time reversal (1.35e-07->nan) in Icarus Shim VPI!",
    "Error: time reversal (1.325e-07->1.3235e-07) in Icarus Shim VPI! and more",
    "Error: measure  x  when(WHEN) : out of interval",
])
def test_any_other_error_fails_the_run(line):
    assert PROBLEM.match(line)
    assert not harmless(line)
