from pathlib import Path

import pytest

from errcap.flow import FlowError, read_report, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"

# flow_route_open.* come from a detailed route of the sequencer stopped after one optimisation
# iteration, with 41 violations left; flow_route_clean.log and flow_timing_slow.log are from a full run
OPEN_LOG = (CASES / "flow_route_open.log").read_text()
OPEN_REPORT = (CASES / "flow_route_open.rpt").read_text()
CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
TIMING = (CASES / "flow_timing_slow.log").read_text()


def test_route_counts_agree():
    assert route_violations(OPEN_LOG, OPEN_REPORT) == 41
    assert route_violations(CLEAN_LOG, "") == 0


def test_route_report_short_of_the_log():
    shortened = OPEN_REPORT.split("violation type:", 2)
    with pytest.raises(FlowError, match="lists 40"):
        route_violations(OPEN_LOG, "violation type:" + shortened[2])


def test_route_report_garbled():
    with pytest.raises(FlowError, match="unread line"):
        route_violations(OPEN_LOG, OPEN_REPORT.replace("bbox = ", "box ", 1))


def test_route_log_cut_before_the_end():
    with pytest.raises(FlowError, match="end of routing"):
        route_violations(OPEN_LOG.split("[INFO DRT-0198]")[0], OPEN_REPORT)


def test_route_log_without_count():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations(CLEAN_LOG.replace("Number of violations", "violations"), "")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        read_report(tmp_path / "5_route_drc.rpt")


def test_slack_from_timing_log():
    assert worst_slacks(TIMING) == (0.0721, 0.254)


@pytest.mark.parametrize("line, replacement, message", [
    ("worst slack max 0.0721", "worst slack max INF", "no constrained path"),
    ("worst slack min 0.254", "worst slack min 0.2.54", "not a number"),
    ("worst slack min 0.254", "", "one worst min slack"),
    ("floating clkload3/X\n", "", "no parasitics on clkload3/X"),
    ("Found 0 partially", "Found 2 partially", "partly without parasitics"),
    (" clkload6/Y\n", "", "cut short"),
    ("Found 7 unannotated drivers.", "", "no parasitic annotation report"),
])
def test_timing_log_garbled(line, replacement, message):
    assert line in TIMING
    with pytest.raises(FlowError, match=message):
        worst_slacks(TIMING.replace(line, replacement, 1))


def test_timing_error_line():
    with pytest.raises(FlowError, match="STA-0110"):
        worst_slacks("[ERROR STA-0110] only one of -early and -late can be specified.\n" + TIMING)
