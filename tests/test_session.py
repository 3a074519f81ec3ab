import re

import pytest

from errcap import tester
from errcap.tester import Conditions, RereadBench, Session, SimulationError

DECK = """session test
v1 in 0 dc 0
r1 in a 1k
c1 a 0 1p
.end
"""


def test_session_stops_changes_and_resumes(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK)
    session = Session(tmp_path, tmp_path / "rc.sp")
    session.send("stop when time > 5n", "tran 0.01n 20n uic")
    before = session.send("meas tran before find v(a) at=4.9n")
    session.send("delete all", "alter v1 dc = 1", "resume")
    after = session.send("meas tran after find v(a) at=19n")
    session.close()
    assert tester.Bench.measures(before, ["before"])["before"] == pytest.approx(0, abs=1e-9)
    # five time constants after the step at 5 ns
    assert tester.Bench.measures(after, ["after"])["after"] == pytest.approx(1 - 2.718281828 ** -14, abs=1e-3)


def test_session_error_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK)
    session = Session(tmp_path, tmp_path / "rc.sp")
    with pytest.raises(SimulationError):
        session.send("tran 0.01n 20n uic", "meas tran missing find v(nowhere) at=1n", "print v(nowhere)")


class FakeSession:
    def __init__(self, folder, deck):
        self.commands = []
        self.level = 0.30

    def send(self, *commands):
        self.commands += commands
        found = [re.match(r"meas tran (\w+) ", command) for command in commands]
        return "\n".join(f"{match.group(1)} = {self.level:.6g}" for match in found if match)

    def close(self):
        pass


def test_second_read_sets_the_new_code_bit_by_bit(tmp_path, monkeypatch):
    monkeypatch.setattr(tester, "Session", FakeSession)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    bench = RereadBench(tmp_path, header, tmp_path / "cells.spice", quiet_start=True)
    conditions = Conditions(1.8, 27.0)
    bench.read("first", conditions, 0, 6, 5, excitation=tester.HELD)
    session = bench.session["run"]
    bench.read("second", conditions, 0, 6, 6, excitation=tester.HELD)

    # code 5 (0101) to 6 (0110): bit 0 falls, bit 1 rises, 15 ns into the second read at 300 ns
    alters = {int(match.group(1)): float(match.group(2)) for match in
              (re.match(r"alter @vo(\d)_sweep\[pulse\] = \[ 0 (\S+) 3\.15e-07 ", command) for command in session.commands)
              if match}
    assert alters == {0: -1.8, 1: 1.8, 2: 0.0, 3: 0.0}
    assert bench.session is None


def test_read_of_another_row_is_a_run_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(tester, "Session", FakeSession)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    bench = RereadBench(tmp_path, header, tmp_path / "cells.spice", quiet_start=True)
    conditions = Conditions(1.8, 27.0)
    bench.read("first", conditions, 0, 6, 5, excitation=tester.HELD)
    calls = []
    monkeypatch.setattr(tester.Bench, "read", lambda self, *arguments, **keywords: calls.append(arguments) or "run")
    assert bench.read("other", conditions, 1, 6, 5, excitation=tester.HELD) == "run"
    assert calls and bench.session is None
