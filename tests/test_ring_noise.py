import numpy as np
import pytest

from model import measure, ring_noise
from model.ring_noise import NoiseError

FREQS = np.logspace(4, 9, 26)
SNAPSHOTS = 24
PHASES = np.arange(SNAPSHOTS) / SNAPSHOTS


def white(level):
    return np.full((SNAPSHOTS, len(FREQS)), level)


# EXCESS TIME

def test_constant_isf_white_noise():
    h, level = 300.0, 2e-21
    parts = ring_noise.time_psd(FREQS, {"n1": np.full(SNAPSHOTS, h)}, {"n1": white(level)}, 1e8)
    expected = h ** 2 * level / (2 * np.pi * FREQS) ** 2
    assert np.allclose(parts["total"], expected, rtol=1e-12)
    assert np.allclose(parts["low"], expected, rtol=1e-12)
    assert np.all(np.abs(parts["folded"]) < 1e-12 * expected)
    assert parts["white_level"] == pytest.approx(h ** 2 * level)


def test_zero_mean_isf_passes_no_flicker():
    h = 200.0 * np.sin(2 * np.pi * PHASES)
    flicker = 1e-21 * (1 + 1e7 / FREQS)
    spectrum = np.tile(flicker, (SNAPSHOTS, 1))
    parts = ring_noise.time_psd(FREQS, {"n1": h}, {"n1": spectrum}, 1e9)
    assert np.max(parts["low"] * (2 * np.pi * FREQS) ** 2) < 1e-20 * parts["white_level"]
    folded = np.mean(h ** 2) * 1e-21 * (1 + 1e7 / 1e9)
    assert np.allclose(parts["total"], folded / (2 * np.pi * FREQS) ** 2, rtol=1e-9)


def test_mean_isf_passes_flicker():
    h = 100.0 + 200.0 * np.sin(2 * np.pi * PHASES)
    spectrum = np.tile(1e-21 * (1 + 1e7 / FREQS), (SNAPSHOTS, 1))
    parts = ring_noise.time_psd(FREQS, {"n1": h}, {"n1": spectrum}, 1e9)
    low = 100.0 ** 2 * 1e-21 * (1 + 1e7 / FREQS) / (2 * np.pi * FREQS) ** 2
    assert np.allclose(parts["low"], low, rtol=1e-9)


def test_factor_of_two_in_noise_and_isf():
    h = 150.0 + 250.0 * np.cos(2 * np.pi * PHASES)
    base = ring_noise.time_psd(FREQS, {"n1": h}, {"n1": white(1e-21)}, 1e8)["total"]
    noise = ring_noise.time_psd(FREQS, {"n1": h}, {"n1": white(2e-21)}, 1e8)["total"]
    isf = ring_noise.time_psd(FREQS, {"n1": 2 * h}, {"n1": white(1e-21)}, 1e8)["total"]
    assert np.allclose(noise, 2 * base, rtol=1e-12)
    assert np.allclose(isf, 4 * base, rtol=1e-12)


def test_nodes_add():
    h = {"n1": np.full(SNAPSHOTS, 100.0), "n2": np.full(SNAPSHOTS, 200.0)}
    noise = {"n1": white(1e-21), "n2": white(1e-21)}
    parts = ring_noise.time_psd(FREQS, h, noise, 1e8)
    assert parts["white_level"] == pytest.approx((100.0 ** 2 + 200.0 ** 2) * 1e-21)


def test_bad_inputs_raise():
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, {"n2": white(1e-21)}, 1e8)
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, {"n1": white(1e-21)[:, :-1]}, 1e8)
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, {"n1": white(-1e-21)}, 1e8)


# PHASE

def test_phase_psd_and_dbc():
    # 1e-36 s^2/Hz of excess time at 5 GHz is (2 pi 5e9)^2 1e-36 rad^2/Hz, and L is half of it
    s_phi = ring_noise.phase_psd(np.array([1e-36]), 5e9)
    assert s_phi[0] == pytest.approx((2 * np.pi * 5e9) ** 2 * 1e-36)
    assert ring_noise.dbc(s_phi)[0] == pytest.approx(10 * np.log10(s_phi[0] / 2))


def test_jitter_constant_matches_white_phase_noise():
    h, level, f0 = 300.0, 2e-21, 5e9
    parts = ring_noise.time_psd(FREQS, {"n1": np.full(SNAPSHOTS, h)}, {"n1": white(level)}, 1e8)
    c = parts["white_level"] / 2
    l_ratio = ring_noise.phase_psd(parts["total"], f0) / 2
    assert np.allclose(l_ratio, f0 ** 2 * c / FREQS ** 2, rtol=1e-12)


def test_flicker_corner():
    base = 1e-30 / FREQS ** 2
    assert ring_noise.flicker_corner(FREQS, base * (1 + 1e6 / FREQS), base) == pytest.approx(1e6, rel=0.02)
    assert ring_noise.flicker_corner(FREQS, base, base) is None


# ISF FROM KICKS

def kicked_run(period, shifts, kick_cycles):
    """Crossings of a ring with a crossing every half period, and the same crossings delayed by each shift
    from its kick on."""
    reference = np.arange(400) * period / 2
    kicks = np.array([(5 + kick_cycles * index + 0.3) * period for index in range(len(shifts))])
    delay = np.zeros_like(reference)
    for kick, shift in zip(kicks, shifts):
        delay[reference > kick] += shift
    return reference, reference + delay, kicks


def test_isf_from_known_shifts():
    period = 200e-12
    shifts = np.array([0.3e-12, -0.1e-12, 0.05e-12, 0.0, -0.25e-12])
    reference, kicked, kicks = kicked_run(period, shifts, 4)
    isf = ring_noise.isf_from_shifts(reference, kicked, kicks, 1e-15, 1.5 * period)
    assert np.allclose(isf, shifts / 1e-15, rtol=1e-9, atol=1e-6)
    halved = ring_noise.isf_from_shifts(reference, kicked, kicks, 2e-15, 1.5 * period)
    assert np.allclose(halved, isf / 2, rtol=1e-9)


def test_isf_needs_settled_window():
    period = 200e-12
    reference, kicked, kicks = kicked_run(period, [1e-13, 1e-13], 4)
    with pytest.raises(NoiseError):
        ring_noise.isf_from_shifts(reference, kicked, kicks, 1e-15, 5 * period)
    with pytest.raises(NoiseError):
        ring_noise.isf_from_shifts(reference, kicked + 0.2 * period, kicks, 1e-15, 1.5 * period)


def test_phases_and_periodic_interpolation():
    rises = np.arange(10) * 200e-12
    assert np.allclose(ring_noise.phases([250e-12, 1.15e-9], rises), [0.25, 0.75])
    with pytest.raises(NoiseError):
        ring_noise.phases([2e-9], rises)
    values = ring_noise.periodic([0.9, 0.1], [1.0, 3.0], [0.0, 0.95])
    assert np.allclose(values, [2.0, 1.5])


# NOISE FILES

def test_read_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e5 2.0e-11\n 1.0e6 1.0e-11\n")
    freqs, density = ring_noise.read_noise(path)
    assert np.allclose(freqs, [1e5, 1e6])
    assert np.allclose(density, [4e-22, 1e-22])


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1.0e5 abc\n",
    " frequency onoise_spectrum\n 1.0e5\n",
    " frequency inoise_spectrum\n 1.0e5 2.0e-11\n",
    " frequency onoise_spectrum\n 1.0e5 -2.0e-11\n",
    " frequency onoise_spectrum\n 1.0e6 2.0e-11\n 1.0e5 2.0e-11\n",
])
def test_garbled_noise_raises(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        ring_noise.read_noise(path)


def test_missing_noise_raises(tmp_path):
    with pytest.raises(NoiseError):
        ring_noise.read_noise(tmp_path / "absent.txt")


# DECK

def test_kick_source_carries_the_charge():
    line = ring_noise.kick_source("n2", [1e-9, 2e-9], 1.5e-15)
    assert line.startswith("Ikick 0 n2 pwl(")
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(2 * 1.5e-15, rel=1e-6)


def test_supply_power_of_known_currents_and_its_sign():
    time = np.linspace(0, 1e-9, 1001)
    wave = {"time": time, "i(vosc)": np.full(1001, -3e-3), "i(vdd)": np.full(1001, -0.5e-3),
            "i(vdiv)": np.full(1001, -0.25e-3)}
    assert ring_noise.supply_power(wave, [0.2e-9, 0.4e-9, 0.8e-9], 0.7) == pytest.approx(0.7 * 3.75e-3, rel=1e-9)
    wave["i(vosc)"] = -wave["i(vosc)"]
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.supply_power(wave, [0.2e-9, 0.8e-9], 0.7)
    del wave["i(vdiv)"]
    with pytest.raises(measure.MeasureError):
        ring_noise.supply_power(wave, [0.2e-9, 0.8e-9], 0.7)
