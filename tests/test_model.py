import math

import numpy as np
import pytest

from errcap import model
from errcap.model import FitError
from errcap.tester import Conditions, SimulationError

FF = 1e-15
NS = 1e-9

KNOWN = {
    "loop_gain": 180.0, "col_reset": 0.90, "inj_q": 0.1 * FF, "offset_q": 1.0 * FF,
    "sensing_reset_q": -0.3 * FF, "sensing_reset_share": -0.01, "sensing_drift_q": -0.5 * FF,
    "sensing_drift_share": 0.02, "sensing_track_q": 0.1 * FF, "reference_reset_share": -0.003,
    "reference_drift_share": 0.02, "reference_track_share": 0.01, "settle_tau": 4 * NS, "settle_delay": 2 * NS,
    "fol_gain": 0.98, "fol_offset": -0.49, "hold_gain": 1.001, "hold_ref_pedestal": -0.008,
    "hold_sig_pedestal": -0.010, "read_gain": 0.93, "read_ref_offset": 0.016, "read_sig_offset": 0.038,
    "precharge_v": 0.70,
}
NOISE = {"track_cds": 0.3e-3, "hold_ktc": 0.2e-3, "buffer_cds": 0.1e-3, "precharge_ktc": 0.15e-3}


def capacitances():
    values = {"c_reference_30": 24.4 * FF, "c_reference_31": 122.0 * FF, "c_monitor": 122.0 * FF, "c_idle": 35 * FF}
    for code in model.CODES:
        values[f"cf_{code}"] = (45 + 2.3 * code) * FF
        values[f"cin_{code}"] = 240 * FF - values[f"cf_{code}"]
    return values


def column_levels(read, parameters, caps):
    """The column at the reference sample, before the edge and settled, by the model's equations."""
    if read["row"] >= 30:
        source = caps["c_reference_31"]
    else:
        source = model.electrode(read["csol"])
    cf, cin = caps[f"cf_{model.FIT_GAIN}"], caps[f"cin_{model.FIT_GAIN}"]
    effective = cf + (cf + cin + source) / parameters["loop_gain"]
    charge = model.EXCITATION * source
    on = read["excitation"]
    if read["row"] >= 30:
        reset = parameters["reference_reset_share"] * charge
        drift = parameters["reference_drift_share"] * charge
        track = charge * (1 + parameters["reference_track_share"])
    else:
        reset = parameters["sensing_reset_q"] + parameters["sensing_reset_share"] * charge
        drift = parameters["sensing_drift_q"] + parameters["sensing_drift_share"] * charge
        track = charge + parameters["sensing_track_q"]
    reference = parameters["col_reset"] + on * reset / effective
    before = reference + (on * drift - parameters["inj_q"] - read["offset"] * parameters["offset_q"]) / effective
    return reference, before, before + on * track / effective


def waves(parameters, caps):
    time = np.arange(0, 610, 0.25) * NS
    relative = time - model.READ_START
    result = {}
    for name, read in model.SLICE_READS.items():
        reference, before, settled = column_levels(read, parameters, caps)
        elapsed = np.clip(relative - model.EDGE - parameters["settle_delay"], 0, None)
        col = np.where(relative < 65 * NS, reference, before)
        col = np.where(relative > model.EDGE, settled + (before - settled) * np.exp(-elapsed / parameters["settle_tau"]), col)
        fol = parameters["fol_gain"] * col + parameters["fol_offset"]
        at_reference = parameters["fol_gain"] * reference + parameters["fol_offset"]
        at_signal = np.interp(model.READ_START + model.SIGNAL_SAMPLE, time, fol)
        hold_ref = parameters["hold_gain"] * at_reference + parameters["hold_ref_pedestal"]
        hold_sig = parameters["hold_gain"] * at_signal + parameters["hold_sig_pedestal"]
        out = np.where(relative < 170 * NS, parameters["read_gain"] * hold_ref + parameters["read_ref_offset"],
                       parameters["read_gain"] * hold_sig + parameters["read_sig_offset"])
        out = np.where((relative > 120 * NS) & (relative < 125 * NS), parameters["precharge_v"], out)
        result[name] = {"time": time, model.WAVES[0]: col, model.WAVES[1]: fol,
                        model.WAVES[2]: np.full_like(time, hold_ref), model.WAVES[3]: np.full_like(time, hold_sig),
                        model.WAVES[4]: out}
    return result


def test_fit_known_answer():
    caps = capacitances()
    fitted = model.fit(caps, waves(KNOWN, caps), NOISE)
    for name, value in KNOWN.items():
        # the settling and gain come through a fitted exponential, so allow a little more there
        tolerance = 2e-2 if name in ("settle_delay", "loop_gain", "sensing_track_q", "reference_track_share") else 2e-3
        assert fitted[name] == pytest.approx(value, rel=tolerance, abs=1e-18), name
    assert fitted["hold_noise_v"] == pytest.approx(math.sqrt(0.3e-3 ** 2 / 2 + 0.2e-3 ** 2))
    assert set(fitted) == set(model.PARAMETERS)


def test_fit_missing_read_fails():
    caps = capacitances()
    measured = waves(KNOWN, caps)
    del measured["quiet"]
    with pytest.raises(FitError):
        model.fit(caps, measured, NOISE)


def test_fit_step_that_never_settles_fails():
    caps = capacitances()
    measured = waves(KNOWN, caps)
    for name in ("low", "high"):
        measured[name][model.WAVES[0]] = np.full_like(measured[name]["time"], 0.9)
    with pytest.raises(FitError):
        model.fit(caps, measured, NOISE)


def test_fit_nan_noise_fails():
    caps = capacitances()
    with pytest.raises(FitError):
        model.fit(caps, waves(KNOWN, caps), dict(NOISE, track_cds=float("nan")))


def capacitance_output(codes=model.CODES, monitor="1.2e-13"):
    lines = [f"code {code} feedback {45 + 2.3 * code:.3f}e-15 input 2.4e-13" for code in codes]
    lines += ["c_reference_30 = 2.4e-14", "c_reference_31 = 1.2e-13", f"c_monitor = {monitor}", "c_idle = 3.5e-14"]
    return "\n".join(lines) + "\n"


def test_capacitances_known_answer():
    values = model.parse_capacitances(capacitance_output())
    assert values["cf_4"] == pytest.approx(54.2e-15)
    assert values["cin_4"] == pytest.approx(240e-15 - 54.2e-15)
    assert values["c_monitor"] == pytest.approx(1.2e-13)


@pytest.mark.parametrize("output", [
    capacitance_output(codes=range(15)),
    capacitance_output(monitor="-1e-13"),
    capacitance_output(monitor="nan"),
    capacitance_output().replace("c_idle = 3.5e-14\n", ""),
])
def test_capacitances_garbled_fail(output):
    with pytest.raises((FitError, SimulationError)):
        model.parse_capacitances(output)


def full_parameters():
    parameters = dict(KNOWN, hold_noise_v=0.0, read_noise_v=0.0)
    parameters.update({name: value for name, value in capacitances().items() if name in model.PARAMETERS})
    return parameters


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, full_parameters())
    assert model.read_parameters(path) == pytest.approx(full_parameters())


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("loop_gain", "loop_gain_db"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("offset_q")),
    lambda text: text + "offset_q 1e-15\n",
    lambda text: text.replace("col_reset 9", "col_reset nine"),
    lambda text: text + "stray\n",
])
def test_parameter_file_garbled_fails(tmp_path, edit):
    path = tmp_path / "params.txt"
    model.write_parameters(path, full_parameters())
    path.write_text(edit(path.read_text()))
    with pytest.raises(FitError):
        model.read_parameters(path)


def test_write_parameters_missing_fails(tmp_path):
    parameters = full_parameters()
    del parameters["settle_tau"]
    with pytest.raises(FitError):
        model.write_parameters(tmp_path / "params.txt", parameters)


def model_bench(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    conditions = Conditions(1.8, 27.0)
    return model.ModelBench(tmp_path / "model", {conditions: path}), conditions


def test_model_reads_known_answer(tmp_path):
    path = tmp_path / "full.txt"
    model.write_parameters(path, full_parameters())
    bench, conditions = model_bench(tmp_path, path.read_text())
    assert bench.monitor(conditions) == pytest.approx(122e-15)

    # the step of a 150 fF read over a 10 fF read, through the chain of gains at the nominal codes
    caps = capacitances()
    reads = [bench.read(f"csol{csol}", conditions, 0, model.FIT_GAIN, model.FIT_OFFSET, csol=csol * FF)
             for csol in (10, 150)]
    residue = math.exp(-(model.SIGNAL_SAMPLE - model.EDGE - KNOWN["settle_delay"]) / KNOWN["settle_tau"])
    differences = []
    for read in (model.SLICE_READS["low"], model.SLICE_READS["high"]):
        reference, before, settled = column_levels(read, KNOWN, caps)
        differences.append(settled + (before - settled) * residue - reference)
    expected = KNOWN["read_gain"] * KNOWN["hold_gain"] * KNOWN["fol_gain"] * (differences[1] - differences[0])
    assert reads[1].reading - reads[0].reading == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("read_gain")) + "\n",
    lambda text: text + "spare_gain 1.0\n",
])
def test_model_refuses_parameter_file(tmp_path, edit):
    path = tmp_path / "full.txt"
    model.write_parameters(path, full_parameters())
    bench, conditions = model_bench(tmp_path, edit(path.read_text()))
    with pytest.raises(SimulationError):
        bench.monitor(conditions)
