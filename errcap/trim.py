import math
import numbers

import numpy as np

CODE_MAX = 15

# unit cell window for the scribe-line monitor (F per unit)
UNIT_LOW = 2.5e-15
UNIT_HIGH = 5.0e-15

# measured reference slope against target, outside which a reading is corrupt
SLOPE_RATIO_LOW = 0.5
SLOPE_RATIO_HIGH = 2.0


class TrimError(Exception):
    pass


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite: {value}")
    return value


def _nearest(value):
    return math.floor(value + 0.5)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{name} {value!r} is not an integer code")
    if not 0 <= value <= CODE_MAX:
        raise TrimError(f"{name} {value} is outside 0 to {CODE_MAX}")
    return int(value)


def check_window(name, value, low, high):
    value = _finite(name, value)
    if not low <= value <= high:
        raise TrimError(f"{name} of {value:.6g} is outside {low:.6g} to {high:.6g}")
    return value


def unit_from_monitor(c_monitor, units=35):
    if isinstance(units, bool) or not isinstance(units, numbers.Integral) or units <= 0:
        raise TrimError(f"monitor unit count {units!r} is not a positive integer")
    c_monitor = _finite("monitor capacitance", c_monitor)
    if c_monitor <= 0:
        raise TrimError(f"monitor capacitance {c_monitor:.6g} F is not positive")
    return check_window("monitor unit cell", c_monitor / units, UNIT_LOW, UNIT_HIGH)


def compression_factor(csol=(10e-15, 45e-15, 80e-15, 115e-15, 150e-15),
                       c_double_layer=10e-12, c_plate=10e-12):
    csol = np.asarray(csol, dtype=float)
    if csol.ndim != 1 or csol.size < 2 or not np.all(np.isfinite(csol)) or np.any(csol <= 0):
        raise TrimError("Csol points must be at least two finite positive values")
    for name, value in (("double-layer capacitance", c_double_layer), ("plate capacitance", c_plate)):
        if _finite(name, value) <= 0:
            raise TrimError(f"{name} {value} F is not positive")

    effective = 1 / (1 / csol + 1 / c_double_layer + 1 / c_plate)
    slope, _ = np.polyfit(csol, effective, 1)
    return float(slope)


def best_fit(capacitance, readings):
    capacitance = np.asarray(capacitance, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if capacitance.ndim != 1 or capacitance.shape != readings.shape:
        raise TrimError(f"capacitance {capacitance.shape} and readings {readings.shape} do not pair up")
    if capacitance.size < 3:
        raise TrimError(f"{capacitance.size} points, need at least three for a line and its deviation")
    if not np.all(np.isfinite(capacitance)) or not np.all(np.isfinite(readings)):
        raise TrimError("capacitance or readings hold a NaN or infinite value")
    if np.ptp(capacitance) == 0:
        raise TrimError("every point has the same capacitance")
    span = float(np.ptp(readings))
    if span == 0:
        raise TrimError("readings have zero span")

    design = np.column_stack((capacitance, np.ones_like(capacitance)))
    (slope, intercept), *_ = np.linalg.lstsq(design, readings, rcond=None)
    deviation = readings - (slope * capacitance + intercept)
    inl_pct_fs = 100 * float(np.max(np.abs(deviation))) / span
    return float(slope), float(intercept), inl_pct_fs


def gain_code(points, code_now, target_slope, cf0_units=14.0, lsb_units=0.5):
    try:
        pairs = [(_finite("reference capacitance", c), _finite("reference reading", r)) for c, r in points]
    except (TypeError, ValueError):
        raise TrimError(f"points must be (capacitance, reading) pairs, got {points!r}") from None
    if len(pairs) != 2:
        raise TrimError(f"gain trim takes two reference points, got {len(pairs)}")
    code_now = _code("present gain code", code_now)
    target_slope = _finite("target slope", target_slope)
    if target_slope <= 0:
        raise TrimError(f"target slope {target_slope:.6g} V/F is not positive")
    cf0_units = _finite("Cf0 units", cf0_units)
    lsb_units = _finite("LSB units", lsb_units)
    if cf0_units <= 0 or lsb_units <= 0:
        raise TrimError("Cf0 and LSB sizes must be positive")

    # measured slope
    (c_low, r_low), (c_high, r_high) = sorted(pairs)
    if c_high == c_low:
        raise TrimError(f"both references read at {c_low:.6g} F")
    slope = (r_high - r_low) / (c_high - c_low)
    if slope <= 0:
        raise TrimError(f"reference slope {slope:.6g} V/F is not positive")
    ratio = slope / target_slope
    if not SLOPE_RATIO_LOW <= ratio <= SLOPE_RATIO_HIGH:
        raise TrimError(
            f"reference slope is {ratio:.3f} of target, outside {SLOPE_RATIO_LOW} to {SLOPE_RATIO_HIGH}")

    # sensitivity goes as 1/Cf, so Cf scales with the measured slope
    cf_now = cf0_units + code_now * lsb_units
    cf_wanted = cf_now * ratio
    code = _nearest((cf_wanted - cf0_units) / lsb_units)
    if not 0 <= code <= CODE_MAX:
        raise TrimError(
            f"gain code {code} (Cf of {cf_wanted:.2f} U) is outside 0 to {CODE_MAX}")
    return code


def offset_code(level, code_now, step, target=0.30):
    level = _finite("start level", level)
    code_now = _code("present offset code", code_now)
    step = _finite("offset step", step)
    target = _finite("target start level", target)
    if step <= 0:
        raise TrimError(f"offset step of {step * 1e3:.2f} mV is not positive")

    # every offset code moves the start level down by one step
    code = code_now + _nearest((level - target) / step)
    if not 0 <= code <= CODE_MAX:
        raise TrimError(f"offset code {code} is outside 0 to {CODE_MAX}")
    return code
