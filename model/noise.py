from math import pi

import numpy as np

BAND = (100e3, 125e6)            # integration band of the random-jitter figure
BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


# SOURCES

def switched_psd(psd, white, duty):
    """Mean PSD of a noise source switched on for a share duty of each reference cycle. Its low-frequency part
    (flicker and the white floor near DC) falls by duty squared, as the switching keeps only the mean of the
    window; the rest of the white floor folds down from the harmonics, which brings the total white part to
    duty times the white level."""
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty} lies outside 0 to 1")
    psd = np.asarray(psd, float)
    return duty ** 2 * psd + (duty - duty ** 2) * white


def resistor_psd(resistance, temperature_c):
    """Voltage PSD of a resistor, V^2/Hz single-sided."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


# LOOP SHAPING
# Each function gives the output's phase PSD in rad^2/Hz from one source, with the open-loop gain G evaluated at
# the offsets. G is theta_div / theta_error, so theta_out / theta_ref is N G / (1 + G).

def loop_gain_at(gain, freqs):
    return np.array([complex(gain(2j * pi * f)) for f in freqs])


def from_oscillator(s_phi, loop):
    """The free-running oscillator's phase noise, high-passed by the loop."""
    return np.asarray(s_phi, float) * np.abs(1 / (1 + loop)) ** 2


def from_pump(s_current, loop, ratio, detector_gain):
    """Mean current noise at the pump output, A^2/Hz, referred to the detector input through its gain in
    A/rad and low-passed to the output."""
    return np.asarray(s_current, float) * np.abs(ratio / detector_gain * loop / (1 + loop)) ** 2


def from_control(s_voltage, loop, freqs, kvco_hz_per_v):
    """Noise voltage at vctrl with the pump open (the filter's own), integrated by the oscillator and
    high-passed by the loop."""
    freqs = np.asarray(freqs, float)
    return np.asarray(s_voltage, float) * (kvco_hz_per_v / freqs) ** 2 * np.abs(1 / (1 + loop)) ** 2


def from_edge_time(s_time, loop, output_hz):
    """Time noise of the reference-side edges, s^2/Hz, low-passed to the output in time and turned to phase at
    the output frequency."""
    return np.asarray(s_time, float) * (2 * pi * output_hz) ** 2 * np.abs(loop / (1 + loop)) ** 2


# FIGURES

def integrate(freqs, psd, low=BAND[0], high=BAND[1], points=2000):
    """Integral of a single-sided PSD from low to high, read on a fine logarithmic grid with the PSD
    interpolated linearly in log-log. The table must span the band."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    if len(freqs) != len(psd) or len(freqs) < 2:
        raise NoiseError(f"{len(freqs)} frequencies and {len(psd)} densities")
    if freqs[0] > low * (1 + 1e-9) or freqs[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the table spans {freqs[0]:g} to {freqs[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("the PSD must be finite and positive to be read in log-log")
    grid = np.logspace(np.log10(low), np.log10(high), points)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(psd)))
    return float(np.trapezoid(values, grid))


def rms_jitter(freqs, s_phi, output_hz, low=BAND[0], high=BAND[1]):
    """RMS time jitter in s of a single-sided phase PSD in rad^2/Hz, integrated over the band."""
    return float(np.sqrt(integrate(freqs, s_phi, low, high)) / (2 * pi * output_hz))


def figure_of_merit(jitter_s, power_w):
    """10 log10(sigma^2 P / (1 s^2 1 mW)) in dB."""
    if jitter_s <= 0 or power_w <= 0:
        raise NoiseError(f"jitter {jitter_s} s and power {power_w} W must be positive")
    return float(10 * np.log10(jitter_s ** 2 * power_w / 1e-3))


def single_sideband_dbc(s_phi):
    """L(f) in dBc/Hz of a single-sided phase PSD."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)
