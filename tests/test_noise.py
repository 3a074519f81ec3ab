import math

import numpy as np
import pytest

from errcap.noise import NoiseError, cds_output_rms, difference_rms, ktc_rms, shared_ktc_rms, spectrum_rms

MV = 1e-3
HOLD = 100e-15


def flat_spectrum(rms, low=1e3, high=1e9):
    freq = np.logspace(math.log10(low), math.log10(high), 61)
    return freq, np.full(freq.size, rms / math.sqrt(high - low))


# known answers

def test_flat_spectrum_rms():
    freq, density = flat_spectrum(0.45 * MV)
    assert spectrum_rms(freq, density) == pytest.approx(0.45 * MV, rel=1e-9)


def test_first_order_spectrum_rms():
    corner = 20e6
    freq = np.linspace(0, 2e9, 200001)
    density = 10e-9 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 10e-9 * math.sqrt(corner * math.atan(2e9 / corner))
    assert spectrum_rms(freq, density) == pytest.approx(expected, rel=1e-4)


def test_ktc_of_hold():
    assert ktc_rms(HOLD, 27) == pytest.approx(0.2036 * MV, abs=0.0001 * MV)
    assert ktc_rms(HOLD / 4, 27) == pytest.approx(2 * ktc_rms(HOLD, 27), rel=1e-12)


def test_cds_counts_tracking_path_twice():
    freq, density = flat_spectrum(0.45 * MV)
    v_track = spectrum_rms(freq, density)
    assert cds_output_rms(v_track, 0.0, HOLD, HOLD, 27) == pytest.approx(0.70 * MV, abs=0.01 * MV)
    assert cds_output_rms(v_track, 0.0, HOLD, HOLD, 85) == pytest.approx(0.71 * MV, abs=0.01 * MV)


def test_cds_counts_buffer_read_twice():
    assert cds_output_rms(0.0, 0.45 * MV, HOLD, HOLD, 27) == pytest.approx(0.70 * MV, abs=0.01 * MV)


def test_cds_holds_enter_separately():
    alone = cds_output_rms(0.0, 0.0, HOLD, HOLD, 27)
    assert alone == pytest.approx(math.sqrt(2) * 0.2036 * MV, abs=0.0002 * MV)
    uneven = cds_output_rms(0.0, 0.0, HOLD, HOLD / 4, 27)
    assert uneven == pytest.approx(math.sqrt(5) * 0.2036 * MV, abs=0.0005 * MV)
    assert cds_output_rms(0.0, 0.0, HOLD / 4, HOLD, 27) == pytest.approx(uneven, rel=1e-12)


def test_budget_parts_meet_total():
    # 0.36 mV per sample for tracking and buffer together at 85 C
    total = cds_output_rms(0.36 * MV, 0.0, HOLD, HOLD, 85)
    assert total == pytest.approx(0.598 * MV, abs=0.001 * MV)
    assert total < 0.6 * MV


# garbled spectra and values

@pytest.mark.parametrize("freq, density", [
    ([1e3, 1e5, 1e4], [1e-8, 1e-8, 1e-8]),
    ([1e3, 1e4, 1e4], [1e-8, 1e-8, 1e-8]),
    ([1e3, 1e4, 1e5], [1e-8, -1e-8, 1e-8]),
    ([1e3, 1e4, 1e5], [1e-8, float("nan"), 1e-8]),
    ([1e3, float("inf"), 1e5], [1e-8, 1e-8, 1e-8]),
    ([1e3], [1e-8]),
    ([1e3, 1e4, 1e5], [1e-8, 1e-8]),
    ([-1e3, 1e4, 1e5], [1e-8, 1e-8, 1e-8]),
])
def test_garbled_spectrum_raises(freq, density):
    with pytest.raises(NoiseError):
        spectrum_rms(freq, density)


@pytest.mark.parametrize("capacitance, temp_c", [(0.0, 27), (-HOLD, 27), (float("nan"), 27), (HOLD, -300)])
def test_bad_ktc_input_raises(capacitance, temp_c):
    with pytest.raises(NoiseError):
        ktc_rms(capacitance, temp_c)


@pytest.mark.parametrize("v_track, v_buffer", [(-0.1 * MV, 0.0), (0.0, float("nan"))])
def test_bad_cds_input_raises(v_track, v_buffer):
    with pytest.raises(NoiseError):
        cds_output_rms(v_track, v_buffer, HOLD, HOLD, 27)


def test_difference_of_white_noise_counts_both_samples():
    freq = np.linspace(0, 2e9, 200001)
    density = np.full_like(freq, 0.45e-3 / np.sqrt(2e9))
    assert difference_rms(freq, density, 45e-9) == pytest.approx(np.sqrt(2) * 0.45e-3, rel=0.01)


def test_difference_cancels_slow_noise():
    freq = np.logspace(3, 6, 3001)
    density = 1e-6 * (1e5 / freq)
    single = spectrum_rms(freq, density)
    assert difference_rms(freq, density, 45e-9) < 0.05 * single


@pytest.mark.parametrize("delay", [0.0, -45e-9, float("nan")])
def test_difference_needs_a_delay(delay):
    freq = np.linspace(0, 1e9, 11)
    with pytest.raises(NoiseError):
        difference_rms(freq, np.ones_like(freq) * 1e-9, delay)


def test_shared_ktc_of_precharged_input():
    # 20 fF precharged at 27 C, then shared with a 100 fF hold: 0.455 mV on the input, a sixth of it read
    shared = shared_ktc_rms(20e-15, HOLD, 27)
    assert shared == pytest.approx(0.4551 * MV / 6, rel=1e-3)
    assert shared_ktc_rms(20e-15, HOLD / 2, 27) > 1.5 * shared


@pytest.mark.parametrize("c_node, c_hold", [(0.0, HOLD), (20e-15, 0.0), (float("nan"), HOLD), (20e-15, -HOLD)])
def test_bad_shared_ktc_input_raises(c_node, c_hold):
    with pytest.raises(NoiseError):
        shared_ktc_rms(c_node, c_hold, 27)
