from errcap.channel import PROBLEM, ROOT, deck

HEADER = ".temp 27\n.param vdd=1.8\n"


def test_deck_takes_the_run_csol_ahead_of_the_control_section():
    text = deck(HEADER, "cells.spice", "10f")
    lines = text.splitlines()
    assert lines[0].startswith("errcap channel")
    assert lines[1:4] == [".temp 27", ".param vdd=1.8", ".include cells.spice"]
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/seq_cosim"]' in text
    assert text.index(".param csol_row1=10f") < text.index("\n.control")
    assert text.count(".param csol_row1=10f") == 1


def test_a_cosimulation_that_did_not_start_fails_the_run():
    line = "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."
    assert PROBLEM.match(line)
    assert PROBLEM.match("Error: measure  x  when(WHEN) : out of interval")
    assert not PROBLEM.match("Override trtol to 7 for xspice 'A' devices")
