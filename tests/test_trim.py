import numpy as np
import pytest

from errcap.trim import (TrimError, best_fit, check_window, compression_factor, gain_code,
                         offset_code, unit_from_monitor)

FF = 1e-15
TARGET = 3.0e12
STEP = 0.2
CSOL = np.array([10, 45, 80, 115, 150]) * FF


def reference_reads(unit, path_gain, code_now, start=0.30):
    feedback = (14 + 0.5 * code_now) * unit
    return [(c, start + STEP * path_gain * c / feedback) for c in (7 * unit, 35 * unit)]


def reference_target():
    return TARGET / compression_factor()


# gain code

@pytest.mark.parametrize("unit, path_gain, expected", [
    (3.96 * FF, 0.95, 3),
    (3.60 * FF, 0.95, 6),
    (3.06 * FF, 0.98, 13),
])
def test_gain_code_known_answer(unit, path_gain, expected):
    # an inverted Cf ratio or a doubled LSB lands on another code in every case
    measured = unit_from_monitor(35 * unit)
    points = reference_reads(measured, path_gain, code_now=8)
    code = gain_code(points, 8, reference_target())
    assert code == expected

    sensitivity = STEP * path_gain * compression_factor() / ((14 + 0.5 * code) * unit)
    assert sensitivity == pytest.approx(TARGET, rel=0.015)


@pytest.mark.parametrize("code_now", [0, 3, 8, 15])
def test_gain_code_does_not_depend_on_present_code(code_now):
    points = reference_reads(3.6 * FF, 0.95, code_now)
    assert gain_code(points, code_now, reference_target()) == 6


@pytest.mark.parametrize("unit, path_gain", [(3.96 * FF, 0.95), (3.06 * FF, 0.98)])
def test_gain_code_references_in_either_order(unit, path_gain):
    low, high = reference_reads(unit, path_gain, code_now=8)
    assert gain_code([low, high], 8, reference_target()) == gain_code([high, low], 8, reference_target())


@pytest.mark.parametrize("unit, code", [(4.5 * FF, -1), (2.8 * FF, 16)])
def test_gain_code_out_of_range_raises(unit, code):
    points = reference_reads(unit, 0.95, code_now=8)
    with pytest.raises(TrimError, match=f"gain code {code} "):
        gain_code(points, 8, reference_target())


(C_LOW, R_LOW), (C_HIGH, R_HIGH) = reference_reads(3.6 * FF, 0.95, code_now=8)
CORRUPT = {
    "nan reading": [(C_LOW, float("nan")), (C_HIGH, R_HIGH)],
    "infinite capacitance": [(C_LOW, R_LOW), (float("inf"), R_HIGH)],
    "equal capacitances": [(C_LOW, R_LOW), (C_LOW, R_HIGH)],
    "negative slope": [(C_LOW, R_HIGH), (C_HIGH, R_LOW)],
    "flat readings": [(C_LOW, R_LOW), (C_HIGH, R_LOW)],
    "slope far low": [(C_LOW, R_LOW), (C_HIGH, R_LOW + 0.4 * (R_HIGH - R_LOW))],
    "slope far high": [(C_LOW, R_LOW), (C_HIGH, R_LOW + 2.5 * (R_HIGH - R_LOW))],
    "one point": [(C_LOW, R_LOW)],
    "three points": [(C_LOW, R_LOW), (C_HIGH, R_HIGH), (C_HIGH, R_HIGH)],
    "text reading": [(C_LOW, "0.3O"), (C_HIGH, R_HIGH)],
    "short pair": [(C_LOW,), (C_HIGH, R_HIGH)],
    "no points": None,
}


@pytest.mark.parametrize("label", CORRUPT)
def test_corrupt_reference_reading_raises(label):
    with pytest.raises(TrimError):
        gain_code(CORRUPT[label], 8, reference_target())


@pytest.mark.parametrize("ratio, code_now", [(0.45, 15), (2.05, 0)])
def test_slope_window_holds_for_wide_array(ratio, code_now):
    # the array of 14 U to 21.5 U runs out of codes first, so a wider one shows the window
    unit = 3.6 * FF
    low = (7 * unit, 0.30)
    nominal = (35 * unit, 0.30 + TARGET * 28 * unit)
    far = (35 * unit, 0.30 + ratio * TARGET * 28 * unit)
    assert gain_code([low, nominal], code_now, TARGET, cf0_units=4.0, lsb_units=1.0) == code_now
    with pytest.raises(TrimError, match="of target"):
        gain_code([low, far], code_now, TARGET, cf0_units=4.0, lsb_units=1.0)


@pytest.mark.parametrize("code_now", [-1, 16, 7.5, True])
def test_bad_present_code_raises(code_now):
    points = reference_reads(3.6 * FF, 0.95, code_now=8)
    with pytest.raises(TrimError):
        gain_code(points, code_now, reference_target())


@pytest.mark.parametrize("target", [0.0, -TARGET, float("nan")])
def test_bad_target_raises(target):
    points = reference_reads(3.6 * FF, 0.95, code_now=8)
    with pytest.raises(TrimError):
        gain_code(points, 8, target)


# offset code

@pytest.mark.parametrize("level, code_now, step, expected", [
    (0.30 + 3 * 0.018, 6, 0.018, 9),
    (0.30 - 2 * 0.018 + 0.008, 6, 0.018, 4),
    (0.52, 0, 0.033, 7),
    (0.30 + 0.004, 9, 0.020, 9),
])
def test_offset_code_known_answer(level, code_now, step, expected):
    # a doubled step or a step of the wrong sign lands on another code in every case
    code = offset_code(level, code_now, step)
    assert code == expected
    assert abs(level - (code - code_now) * step - 0.30) <= step / 2


def test_offset_code_lower_level_takes_lower_code():
    assert offset_code(0.27, 7, 0.018) < offset_code(0.33, 7, 0.018)


def test_offset_code_negative_step_raises():
    with pytest.raises(TrimError, match="not positive"):
        offset_code(0.354, 6, -0.018)


@pytest.mark.parametrize("level, code_now, code", [(0.30 + 11 * 0.018, 6, 17), (0.30 - 9 * 0.018, 6, -3)])
def test_offset_code_out_of_range_raises(level, code_now, code):
    with pytest.raises(TrimError, match=f"offset code {code} "):
        offset_code(level, code_now, 0.018)


@pytest.mark.parametrize("level, code_now, step", [
    (float("nan"), 6, 0.018),
    (0.35, 6, float("inf")),
    (0.35, 6, 0.0),
    (0.35, 16, 0.018),
    (0.35, 6.0, 0.018),
    ("garbled", 6, 0.018),
])
def test_offset_code_bad_input_raises(level, code_now, step):
    with pytest.raises(TrimError):
        offset_code(level, code_now, step)


# monitor and windows

def test_unit_from_monitor():
    assert unit_from_monitor(126 * FF) == pytest.approx(3.6 * FF)
    assert unit_from_monitor(50 * FF, units=14) == pytest.approx(50 * FF / 14)


@pytest.mark.parametrize("c_monitor", [50 * FF, 200 * FF, 0.0, -126 * FF, float("nan"), float("inf")])
def test_unit_from_monitor_bad_reading_raises(c_monitor):
    with pytest.raises(TrimError):
        unit_from_monitor(c_monitor)


def test_unit_from_monitor_bad_count_raises():
    with pytest.raises(TrimError):
        unit_from_monitor(126 * FF, units=0)


def test_check_window():
    assert check_window("start level", 0.31, 0.25, 0.35) == pytest.approx(0.31)
    with pytest.raises(TrimError, match="start level"):
        check_window("start level", 0.36, 0.25, 0.35)
    with pytest.raises(TrimError, match="start level"):
        check_window("start level", 0.24, 0.25, 0.35)
    with pytest.raises(TrimError, match="start level"):
        check_window("start level", float("nan"), 0.25, 0.35)


# electrode compression and linearity

def test_compression_factor():
    assert compression_factor() == pytest.approx(0.969, abs=0.001)
    assert compression_factor(c_double_layer=1.0, c_plate=1.0) == pytest.approx(1.0, abs=1e-9)


def test_best_fit_straight_line():
    readings = 0.30 + TARGET * CSOL
    slope, intercept, inl = best_fit(CSOL, readings)
    assert slope == pytest.approx(TARGET, rel=1e-9)
    assert intercept == pytest.approx(0.30, abs=1e-12)
    assert inl == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bend", [4.2e-3, -4.2e-3])
def test_best_fit_middle_bend(bend):
    # a bend at the middle point shifts the line by a fifth of it and leaves the slope
    readings = 0.30 + TARGET * CSOL
    readings[2] += bend
    slope, intercept, inl = best_fit(CSOL, readings)
    assert slope == pytest.approx(TARGET, rel=1e-9)
    assert intercept == pytest.approx(0.30 + bend / 5, abs=1e-12)
    assert inl == pytest.approx(0.8, rel=1e-9)


def test_best_fit_end_bend():
    readings = 0.30 + TARGET * CSOL
    readings[4] += 4.2e-3
    _, _, inl = best_fit(CSOL, readings)
    assert inl == pytest.approx(100 * 0.4 * 4.2e-3 / (0.42 + 4.2e-3), rel=1e-9)


def test_best_fit_picks_larger_bend_in_either_order():
    base = 0.30 + TARGET * CSOL
    first = base.copy()
    first[1] += 2e-3
    first[3] -= 5e-3
    second = base.copy()
    second[1] += 5e-3
    second[3] -= 2e-3
    _, _, inl_first = best_fit(CSOL, first)
    _, _, inl_second = best_fit(CSOL, second)
    assert inl_first == pytest.approx(100 * 3.7e-3 / 0.42, rel=1e-9)
    assert inl_second == pytest.approx(inl_first, rel=1e-9)

    order = [4, 1, 3, 0, 2]
    assert best_fit(CSOL[order], first[order]) == pytest.approx(best_fit(CSOL, first), rel=1e-9)


@pytest.mark.parametrize("capacitance, readings", [
    (CSOL[:2], [0.33, 0.75]),
    (CSOL, [0.33, 0.43, np.nan, 0.64, 0.75]),
    (CSOL, [0.5] * 5),
    ([80 * FF] * 5, [0.33, 0.43, 0.54, 0.64, 0.75]),
    (CSOL, [0.33, 0.43, 0.54, 0.64]),
])
def test_best_fit_bad_input_raises(capacitance, readings):
    with pytest.raises(TrimError):
        best_fit(capacitance, readings)
