from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
STEP = 1 * PS
RAMP = 10 * PS  # ten samples on every edge, so interpolation is exact


def pulses(intervals, stop, start=0.0, level=1.0):
    """A 0/1 waveform on a 1 ps grid that crosses 0.5 exactly at the ends of every (rise, fall) interval."""
    corners_t = [start]
    corners_v = [0.0]
    for rise, fall in intervals:
        corners_t += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        corners_v += [0.0, level, level, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    time = np.arange(start, stop + STEP / 2, STEP)
    return time, np.interp(time, corners_t, corners_v)


def clock(period, high, cycles, delay=50 * PS):
    return pulses([(delay + k * period, delay + k * period + high) for k in range(cycles)], delay + cycles * period)


def ps(values):
    return np.asarray(values) * PS


# READ_WRDATA

def test_read_wrdata_columns():
    columns = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert columns["time"] == pytest.approx([0.0, 10 * PS, 20 * PS], abs=1e-18)
    assert columns["v(up)"] == pytest.approx([0.0, 0.35, 0.7])
    assert columns["V(DN)"] == pytest.approx([0.7, 0.35, 0.0])
    assert columns["v(dn)"] is columns["V(DN)"]


@pytest.mark.parametrize("name", [
    "missing", "wrdata_empty", "wrdata_header_only", "wrdata_truncated", "wrdata_text", "wrdata_nan",
    "wrdata_time_repeats", "wrdata_no_names", "wrdata_two_scales",
])
def test_read_wrdata_rejects(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / f"{name}.txt")


# CROSSINGS

def test_column_picks_and_rejects():
    columns = {"time": np.array([0.0, 1.0]), "v(out)": np.array([0.1, 0.2])}
    assert measure.column(columns, "v(out)")[1] == 0.2
    with pytest.raises(MeasureError, match="v\\(in\\)"):
        measure.column(columns, "v(in)")


def test_crossings_rise_and_fall_on_short_duty():
    time, signal = clock(400 * PS, 100 * PS, 3)
    rises = measure.crossings(time, signal, 0.5, "rise")
    falls = measure.crossings(time, signal, 0.5, "fall")
    assert rises == pytest.approx(ps([50, 450, 850]), abs=1e-16)
    assert falls == pytest.approx(ps([150, 550, 950]), abs=1e-16)


def test_crossings_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 1.0, 0.0, 0.0]
    assert measure.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_touching_level_pairs_up():
    time = [0.0, 1.0, 2.0]
    signal = [0.0, 0.5, 0.0]
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([1.0])


@pytest.mark.parametrize("time, signal, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
])
def test_crossings_rejects(time, signal, edge):
    with pytest.raises(MeasureError):
        measure.crossings(time, signal, 0.5, edge)


# PERIOD AND FREQUENCY

def test_period_and_frequency_of_5ghz_clock():
    time, signal = clock(200 * PS, 60 * PS, 8)
    rises = measure.crossings(time, signal, 0.5, "rise")
    assert measure.periods(rises) == pytest.approx(np.full(7, 200 * PS), abs=1e-16)
    assert measure.mean_frequency(rises) == pytest.approx(5e9, rel=1e-6)
    assert measure.mean_frequency([0.0, 1e-9, 3e-9]) == pytest.approx(2 / 3e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9]])
def test_period_and_frequency_reject(edges):
    with pytest.raises(MeasureError):
        measure.mean_frequency(edges)
    with pytest.raises(MeasureError):
        measure.periods(edges)


def test_count_edges_window():
    edges = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.count_edges(edges, 1.0, 3.0) == 2
    assert measure.count_edges(edges, 0.5, 4.5) == 4
    assert measure.count_edges(edges, 5.0, 6.0) == 0
    with pytest.raises(MeasureError):
        measure.count_edges(edges, 3.0, 3.0)


# PHASE ERRORS

REF = np.arange(12) * 4e-9


def test_phase_errors_sign():
    assert measure.phase_errors(REF, REF + 30 * PS) == pytest.approx(np.full(12, 30 * PS), abs=1e-18)
    assert measure.phase_errors(REF, REF - 30 * PS) == pytest.approx(np.full(12, -30 * PS), abs=1e-18)


def test_phase_errors_pick_nearest_edge():
    divider = REF + ps([20, -50] * 6)
    assert measure.phase_errors(REF, divider) == pytest.approx(ps([20, -50] * 6), abs=1e-18)
    assert measure.phase_errors(REF, REF + 1.5e-9) == pytest.approx(np.full(12, 1.5e-9), abs=1e-18)


@pytest.mark.parametrize("reference, divider", [
    (REF, np.delete(REF, 5) + 30 * PS),
    (REF, REF[:6] + 30 * PS),
    (REF, REF[::2] + 30 * PS),
    (REF, []),
    ([], REF),
    (REF[:1], REF[:1]),
])
def test_phase_errors_reject(reference, divider):
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, divider)


# SETTLING AND LOCK

def test_settled_index():
    errors = ps([100, 50, 25, 12, 6, 3, 1] + [0] * 13)
    assert measure.settled_index(errors, 5 * PS) == 5
    assert measure.settled_index(errors, 200 * PS) == 0
    assert measure.settled_index(-errors, 5 * PS) == 5


def test_settled_index_rejects():
    with pytest.raises(MeasureError):
        measure.settled_index(np.zeros(9), 5 * PS)
    with pytest.raises(MeasureError):
        measure.settled_index(ps(np.arange(20)), 1 * PS)


def test_lock_decision_locked():
    locked, mean_error, spread = measure.lock_decision(REF, REF + 20 * PS)
    assert locked
    assert mean_error == pytest.approx(20 * PS, abs=1e-18)
    assert spread == pytest.approx(0.0, abs=1e-18)
    locked, mean_error, spread = measure.lock_decision(REF, REF - 20 * PS)
    assert locked
    assert mean_error == pytest.approx(-20 * PS, abs=1e-18)


def test_lock_decision_spread():
    divider = REF + ps(np.arange(12) * 2.0)
    locked, mean_error, spread = measure.lock_decision(REF, divider, tolerance=10 * PS)
    assert not locked
    assert spread == pytest.approx(18 * PS, abs=1e-18)
    assert mean_error == pytest.approx(11 * PS, abs=1e-18)
    assert measure.lock_decision(REF, divider, tolerance=20 * PS)[0]
    assert measure.lock_decision(REF, divider, cycles=4, tolerance=10 * PS)[0]


def test_lock_decision_counts_edges():
    assert not measure.lock_decision(REF, np.sort(np.concatenate((REF, REF + 2e-9))) + 20 * PS)[0]
    assert not measure.lock_decision(REF, np.delete(REF, 8) + 20 * PS)[0]
    assert measure.lock_decision(REF, REF[:-1] + 20 * PS)[0]


def test_lock_decision_rejects():
    with pytest.raises(MeasureError):
        measure.lock_decision(REF[:10], REF[:10])
    with pytest.raises(MeasureError):
        measure.lock_decision(REF, [])


# PULSES

def test_pulse_widths_complete_pulses_only():
    time, signal = pulses([(100 * PS, 200 * PS), (400 * PS, 700 * PS), (900 * PS, 950 * PS)], 1000 * PS)
    assert measure.pulse_widths(time, signal, 0.5) == pytest.approx(ps([100, 300, 50]), abs=1e-16)
    assert measure.pulse_widths(time[150:], signal[150:], 0.5) == pytest.approx(ps([300, 50]), abs=1e-16)
    assert measure.pulse_widths(time[:500], signal[:500], 0.5) == pytest.approx(ps([100]), abs=1e-16)
    assert len(measure.pulse_widths(time, np.zeros_like(time), 0.5)) == 0


def test_pulse_widths_of_short_duty_clock():
    time, signal = clock(400 * PS, 100 * PS, 3)
    assert measure.pulse_widths(time, signal, 0.5) == pytest.approx(ps([100, 100, 100]), abs=1e-16)


@pytest.mark.parametrize("first, second, expected", [
    ([(100, 200)], [(150, 400)], 50),
    ([(100, 200), (300, 500)], [(180, 250), (320, 600)], 180),
    ([(100, 300), (400, 450)], [(110, 350), (420, 600)], 190),
    ([(100, 200)], [(300, 400)], 0),
    ([(100, 600)], [(200, 230), (300, 450)], 150),
])
def test_overlap(first, second, expected):
    time, a = pulses([(ps(rise), ps(fall)) for rise, fall in first], 800 * PS)
    time, b = pulses([(ps(rise), ps(fall)) for rise, fall in second], 800 * PS)
    assert measure.overlap(time, a, b, 0.5) == pytest.approx(expected * PS, abs=1e-16)
    assert measure.overlap(time, b, a, 0.5) == pytest.approx(expected * PS, abs=1e-16)


def test_overlap_rejects_mismatched_samples():
    with pytest.raises(MeasureError):
        measure.overlap([0, 1, 2], [0, 1, 0], [0, 1], 0.5)


# CHARGE

def test_net_charge():
    time = ps([0, 100, 150, 200, 230, 300])
    current = np.array([0, 20e-6, 20e-6, -20e-6, -20e-6, 0])
    assert measure.net_charge(time, np.full(6, 20e-6), 0, 300 * PS) == pytest.approx(6e-15)
    assert measure.net_charge(time, np.full(6, -20e-6), 50 * PS, 250 * PS) == pytest.approx(-4e-15)
    assert measure.net_charge(time, current, 0, 300 * PS) == pytest.approx(0.7e-15)


def test_net_charge_interpolates_end_points():
    assert measure.net_charge([0.0, 1.0], [0.0, 1.0], 0.25, 0.75) == pytest.approx(0.25)
    assert measure.net_charge([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.5, 1.5) == pytest.approx(1.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (0.0, 3.0), (1.0, 1.0), (1.5, 0.5)])
def test_net_charge_rejects_window(start, stop):
    with pytest.raises(MeasureError):
        measure.net_charge([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, stop)


# SUMMARIES

def test_peak_to_peak():
    assert measure.peak_to_peak([3.0, -2.0, 5.0]) == 7.0
    assert measure.peak_to_peak([5.0, -2.0, 3.0]) == 7.0
    with pytest.raises(MeasureError):
        measure.peak_to_peak([])


def test_worst_keeps_sign():
    assert measure.worst([-5.0, 3.0]) == -5.0
    assert measure.worst([3.0, -5.0]) == -5.0
    assert measure.worst([5.0, -3.0]) == 5.0
    assert measure.worst([-3.0, 5.0]) == 5.0
    assert measure.worst([-5.0, 3.0], key=lambda value: value) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_rejects(values):
    with pytest.raises(MeasureError):
        measure.worst(values)
