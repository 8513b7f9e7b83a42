from math import pi

import control
import numpy as np
import pytest

from benches import noise as noise_bench
from model import measure, noise

FREQS = np.logspace(5, 9.5, 46)


# INTEGRATION

def test_flat_psd_integrates_to_its_level_times_the_band():
    level = 1e-12
    assert noise.integrate(FREQS, np.full(46, level)) == pytest.approx(level * (125e6 - 100e3), rel=1e-6)


def test_inverse_square_psd_integrates_to_its_closed_form():
    psd = 1e-2 / FREQS ** 2
    assert noise.integrate(FREQS, psd) == pytest.approx(1e-2 * (1 / 100e3 - 1 / 125e6), rel=1e-3)


def test_rms_jitter_of_a_flat_phase_psd():
    level = 1e-14
    expected = np.sqrt(level * (125e6 - 100e3)) / (2 * pi * 5e9)
    assert noise.rms_jitter(FREQS, np.full(46, level), 5e9) == pytest.approx(expected, rel=1e-6)
    assert noise.rms_jitter(FREQS, np.full(46, 4 * level), 5e9) == pytest.approx(2 * expected, rel=1e-6)
    assert noise.rms_jitter(FREQS, np.full(46, level), 2.5e9) == pytest.approx(2 * expected, rel=1e-6)


def test_a_table_short_of_the_band_or_not_positive_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQS[10:], np.ones(36))
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQS[:30], np.ones(30))
    psd = np.ones(46)
    psd[20] = 0
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQS, psd)
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQS, np.ones(45))


def test_figure_of_merit_known_answers():
    assert noise.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240, abs=1e-9)
    assert noise.figure_of_merit(2e-12, 4e-3) == pytest.approx(-240 + 20 * np.log10(2) + 10 * np.log10(4), abs=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(0, 1e-3)


def test_single_sideband_is_half_the_phase_psd():
    assert noise.single_sideband_dbc(2e-10) == pytest.approx(-100, abs=1e-9)


def test_resistor_noise():
    assert noise.resistor_psd(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-4)


# SWITCHED SOURCES

def test_switched_source_keeps_duty_of_white_and_duty_squared_of_flicker():
    white = 1e-22
    flicker = 1e-16 / FREQS
    total = white + flicker
    mean = noise.switched_psd(total, white, 0.1)
    assert mean == pytest.approx(0.01 * flicker + 0.1 * white, rel=1e-9)
    assert noise.switched_psd(total, white, 1.0) == pytest.approx(total)
    assert np.all(noise.switched_psd(total, white, 0.0) == 0)
    with pytest.raises(noise.NoiseError):
        noise.switched_psd(total, white, 1.2)


# LOOP SHAPING

def test_shaping_far_inside_and_outside_the_loop():
    big, small = np.array([1e6 + 0j]), np.array([1e-6 + 0j])
    assert noise.from_oscillator([1.0], small)[0] == pytest.approx(1.0, rel=1e-5)
    assert noise.from_oscillator([1.0], big)[0] == pytest.approx(1e-12, rel=1e-5)
    assert noise.from_pump([1e-24], big, 20, 2e-6)[0] == pytest.approx(1e-24 * (20 / 2e-6) ** 2, rel=1e-5)
    assert noise.from_pump([1e-24], small, 20, 2e-6)[0] < 1e-20
    assert noise.from_control([1e-16], small, [1e6], 1e10)[0] == pytest.approx(1e-16 * (1e10 / 1e6) ** 2, rel=1e-5)
    assert noise.from_edge_time([1e-30], big, 5e9)[0] == pytest.approx(1e-30 * (2 * pi * 5e9) ** 2, rel=1e-5)


def test_edge_time_noise_in_band_is_n_squared_reference_phase():
    # A time error at the detector is 2 pi f_ref S_t of reference phase, multiplied by N in band.
    big = np.array([1e6 + 0j])
    ratio, reference, s_time = 20, 250e6, 3e-34
    expected = ratio ** 2 * (2 * pi * reference) ** 2 * s_time
    assert noise.from_edge_time([s_time], big, ratio * reference)[0] == pytest.approx(expected, rel=1e-5)
    assert noise.from_edge_time([s_time], big, 2 * ratio * reference)[0] == pytest.approx(4 * expected, rel=1e-5)


def test_edge_time_noise_through_a_first_order_loop():
    # With G = 2 pi fc / s the closed loop passes fc^2 / (fc^2 + f^2), so the output jitter in seconds is
    # sqrt(S_t fc (atan(b / fc) - atan(a / fc))) at every output frequency.
    s = control.tf("s")
    corner, s_time = 2e6, 3e-34
    loop = noise.loop_gain_at(2 * pi * corner / s, FREQS)
    expected = np.sqrt(s_time * corner * (np.arctan(125e6 / corner) - np.arctan(100e3 / corner)))
    for output in (2.5e9, 5e9):
        psd = noise.from_edge_time(np.full(46, s_time), loop, output)
        assert noise.rms_jitter(FREQS, psd, output) == pytest.approx(expected, rel=2e-3)
    assert noise.from_edge_time([s_time], loop[:1], 5e9)[0] < (2 * pi * 5e9) ** 2 * s_time


def test_loop_gain_is_read_in_hertz():
    s = control.tf("s")
    gain = 2 * pi * 1e6 / s
    assert abs(noise.loop_gain_at(gain, [1e6])[0]) == pytest.approx(1.0, rel=1e-9)
    assert abs(noise.loop_gain_at(gain, [2e6])[0]) == pytest.approx(0.5, rel=1e-9)


# BENCH

def test_pulse_widths_of_known_pulses_in_both_orders():
    time = np.linspace(0, 4e-9, 40001)
    up = np.where((time % 1e-9) < 150e-12, 0.7, 0.0)
    dn = np.where((time % 1e-9) < 90e-12, 0.7, 0.0)
    widths = noise_bench.pulse_widths(time, up, dn, 0.7, 3)
    assert widths[0] == pytest.approx(150e-12, abs=0.2e-12)
    assert widths[1] == pytest.approx(90e-12, abs=0.2e-12)
    swapped = noise_bench.pulse_widths(time, dn, up, 0.7, 3)
    assert swapped == pytest.approx(widths[::-1])
    assert noise_bench.pulse_widths(time, np.zeros_like(time), dn, 0.7, 3) == pytest.approx((0, 90e-12), abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        noise_bench.pulse_widths(time, np.zeros_like(time), np.zeros_like(time), 0.7, 3)
    with pytest.raises(measure.MeasureError):
        noise_bench.pulse_widths(time, up, np.where(time > 3.5e-9, dn, 0.0), 0.7, 3)


def test_device_names_of_one_subcircuit():
    netlist = ".subckt pump vdd out\nNup out a vdd vdd pmos_lvt l=20n nfin=2\nRtail a vdd 1k\nCw a 0 1f\n.ends\n" \
              ".subckt bias vdd iref\nNb iref iref 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
    assert noise_bench.device_names(netlist, "pump", "xpump") == ["onoise_n.xpump.nup", "onoise_r.xpump.rtail"]
    with pytest.raises(Exception):
        noise_bench.device_names(netlist, "filter", "xfilt")


def test_split_supplies_gives_each_block_its_own_rail():
    body = ["Vsup vdd 0 {vdd}", "Xpfd vdd 0 ref div up dn pfd", "Xbias vdd 0 pd iref bias",
            "Xpump vdd 0 up dn iref pump_en out pump", ".control", "save v(up) v(dn) i(vhold)",
            "wrdata {name}.txt v(up) v(dn) i(vhold)", ".endc"]
    lines = noise_bench.split_supplies(body, ("pfd", "pump", "bias"))
    assert "Xpfd vdd_pfd 0 ref div up dn pfd" in lines
    assert "Xpump vdd_pump 0 up dn iref pump_en out pump" in lines
    assert lines.index("Vsup_bias vdd_bias 0 {vdd}") < lines.index(".control")
    assert "save v(up) v(dn) i(vhold) i(vsup_pfd) i(vsup_pump) i(vsup_bias)" in lines
    with pytest.raises(noise_bench.spice.SimulationError):
        noise_bench.split_supplies([line for line in body if not line.startswith("Xbias")], ("pfd", "pump", "bias"))
