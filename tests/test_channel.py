import re

from errcap import timing
from errcap.channel import PROBLEM, ROOT, deck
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
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n\s", deck(HEADER, "cells.spice"), re.M)
    assert stop
    assert float(stop.group(1)) * 1e-9 > timing.reading_times(LOW_ROW, FIRST_READ)[1]
    assert HIGH_ROW < LOW_ROW


def test_every_read_input_starts_at_a_trip_point():
    text = deck(HEADER, "cells.spice")
    started = set(re.findall(r"v\(el(\d+)\)=0\.6\b", text))
    assert {str(row) for row in range(LOW_ROW + 1)} <= started


def test_a_cosimulation_that_did_not_start_fails_the_run():
    line = "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."
    assert PROBLEM.match(line)
    assert PROBLEM.match("Error: measure  x  when(WHEN) : out of interval")
    assert not PROBLEM.match("Override trtol to 7 for xspice 'A' devices")
