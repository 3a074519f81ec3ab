import pytest

from errcap.fingers import FingerError, merge

NETLIST = """* pixel_core, extracted by Magic
.subckt pixel_core in col vdd vss
X0 in xgp sky130_fd_pr__cap_mim_m3_1 l=1.17 w=1.17
X1 xp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=6.0 as=0.5 ps=3.0 w=4 l=0.35
X2 vdd gp xp vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.0 as=0.2 ps=2.0 w=4 l=0.35
X3 xp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3.0 w=4 l=0.35
X4 xp gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3.0 w=2 l=0.35
X5 col in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
Cw1 in col 1e-16
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(fields):
    return dict(item.split("=") for item in fields[6:])


def test_fingers_merge_with_their_areas_on_the_right_side():
    merged = devices(merge(NETLIST))
    assert set(merged) == {"X0", "X1", "X4", "X5"}
    first = parameters(merged["X1"])
    assert merged["X1"][1:5] == ["xp", "gp", "vdd", "vdd"]
    assert first["m"] == "3" and first["mult"] == "3" and first["w"] == "4"

    # X2 is turned: its source area 0.2 belongs on xp, its drain area 0.5 on vdd
    assert float(first["ad"]) * 3 == pytest.approx(1.0 + 0.2 + 0.3)
    assert float(first["as"]) * 3 == pytest.approx(0.5 + 0.5 + 0.5)
    assert float(first["pd"]) * 3 == pytest.approx(6.0 + 2.0 + 2.5)
    assert float(first["ps"]) * 3 == pytest.approx(3.0 + 3.0 + 3.0)


def test_other_width_and_lone_device_stay_alone():
    merged = devices(merge(NETLIST))
    for name in ("X4", "X5"):
        assert "m" not in parameters(merged[name])
    assert merged["X0"][3] == "sky130_fd_pr__cap_mim_m3_1"


def test_lines_other_than_transistors_are_kept_in_order():
    lines = merge(NETLIST).splitlines()
    assert lines[0] == "* pixel_core, extracted by Magic"
    assert lines[-2:] == ["Cw1 in col 1e-16", ".ends"]


@pytest.mark.parametrize("line", [
    "X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 w=garbled l=0.15",
    "X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 l=0.15",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2",
    "X9 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(FingerError):
        merge(NETLIST.replace(".ends", line + "\n.ends"))
