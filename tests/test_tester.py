import re
from pathlib import Path

import pytest

from errcap import timing
from errcap.tester import Bench, Conditions, SimulationError

ROOT = Path(__file__).resolve().parents[1]
HEADER = "* slow\n.include models.spice\n.option seed=1\n.temp 0\n.param vdd=1.71\n"


def bench(tmp_path, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    (tmp_path / "cells.spice").write_text("")
    return Bench(tmp_path, path, tmp_path / "cells.spice")


def test_trim_conditions_replace_the_corner(tmp_path):
    text = bench(tmp_path).deck_header(Conditions(1.8, 27))
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert "1.71" not in text and ".temp 0" not in text


@pytest.mark.parametrize("missing", [".temp 0\n", ".param vdd=1.71\n"])
def test_header_without_corner_lines_fails(tmp_path, missing):
    with pytest.raises(SimulationError):
        bench(tmp_path, HEADER.replace(missing, ""))


def test_measures_are_read_once_each():
    output = "out_reference       =  4.123e-01\nout_signal = 8.5e-01\n"
    assert Bench.measures(output, ["out_reference", "out_signal"]) == {
        "out_reference": pytest.approx(0.4123), "out_signal": pytest.approx(0.85)}


@pytest.mark.parametrize("output", [
    "out_signal = 8.5e-01\n",
    "out_reference = 4e-01\nout_reference = 4e-01\nout_signal = 8.5e-01\n",
    "out_reference = nan\nout_signal = 8.5e-01\n",
    "out_reference = garbled\nout_signal = 8.5e-01\n",
])
def test_missing_or_garbled_measure_fails(output):
    with pytest.raises((SimulationError, ValueError)):
        Bench.measures(output, ["out_reference", "out_signal"])


def pulse_edges(deck, source):
    arguments = re.search(rf"^{source}\s.*pulse\((.*)\)", deck, re.M | re.I).group(1)
    line = re.findall(r"\{[^}]*\}|\S+", arguments)
    scale = {"n": 1e-9, "": 1.0}

    def seconds(text):
        text = re.sub(r"^\{(preroll|first_read)( \+ )?|\}$", "", text) or "0"
        number, unit = re.fullmatch(r"([-\d.e+]+)([a-z]?)", text).groups()
        return float(number) * scale[unit]

    return seconds(line[2]), seconds(line[5])


def test_phase_times_match_the_measurement():
    deck = (ROOT / "benches" / "phases.sp").read_text() + (ROOT / "benches" / "supplies.sp").read_text()
    edge = 0.2e-9
    smp_delay, smp_width = pulse_edges(deck, "vsmp_sig")
    assert smp_delay + smp_width + edge == pytest.approx(timing.SAMPLE_SIGNAL_END, abs=0.3e-9)
    ref_delay, ref_width = pulse_edges(deck, "vrd_ref")
    assert ref_delay + ref_width + edge == pytest.approx(timing.READ_REFERENCE_END, abs=0.3e-9)
    sig_delay, sig_width = pulse_edges(deck, "vrd_sig")
    assert sig_delay + sig_width + edge == pytest.approx(timing.READ_SIGNAL_END, abs=0.3e-9)
    exc_delay, exc_width = pulse_edges(deck, "vexc")
    assert exc_delay + 1e-9 + exc_width == pytest.approx(timing.EXCITATION_FALL, abs=0.3e-9)


def test_bench_nominal_codes_match_the_tester():
    from errcap.tester import NOMINAL_GAIN, NOMINAL_OFFSET
    text = (ROOT / "benches" / "array.sp").read_text()
    codes = re.search(r"^\.param gain_code=(\d+) offset_code=(\d+)", text, re.M)
    assert (int(codes.group(1)), int(codes.group(2))) == (NOMINAL_GAIN, NOMINAL_OFFSET)


def test_held_excitation_fills_the_low_half_period():
    # the held source must rise exactly as the excitation falls and fall as it rises again, with the
    # same 1 ns edges, or the plate would see a step of its own
    text = (ROOT / "benches" / "supplies.sp").read_text()
    running = re.search(r"^vexc\s.*pulse\(0 \{excitation\} \{[^}]*\} (\S+) (\S+) (\S+) (\S+)\)", text, re.M).groups()
    held = re.search(r"^vexc_held\s.*pulse\(0 \{[^}]*\} \{[^}]*\} (\S+) (\S+) (\S+) (\S+)\)", text, re.M).groups()
    rise, fall, width, period = running
    assert held[0] == fall and held[1] == rise
    assert held[2] == "49n" and width == "49n" and period == "100n"


class LevelBench:
    """Held reads whose output falls by a fixed step a code; the hold sits 12.7 mV above the output."""

    def __init__(self, at_zero, step):
        self.at_zero, self.step, self.codes = at_zero, step, []

    def read(self, name, conditions, row, gain, offset, csol=80e-15, excitation=None, probes=()):
        from errcap.tester import Read
        self.codes.append(offset)
        level = self.at_zero - offset * self.step
        return Read(reading=0.0, signal=level, start=level + 0.0127, probed={})


@pytest.mark.parametrize("design_step", [0.018, 0.012, 0.027])
def test_offset_trim_finds_the_nearest_code_when_the_step_estimate_is_off(design_step):
    from errcap.tester import NOMINAL_OFFSET, START_SHIFT, START_TARGET, trim_offset
    bench = LevelBench(at_zero=0.40, step=0.018)
    offset, trimmed, nominal = trim_offset(bench, Conditions(1.8, 27.0), 6, design_step)
    aim = START_TARGET - START_SHIFT
    best = min(range(16), key=lambda code: abs(0.40 - code * 0.018 - aim))
    assert offset == best
    assert nominal.signal == pytest.approx(0.40 - NOMINAL_OFFSET * 0.018)
    assert len(bench.codes) <= 3
