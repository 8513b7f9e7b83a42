import numpy as np
import pytest

from model import lock_figures
from model.measure import MeasureError

REFERENCE_HZ = 250e6
RATIO = 20
OUTPUT_PERIOD = 1 / (RATIO * REFERENCE_HZ)


def expected_dbc(amplitude):
    """Sideband of an edge train whose time deviation is amplitude (s, peak) at the reference frequency."""
    return 20 * np.log10(np.pi * amplitude / OUTPUT_PERIOD)


def modulated_edges(amplitude, cycles=8, drift=0.0, phase=0.3):
    count = np.arange(cycles * RATIO + 7)
    return (1e-9 + count * OUTPUT_PERIOD + amplitude * np.sin(2 * np.pi * count / RATIO + phase)
            + drift * count ** 2)


# SPUR FROM EDGES

def test_known_modulation_reads_its_sideband():
    amplitude = 0.64e-12
    assert lock_figures.spur_from_edges(modulated_edges(amplitude), RATIO) == pytest.approx(
        expected_dbc(amplitude), abs=0.5)


def test_twice_the_modulation_reads_six_db_higher():
    once = lock_figures.spur_from_edges(modulated_edges(0.5e-12), RATIO)
    twice = lock_figures.spur_from_edges(modulated_edges(1.0e-12), RATIO)
    assert twice - once == pytest.approx(6.02, abs=0.1)


def test_slow_drift_of_the_loop_is_not_a_spur():
    amplitude = 0.64e-12
    drifting = modulated_edges(amplitude, drift=2e-17)
    assert lock_figures.spur_from_edges(drifting, RATIO) == pytest.approx(expected_dbc(amplitude), abs=0.5)


def test_a_tone_at_twice_the_reference_is_not_read():
    count = np.arange(8 * RATIO)
    edges = count * OUTPUT_PERIOD + 1e-12 * np.sin(4 * np.pi * count / RATIO)
    assert lock_figures.spur_from_edges(edges, RATIO) < -80


def test_the_wrong_ratio_misses_the_sideband():
    edges = modulated_edges(0.64e-12)
    assert lock_figures.spur_from_edges(edges, 10) < expected_dbc(0.64e-12) - 20


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        lock_figures.spur_from_edges(modulated_edges(1e-12)[:RATIO + 5], RATIO)


def test_garbled_edges_fail():
    edges = modulated_edges(1e-12)
    with pytest.raises(MeasureError):
        lock_figures.spur_from_edges(edges[::-1], RATIO)
    missing = np.delete(edges, 50)
    with pytest.raises(MeasureError):
        lock_figures.spur_from_edges(missing, RATIO)
    broken = edges.copy()
    broken[30] = np.nan
    with pytest.raises(MeasureError):
        lock_figures.spur_from_edges(broken, RATIO)


# SPUR FROM VCTRL

def rippled_control(ripple, cycles=8, points=20000):
    time = np.sort(np.random.default_rng(1).uniform(0, cycles / REFERENCE_HZ, points))
    time = np.concatenate(([0.0], time, [cycles / REFERENCE_HZ]))
    return time, 0.38 + ripple * np.cos(2 * np.pi * REFERENCE_HZ * time + 1.0)


def test_control_ripple_reads_its_amplitude():
    time, vctrl = rippled_control(0.4e-3)
    assert lock_figures.control_ripple(time, vctrl, 0.0, 8) == pytest.approx(0.4e-3, rel=0.01)


def test_control_spur_matches_the_edge_spur_of_the_same_modulation():
    """0.4 mV at 12 GHz/V is a frequency deviation of 4.8 MHz, a phase deviation of 0.0192 rad."""
    time, vctrl = rippled_control(0.4e-3)
    beta = 12e9 * 0.4e-3 / REFERENCE_HZ
    assert lock_figures.spur_from_control(time, vctrl, 0.0, 8, -12e9) == pytest.approx(
        20 * np.log10(beta / 2), abs=0.1)
    amplitude = beta * OUTPUT_PERIOD / (2 * np.pi)
    assert lock_figures.spur_from_edges(modulated_edges(amplitude), RATIO) == pytest.approx(
        20 * np.log10(beta / 2), abs=0.5)


def test_control_window_must_lie_in_the_record():
    time, vctrl = rippled_control(0.4e-3, cycles=4)
    with pytest.raises(MeasureError):
        lock_figures.control_ripple(time, vctrl, 0.0, 8)
    with pytest.raises(MeasureError):
        lock_figures.spur_from_control(time, vctrl, 0.0, 2, 0.0)


# POWER

def supply_record(mean_current, cycles=4, points=4001):
    time = np.linspace(0, cycles / REFERENCE_HZ, points)
    pulses = 2e-3 * np.maximum(np.sin(2 * np.pi * 5e9 * time), 0) * np.pi
    return time, -(mean_current - 2e-3 + pulses)


def test_supply_power_is_supply_times_mean_current():
    time, current = supply_record(5e-3)
    assert lock_figures.supply_power(time, current, 0.7, 0.0, 4) == pytest.approx(3.5e-3, rel=1e-3)


def test_a_supply_that_takes_in_power_fails():
    time, current = supply_record(5e-3)
    with pytest.raises(MeasureError):
        lock_figures.supply_power(time, -current, 0.7, 0.0, 4)


def test_power_window_must_lie_in_the_record():
    time, current = supply_record(5e-3, cycles=2)
    with pytest.raises(MeasureError):
        lock_figures.supply_power(time, current, 0.7, 0.0, 4)


def test_power_ratio_in_both_orders():
    assert lock_figures.power_ratio_pct(3e-3, 6e-3) == pytest.approx(50)
    assert lock_figures.power_ratio_pct(6e-3, 3e-3) == pytest.approx(200)
    with pytest.raises(MeasureError):
        lock_figures.power_ratio_pct(0.0, 6e-3)


# STEP RESPONSES

PERIOD = 1 / REFERENCE_HZ


def stepped_edges(step_cycle, locked=-55e-12, size=40e-12, cycles=30):
    """A phase step at reference edge step_cycle, decaying by half a cycle."""
    ref = (np.arange(cycles) + 0.5) * PERIOD
    response = np.where(np.arange(cycles) >= step_cycle, size * 0.5 ** (np.arange(cycles) - step_cycle), 0.0)
    return ref, ref + locked + response


def test_step_response_starts_at_the_step_and_takes_off_the_locked_error():
    ref, div = stepped_edges(12)
    step = 12 * PERIOD
    locked = lock_figures.baseline(ref, div, step, 10)
    assert locked == pytest.approx(-55e-12)
    response = lock_figures.step_response(ref, div, step, 5, locked)
    assert response == pytest.approx([40e-12, 20e-12, 10e-12, 5e-12, 2.5e-12], abs=1e-15)


def test_step_response_sign_follows_the_divider():
    ref, div = stepped_edges(12, size=-40e-12)
    response = lock_figures.step_response(ref, div, 12 * PERIOD, 3, -55e-12)
    assert response[0] == pytest.approx(-40e-12, abs=1e-15)


def test_step_response_needs_enough_cycles():
    ref, div = stepped_edges(12)
    with pytest.raises(MeasureError):
        lock_figures.step_response(ref, div, 12 * PERIOD, 60, -55e-12)
    with pytest.raises(MeasureError):
        lock_figures.baseline(ref, div, 5 * PERIOD, 10)
    with pytest.raises(MeasureError):
        lock_figures.step_response(ref, div, 12 * PERIOD, 5, float("nan"))


def test_farther_gain_in_both_orders():
    assert lock_figures.farther_gain(0.7, 1.3) == 0.7        # 0.7 lies farther from 1 than 1.3 on a log scale
    assert lock_figures.farther_gain(1.3, 0.7) == 0.7
    assert lock_figures.farther_gain(1.5, 0.8) == 1.5
    assert lock_figures.farther_gain(0.8, 1.5) == 1.5
    for bad in (float("nan"), 0.0, -1.0, None):
        with pytest.raises(MeasureError):
            lock_figures.farther_gain(1.1, bad)


def test_larger_in_both_orders():
    assert lock_figures.larger(12.0, 7.0) == 12.0
    assert lock_figures.larger(7.0, 12.0) == 12.0
    with pytest.raises(MeasureError):
        lock_figures.larger(7.0, float("nan"))


def test_control_drift_is_not_read_as_ripple():
    time, vctrl = rippled_control(0.4e-3)
    drifting = vctrl + 2e-3 * time * REFERENCE_HZ / 8 + 1e-3 * (time * REFERENCE_HZ / 8) ** 2
    assert lock_figures.control_ripple(time, drifting, 0.0, 8) == pytest.approx(0.4e-3, rel=0.02)


def test_paired_step_response_takes_out_what_both_runs_share():
    shared = -55e-12 - 10e-12 * np.arange(10)
    step = 40e-12 * 0.8 ** np.arange(10)
    response = lock_figures.paired_step_response(shared + step, shared - step)
    assert response == pytest.approx(step, abs=1e-16)
    assert lock_figures.paired_step_response(shared - step, shared + step) == pytest.approx(-step, abs=1e-16)


def test_shared_drift_is_the_change_of_the_runs_mean():
    shared = -55e-12 - 10e-12 * np.arange(10)
    step = 40e-12 * 0.8 ** np.arange(10)
    assert lock_figures.shared_drift(shared + step, shared - step) == pytest.approx(-90e-12, abs=1e-16)
    assert lock_figures.shared_drift(shared - step, shared + step) == pytest.approx(-90e-12, abs=1e-16)
    assert lock_figures.shared_drift(-shared + step, -shared - step) == pytest.approx(90e-12, abs=1e-16)


def test_shared_drift_of_a_still_loop_is_zero():
    step = 40e-12 * 0.8 ** np.arange(10)
    assert lock_figures.shared_drift(-60e-12 + step, -60e-12 - step) == pytest.approx(0.0, abs=1e-16)


def test_shared_drift_refuses_unequal_short_or_garbled_runs():
    with pytest.raises(MeasureError):
        lock_figures.shared_drift(np.zeros(10), np.zeros(9))
    with pytest.raises(MeasureError):
        lock_figures.shared_drift([1e-12], [0.0])
    with pytest.raises(MeasureError):
        lock_figures.shared_drift([1e-12, np.nan], [0.0, 0.0])


def test_paired_step_response_refuses_unequal_or_garbled_runs():
    with pytest.raises(MeasureError):
        lock_figures.paired_step_response(np.zeros(10), np.zeros(9))
    with pytest.raises(MeasureError):
        lock_figures.paired_step_response([], [])
    with pytest.raises(MeasureError):
        lock_figures.paired_step_response([1e-12, np.nan], [0.0, 0.0])
