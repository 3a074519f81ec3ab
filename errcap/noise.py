import math

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class NoiseError(Exception):
    pass


def spectrum_rms(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise NoiseError(f"need at least two frequency points, got shape {freq.shape}")
    if density.shape != freq.shape:
        raise NoiseError(f"density has shape {density.shape}, frequency has {freq.shape}")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise NoiseError("spectrum holds a NaN or infinite value")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequency is not non-negative and strictly increasing")
    if np.any(density < 0):
        raise NoiseError("negative noise density")

    power = density ** 2
    variance = np.sum(np.diff(freq) * (power[1:] + power[:-1]) / 2)
    return float(math.sqrt(variance))


def difference_rms(freq, density, delay):
    """Rms of the difference of two samples of the noise, taken delay apart."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not math.isfinite(delay) or delay <= 0:
        raise NoiseError(f"sample delay {delay} s is not positive")
    if freq.shape != density.shape:
        raise NoiseError(f"density has shape {density.shape}, frequency has {freq.shape}")

    # |1 - exp(-j 2 pi f delay)|^2 weights the spectrum of a correlated double sample
    weight = np.sqrt(2 * (1 - np.cos(2 * np.pi * freq * delay)))
    return spectrum_rms(freq, density * weight)


def ktc_rms(capacitance, temp_c):
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise NoiseError(f"capacitance {capacitance} F is not positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero or not finite")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def shared_ktc_rms(c_node, c_hold, temp_c):
    """kT/C sampled on a node that then shares its charge with a hold."""
    if not math.isfinite(c_hold) or c_hold <= 0:
        raise NoiseError(f"hold capacitance {c_hold} F is not positive")
    return ktc_rms(c_node, temp_c) * c_node / (c_node + c_hold)


def cds_output_rms(v_track, v_buffer, c_ref, c_sig, temp_c):
    for name, value in (("v_track", v_track), ("v_buffer", v_buffer)):
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} of {value} V rms is negative or not finite")

    # the reading is the difference of two independent samples, so the
    # tracking path and the buffer read each count twice
    variance = (2 * v_track ** 2 + 2 * v_buffer ** 2
                + ktc_rms(c_ref, temp_c) ** 2 + ktc_rms(c_sig, temp_c) ** 2)
    return math.sqrt(variance)
