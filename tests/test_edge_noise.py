import numpy as np
import pytest

from types import SimpleNamespace

from benches import edge_noise as edge_decks
from benches.edge_noise import kick_plan
from model import edge_noise
from model.edge_noise import EdgeNoiseError, edge_variance, onoise_to_psd, read_raw, time_psd
from model.spice import SimulationError

PS = 1e-12


def test_constant_sensitivity_and_density():
    # 1e4 s/C and 2e-24 A^2/Hz over 10 ps give 1e8 x 1e-24 x 1e-11 s^2, 31.6 fs rms
    times = np.linspace(0, 10 * PS, 11)
    variance = edge_variance(times, np.full(11, 1e4), np.full(11, 2e-24))
    assert variance == pytest.approx(1e-27, rel=1e-9)
    assert np.sqrt(variance) == pytest.approx(31.62e-15, rel=1e-3)


def test_sign_of_sensitivity_does_not_matter_and_window_scales():
    times = np.linspace(0, 20 * PS, 5)
    early = edge_variance(times, np.full(5, -1e4), np.full(5, 2e-24))
    assert early == pytest.approx(2e-27, rel=1e-9)


def test_ramp_sensitivity_has_its_closed_form():
    # h = a t over T with S flat: a^2 S T^3 / 6
    times = np.linspace(0, 12 * PS, 1201)
    variance = edge_variance(times, 2e15 * times, np.full(1201, 1e-23))
    assert variance == pytest.approx(4e30 * 1e-23 * (12 * PS) ** 3 / 6, rel=1e-4)


def test_time_psd_is_single_sided():
    # two edges of 30 fs each at 250 MHz: 2 x 2 x 9e-28 / 2.5e8
    psd = time_psd([(30e-15) ** 2, (30e-15) ** 2])
    assert psd == pytest.approx(1.44e-35, rel=1e-9)
    assert time_psd([1e-27], 125e6) == pytest.approx(2 * time_psd([1e-27], 250e6))


def test_reference_cycle_white_psd_against_a_sampled_low_pass():
    # y[k] = y[k-1] + alpha (x[k] - y[k-1]) on white x of variance sigma^2 has variance sigma^2 alpha / (2 - alpha).
    # The same low pass in continuous time has its pole at -ln(1 - alpha) f_ref / (2 pi), and the PSD times its
    # noise bandwidth, pi/2 times the pole, must give the same variance.
    sigma, alpha, reference = 0.3 * PS, 0.01, 250e6
    pole = -np.log(1 - alpha) * reference / (2 * np.pi)
    continuous = time_psd([sigma ** 2], reference) * pole * np.pi / 2
    assert continuous == pytest.approx(sigma ** 2 * alpha / (2 - alpha), rel=1e-3)


def test_onoise_is_a_density():
    # ngspice prints V/sqrt(Hz): 4.07e-13 through 1 ohm is 4kT/R of 100 kohm at 27 C
    assert onoise_to_psd(4.071372e-13) == pytest.approx(1.6576e-25, rel=1e-3)


@pytest.mark.parametrize("times, sensitivity, density", [
    ([], [], []),
    ([0.0], [1e4], [1e-24]),
    ([0.0, 1e-12], [1e4], [1e-24, 1e-24]),
    ([1e-12, 0.0], [1e4, 1e4], [1e-24, 1e-24]),
    ([0.0, 1e-12], [1e4, np.nan], [1e-24, 1e-24]),
    ([0.0, 1e-12], [1e4, 1e4], [1e-24, -1e-24]),
])
def test_garbled_samples_raise(times, sensitivity, density):
    with pytest.raises(EdgeNoiseError):
        edge_variance(times, sensitivity, density)


@pytest.mark.parametrize("variances", [[], [-1e-27], [np.inf]])
def test_garbled_variances_raise(variances):
    with pytest.raises(EdgeNoiseError):
        time_psd(variances)


def test_negative_density_raises():
    with pytest.raises(EdgeNoiseError):
        onoise_to_psd(-1e-12)


def test_raw_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(x1.m1#di)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t0.1\n\t0.2\n 1\t1e-12\n\t0.3\n\t0.4\n")
    vectors = read_raw(path)
    assert list(vectors["v(a)"]) == [0.1, 0.3]
    assert list(edge_noise.circuit_nodes(vectors)) == ["a"]


def test_missing_or_short_raw_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text("No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t0.1\n")
    with pytest.raises(SimulationError):
        read_raw(path)


# KICK PLAN

def pulse_wave():
    """A node a that falls at 50 ps, and an output b that rises at 100 ps and falls at 170 ps."""
    time = np.arange(0, 250e-12, 0.5e-12)
    a = np.where(time < 50e-12, 0.7, 0.0)
    b = np.where((time >= 100e-12) & (time < 170e-12), 0.7, 0.0)
    return {"time": time, "v(a)": a, "v(b)": b}


def block(edges, nodes):
    return SimpleNamespace(name="test", edges=edges, nodes=nodes)


def test_plan_windows_end_at_the_next_measured_edge():
    plan = kick_plan(block([("b", "rise"), ("b", "fall")], {"a": [("a", "fall")]}), pulse_wave(), 0.35)
    times = np.array([at for _, at in plan])
    crossing = 49.75e-12
    assert times[0] == pytest.approx(crossing - edge_decks.LEAD, abs=1e-15)
    assert crossing + edge_decks.TAIL - edge_decks.SPACING < times[-1] <= crossing + edge_decks.TAIL + 1e-15
    assert np.allclose(np.diff(times), edge_decks.SPACING)


def test_plan_bridges_two_windows_and_ignores_edge_order():
    nodes = {"b": [("b", "rise"), ("b", "fall")]}
    forward = kick_plan(block([("b", "rise"), ("b", "fall")], nodes), pulse_wave(), 0.35)
    backward = kick_plan(block([("b", "fall"), ("b", "rise")], nodes), pulse_wave(), 0.35)
    assert forward == backward
    times = np.array([at for _, at in forward])
    gaps = np.diff(times)
    assert np.max(gaps) == pytest.approx(edge_decks.BRIDGE, abs=1e-15)
    assert times[0] == pytest.approx(99.75e-12 - edge_decks.LEAD, abs=1e-15)
    assert times[-1] <= 169.75e-12 + 1e-15
    last = np.max(times[times <= 99.75e-12 + 1e-15])
    assert np.all((times <= last + 1e-15) | (times >= last + edge_decks.BRIDGE - 1e-15))
    assert np.any((times > 121e-12) & (times < 144e-12))


def test_plan_without_a_crossing_fails():
    with pytest.raises(SimulationError):
        kick_plan(block([("b", "rise")], {"a": [("a", "rise")]}), pulse_wave(), 0.35)
    wave = pulse_wave()
    wave["v(b)"] = np.zeros_like(wave["time"])
    with pytest.raises(SimulationError):
        kick_plan(block([("b", "rise")], {"a": [("a", "fall")]}), wave, 0.35)


def test_deck_nodes_reach_nets_and_instance_nodes():
    lines = ["Xpfd vdd 0 ref div up dn pfd", "Cw_dn dn 0 1f"]
    names = ["dn", "xpfd.div_q", "xpump.idle", "iref"]
    assert edge_decks.deck_nodes(lines, names) == ["dn", "xpfd.div_q"]


def test_detector_block_needs_a_divider_edge_first():
    with pytest.raises(EdgeNoiseError):
        edge_decks.pfd_block(error=10e-12)


def test_snapshot_before_the_divider_edge():
    period = edge_decks.CLOCK_PERIOD
    rises = [75 * period + 71e-12, 95 * period + 71e-12, 115 * period + 71e-12]
    assert edge_decks.snapshot_before(rises, 240e-12) == pytest.approx(94 * period + 90e-12, abs=1e-15)
    later = [96 * period + 71e-12]
    assert edge_decks.snapshot_before(later, 240e-12) == pytest.approx(95 * period + 90e-12, abs=1e-15)
    with pytest.raises(SimulationError):
        edge_decks.snapshot_before([95 * period + 130e-12], 240e-12)
    with pytest.raises(SimulationError):
        edge_decks.snapshot_before([75 * period + 71e-12], 240e-12)
