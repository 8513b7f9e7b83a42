import numpy as np
import pytest

from benches import ring_noise as ring_decks
from model import measure, ring_noise, spice
from model.ring_noise import NoiseError

FREQS = np.logspace(4, 9, 26)
SNAPSHOTS = 24
PHASES = np.arange(SNAPSHOTS) / SNAPSHOTS


def white(level):
    return np.full((SNAPSHOTS, len(FREQS)), level)


def one(node, spectrum):
    return {"device": ({node: 1.0}, spectrum)}


# EXCESS TIME

def test_constant_isf_white_noise():
    h, level = 300.0, 2e-21
    parts = ring_noise.time_psd(FREQS, {"n1": np.full(SNAPSHOTS, h)}, one("n1", white(level)), 1e8)
    expected = h ** 2 * level / (2 * np.pi * FREQS) ** 2
    assert np.allclose(parts["total"], expected, rtol=1e-12)
    assert np.allclose(parts["low"], expected, rtol=1e-12)
    assert np.all(np.abs(parts["folded"]) < 1e-12 * expected)
    assert parts["white_level"] == pytest.approx(h ** 2 * level)
    assert np.allclose(parts["by_source"]["device"], expected, rtol=1e-12)


def test_zero_mean_isf_passes_no_flicker():
    h = 200.0 * np.sin(2 * np.pi * PHASES)
    flicker = 1e-21 * (1 + 1e7 / FREQS)
    spectrum = np.tile(flicker, (SNAPSHOTS, 1))
    parts = ring_noise.time_psd(FREQS, {"n1": h}, one("n1", spectrum), 1e9)
    assert np.max(parts["low"] * (2 * np.pi * FREQS) ** 2) < 1e-20 * parts["white_level"]
    folded = np.mean(h ** 2) * 1e-21 * (1 + 1e7 / 1e9)
    assert np.allclose(parts["total"], folded / (2 * np.pi * FREQS) ** 2, rtol=1e-9)


def test_mean_isf_passes_flicker():
    h = 100.0 + 200.0 * np.sin(2 * np.pi * PHASES)
    spectrum = np.tile(1e-21 * (1 + 1e7 / FREQS), (SNAPSHOTS, 1))
    parts = ring_noise.time_psd(FREQS, {"n1": h}, one("n1", spectrum), 1e9)
    low = 100.0 ** 2 * 1e-21 * (1 + 1e7 / FREQS) / (2 * np.pi * FREQS) ** 2
    assert np.allclose(parts["low"], low, rtol=1e-9)


def test_factor_of_two_in_noise_and_isf():
    h = 150.0 + 250.0 * np.cos(2 * np.pi * PHASES)
    base = ring_noise.time_psd(FREQS, {"n1": h}, one("n1", white(1e-21)), 1e8)["total"]
    noise = ring_noise.time_psd(FREQS, {"n1": h}, one("n1", white(2e-21)), 1e8)["total"]
    isf = ring_noise.time_psd(FREQS, {"n1": 2 * h}, one("n1", white(1e-21)), 1e8)["total"]
    assert np.allclose(noise, 2 * base, rtol=1e-12)
    assert np.allclose(isf, 4 * base, rtol=1e-12)


def test_nodes_add():
    h = {"n1": np.full(SNAPSHOTS, 100.0), "n2": np.full(SNAPSHOTS, 200.0)}
    sources = {"a": ({"n1": 1.0}, white(1e-21)), "b": ({"n2": 1.0}, white(1e-21))}
    parts = ring_noise.time_psd(FREQS, h, sources, 1e8)
    assert parts["white_level"] == pytest.approx((100.0 ** 2 + 200.0 ** 2) * 1e-21)


def test_devices_of_opposite_isf_sign_add():
    # A PMOS noisy while the ISF is +H and an NMOS noisy while it is -H, for equal times. As independent
    # devices their parts near DC add to 2 (H / 2)^2 S; taken as one node source they would cancel.
    big, flicker = 400.0, 1e-21 * (1 + 1e8 / FREQS)
    rising = PHASES < 0.5
    h = {"n1": np.where(rising, big, -big)}
    pmos = np.outer(rising, flicker)
    nmos = np.outer(~rising, flicker)
    parts = ring_noise.time_psd(FREQS, h, {"p": ({"n1": 1.0}, pmos), "n": ({"n1": 1.0}, nmos)}, 1e9)
    expected = 2 * (big / 2) ** 2 * flicker / (2 * np.pi * FREQS) ** 2
    assert np.allclose(parts["low"], expected, rtol=1e-9)
    node = ring_noise.time_psd(FREQS, h, one("n1", pmos + nmos), 1e9)
    assert np.max(node["low"] / expected) < 1e-12
    assert parts["white"] == pytest.approx(node["white"], rel=1e-12)


def test_tuner_sees_the_difference_of_its_two_isfs():
    h_n = 200.0 + 100.0 * np.sin(2 * np.pi * PHASES)
    level = white(1e-21)
    tuner = {"tuner": ({"n1": 1.0, "c1": -1.0}, level)}
    same = ring_noise.time_psd(FREQS, {"n1": h_n, "c1": h_n}, tuner, 1e8)
    assert np.all(same["total"] == 0)
    alone = ring_noise.time_psd(FREQS, {"n1": h_n, "c1": np.zeros(SNAPSHOTS)}, tuner, 1e8)
    assert alone["white_level"] == pytest.approx(np.mean(h_n ** 2) * 1e-21, rel=1e-12)
    opposite = ring_noise.time_psd(FREQS, {"n1": h_n, "c1": -h_n}, tuner, 1e8)
    assert opposite["white_level"] == pytest.approx(4 * alone["white_level"], rel=1e-12)


def test_bad_inputs_raise():
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, one("n2", white(1e-21)), 1e8)
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, one("n1", white(1e-21)[:, :-1]), 1e8)
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, one("n1", white(-1e-21)), 1e8)
    with pytest.raises(NoiseError):
        ring_noise.time_psd(FREQS, {"n1": np.ones(SNAPSHOTS)}, {}, 1e8)


# DEVICES

NETLIST = """
.subckt vco_slice vdd_osc vss n1 n2 n3 band_en
Nenp band_en_b band_en vdd_osc vdd_osc pmos_lvt l=20n nfin=2 ; static
Nh1 vp1 band_en_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100
Np1 n1 n3 vp1 vdd_osc pmos_lvt l=92n nfin=100
Nn1 n1 n3 vn1 vss nmos_lvt l=92n nfin=100
Nf1 vn1 band_en vss vss nmos_lvt l=20n nfin=100
Cw_vp1 vp1 vss 1f
.ends vco_slice
.subckt vco vdd_osc vss vctrl band_en0 band_en1 tap
Xslice0 vdd_osc vss n1 n2 n3 band_en0 vco_slice
Xslice1 vdd_osc vss n1 n2 n3 band_en1 vco_slice
Nt1 n1 vctrl c1 vss nmos_slvt l=20n nfin=1000
Ct1 c1 vss 600f
Nt2 n2 vctrl c2 vss nmos_slvt l=20n nfin=1000
Nt3 c3 vctrl n3 vss nmos_slvt l=20n nfin=1000
Ntp3 tap n3 vdd_osc vdd_osc pmos_lvt l=20n nfin=6
.ends vco
"""


def test_ring_devices_and_groups():
    devices, tuners = ring_noise.ring_devices(NETLIST)
    assert devices["onoise_n.xvco.xslice1.np1"] == "inverters"
    assert devices["onoise_n.xvco.xslice0.nf1"] == "headers and footers"
    assert devices["onoise_n.xvco.xslice0.nenp"] == "other"
    assert devices["onoise_n.xvco.ntp3"] == "other"
    assert len(devices) == 2 * 5 + 4
    assert tuners == {"onoise_n.xvco.nt1": ("n1", "c1"), "onoise_n.xvco.nt2": ("n2", "c2"),
                      "onoise_n.xvco.nt3": ("n3", "c3")}
    with pytest.raises(spice.SimulationError):
        ring_noise.ring_devices(NETLIST.replace("Nt3 c3 vctrl n3", "Nt3 c3 vctrl n4"))
    with pytest.raises(spice.SimulationError):
        ring_noise.ring_devices(NETLIST.replace(".subckt vco_slice", ".subckt other_slice"))


def test_noise_sources_weights_and_rest():
    devices = {"onoise_n.xvco.nt1": "tuners", "onoise_n.xvco.xslice0.np1": "inverters"}
    tuners = {"onoise_n.xvco.nt1": ("n1", "c1")}
    parts = {"onoise_n.xvco.nt1": white(2e-21), "onoise_n.xvco.xslice0.np1": white(1e-21)}
    sources, groups = ring_noise.noise_sources({"n1": (white(4e-21), parts)}, devices, tuners)
    assert sources["onoise_n.xvco.nt1@n1"][0] == {"n1": 1.0, "c1": -1.0}
    assert sources["onoise_n.xvco.xslice0.np1@n1"][0] == {"n1": 1.0}
    assert np.allclose(sources["rest@n1"][1], 1e-21)
    assert groups == {"onoise_n.xvco.nt1@n1": "tuners", "onoise_n.xvco.xslice0.np1@n1": "inverters",
                      "rest@n1": "other"}
    short, _ = ring_noise.noise_sources({"n1": (white(2e-21), parts)}, devices, tuners)
    assert np.all(short["rest@n1"][1] == 0)
    with pytest.raises(NoiseError):
        ring_noise.noise_sources({"n1": (white(4e-21), {"onoise_n.xbuf.n1_n": white(1e-21)})}, devices, tuners)


def test_tuning_noise_check():
    tuner = white(1e-21)
    ring_noise.check_tuning_noise(tuner * 1.01, tuner)
    with pytest.raises(NoiseError):
        ring_noise.check_tuning_noise(tuner * 1.1, tuner)
    with pytest.raises(NoiseError):
        ring_noise.check_tuning_noise(tuner[:, :-1], tuner)
    with pytest.raises(NoiseError):
        ring_noise.check_tuning_noise(np.zeros_like(tuner), np.zeros_like(tuner))


# KICK PHASES

def test_largest_gap_even_wrapped_and_thinned():
    even = np.arange(24) / 24
    assert ring_noise.largest_gap(even) == pytest.approx(1 / 24)
    assert ring_noise.largest_gap(even[::-1] + 0.5) == pytest.approx(1 / 24)
    assert ring_noise.largest_gap([0.1, 0.9]) == pytest.approx(0.8)
    assert ring_noise.largest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)
    assert ring_noise.check_gaps(even, 24) == pytest.approx(1 / 24)
    assert ring_noise.check_gaps(np.delete(even, [5]), 24) == pytest.approx(2 / 24)
    with pytest.raises(NoiseError):
        ring_noise.check_gaps(np.delete(even, [5, 6]), 24)
    with pytest.raises(NoiseError):
        ring_noise.largest_gap([0.3])


def test_kicks_on_an_off_period_leave_a_gap():
    # Kicks placed on a nominal period 1% short of the ring's own step their phase by 3 x 1% less than 1/24
    # each, so 24 of them cover only 0.28 of a cycle and the check fails.
    nominal, actual = 200e-12, 202e-12
    times = np.array([(6 + index * 3 + index / 24) * nominal for index in range(24)])
    rises = np.arange(100) * actual
    with pytest.raises(NoiseError):
        ring_noise.check_gaps(ring_noise.phases(times, rises), 24)
    placed = np.array([(6 + index * 3 + index / 24) * actual for index in range(24)])
    assert ring_noise.check_gaps(ring_noise.phases(placed, rises), 24) == pytest.approx(1 / 24, rel=1e-6)


# PHASE

def test_phase_psd_and_dbc():
    # 1e-36 s^2/Hz of excess time at 5 GHz is (2 pi 5e9)^2 1e-36 rad^2/Hz, and L is half of it
    s_phi = ring_noise.phase_psd(np.array([1e-36]), 5e9)
    assert s_phi[0] == pytest.approx((2 * np.pi * 5e9) ** 2 * 1e-36)
    assert ring_noise.dbc(s_phi)[0] == pytest.approx(10 * np.log10(s_phi[0] / 2))


def test_jitter_constant_matches_white_phase_noise():
    h, level, f0 = 300.0, 2e-21, 5e9
    parts = ring_noise.time_psd(FREQS, {"n1": np.full(SNAPSHOTS, h)}, one("n1", white(level)), 1e8)
    c = parts["white_level"] / 2
    l_ratio = ring_noise.phase_psd(parts["total"], f0) / 2
    assert np.allclose(l_ratio, f0 ** 2 * c / FREQS ** 2, rtol=1e-12)


def test_flicker_corner():
    base = 1e-30 / FREQS ** 2
    assert ring_noise.flicker_corner(FREQS, base * (1 + 1e6 / FREQS), base) == pytest.approx(1e6, rel=0.02)
    assert ring_noise.flicker_corner(FREQS, base, base) is None


def test_flicker_corner_below_the_grid():
    base = 1e-30 / FREQS ** 2
    assert ring_noise.flicker_corner(FREQS, base * (1 + 2e3 / FREQS), base) == pytest.approx(2e3, rel=1e-9)
    assert ring_noise.flicker_corner(FREQS, base * (1 + 4e3 / FREQS), base) == pytest.approx(4e3, rel=1e-9)
    assert ring_noise.flicker_corner(FREQS, base * 0.9, base) is None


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


def test_read_noise_by_device(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise_n.xvco.nt1\n 1.0e5 3.0e-11 1.0e-11\n")
    freqs, total, parts = ring_noise.read_noise(path, ["onoise_n.xvco.nt1"])
    assert np.allclose(total, [9e-22])
    assert np.allclose(parts["onoise_n.xvco.nt1"], [1e-22])
    with pytest.raises(NoiseError):
        ring_noise.read_noise(path, ["onoise_n.xvco.nt2"])


def test_missing_noise_raises(tmp_path):
    with pytest.raises(NoiseError):
        ring_noise.read_noise(tmp_path / "absent.txt")


# DECK

def test_kick_source_without_kicks_is_zero():
    assert ring_decks.kick_source("n1", [], 1e-15) == "Ikick 0 n1 dc 0"


def test_kick_source_carries_the_charge():
    line = ring_decks.kick_source("n2", [1e-9, 2e-9], 1.5e-15)
    assert line.startswith("Ikick 0 n2 pwl(")
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(2 * 1.5e-15, rel=1e-6)


def test_supply_power_of_known_currents_and_its_sign():
    time = np.linspace(0, 1e-9, 1001)
    wave = {"time": time, "i(vosc)": np.full(1001, -3e-3), "i(vdd)": np.full(1001, -0.5e-3),
            "i(vdiv)": np.full(1001, -0.25e-3)}
    power = ring_decks.supply_power(wave, [0.2e-9, 0.4e-9, 0.8e-9], 0.7)
    assert power == pytest.approx({"ring": 0.7 * 3e-3, "buffer": 0.7 * 0.5e-3, "divider": 0.7 * 0.25e-3}, rel=1e-9)
    wave["i(vosc)"] = -wave["i(vosc)"]
    with pytest.raises(ring_noise.NoiseError):
        ring_decks.supply_power(wave, [0.2e-9, 0.8e-9], 0.7)
    wave["i(vosc)"] = -wave["i(vosc)"]
    del wave["i(vdiv)"]
    with pytest.raises(measure.MeasureError):
        ring_decks.supply_power(wave, [0.2e-9, 0.8e-9], 0.7)
