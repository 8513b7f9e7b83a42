import numpy as np
import pytest

from benches import filter as bench
from model.measure import MeasureError

NS = 1e-9


def decay(start, target, tau, begin, stop, points=20001):
    """A first-order step from start to target beginning at begin."""
    time = np.linspace(0, stop, points)
    signal = np.where(time < begin, start, target + (start - target) * np.exp(-(time - begin) / tau))
    return time, signal


# RELEASE ERROR

def test_release_error_of_a_known_decay():
    time, vctrl = decay(0.305, 0.300, 10 * NS, 100 * NS, 150 * NS)
    error = bench.release_error(time, vctrl, 100 * NS, 0.300)
    assert error == pytest.approx(5e-3 * np.exp(-2), rel=1e-3)


def test_release_error_is_a_magnitude():
    time, above = decay(0.305, 0.300, 10 * NS, 100 * NS, 150 * NS)
    below = 0.600 - above
    assert bench.release_error(time, above, 100 * NS, 0.300) == pytest.approx(
        bench.release_error(time, below, 100 * NS, 0.300), rel=1e-9)


def test_release_error_reads_at_the_given_delay():
    time, vctrl = decay(0.310, 0.300, 10 * NS, 100 * NS, 150 * NS)
    assert bench.release_error(time, vctrl, 100 * NS, 0.300, delay=10 * NS) == pytest.approx(
        10e-3 * np.exp(-1), rel=1e-3)


def test_release_error_past_the_record_fails():
    time, vctrl = decay(0.305, 0.300, 10 * NS, 100 * NS, 110 * NS)
    with pytest.raises(MeasureError):
        bench.release_error(time, vctrl, 100 * NS, 0.300)


def test_release_error_with_no_tap_fails():
    time, vctrl = decay(0.305, 0.300, 10 * NS, 100 * NS, 150 * NS)
    with pytest.raises(MeasureError):
        bench.release_error(time, vctrl, 100 * NS, float("nan"))


# WORST TAP

def test_worst_in_either_order():
    assert bench.worst({"fast": 0.4e-3, "slow": 1.7e-3, "close": 0.9e-3}) == ("slow", 1.7e-3)
    assert bench.worst({"close": 0.9e-3, "slow": 1.7e-3, "fast": 0.4e-3}) == ("slow", 1.7e-3)
    assert bench.worst({"fast": 1.7e-3, "slow": 0.4e-3}) == ("fast", 1.7e-3)
    assert bench.worst({"slow": 0.4e-3, "fast": 1.7e-3}) == ("fast", 1.7e-3)


@pytest.mark.parametrize("values", [{}, {"fast": float("nan")}, {"fast": "1 mV"}, {"fast": None}])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(MeasureError):
        bench.worst(values)


# C1 SETTLING

def test_settle_time_of_a_known_decay():
    # 200 mV to 1 mV takes tau ln(200)
    time, signal = decay(0.500, 0.300, 10 * NS, 50 * NS, 200 * NS)
    settle = bench.settle_time(time, signal, 0.300, 50 * NS, 150 * NS, 1e-3)
    assert settle == pytest.approx(10 * NS * np.log(200), rel=2e-3)


def test_settle_time_counts_from_the_start_given():
    time, signal = decay(0.100, 0.300, 10 * NS, 50 * NS, 200 * NS)
    settle = bench.settle_time(time, signal, 0.300, 40 * NS, 150 * NS, 1e-3)
    assert settle == pytest.approx(10 * NS + 10 * NS * np.log(200), rel=2e-3)


def test_settle_time_of_a_settled_signal_is_zero():
    time = np.linspace(0, 100 * NS, 101)
    assert bench.settle_time(time, np.full(101, 0.3002), 0.300, 10 * NS, 90 * NS, 1e-3) == 0.0


def test_settle_time_when_never_settled():
    time, signal = decay(0.500, 0.300, 30 * NS, 50 * NS, 200 * NS)
    assert bench.settle_time(time, signal, 0.300, 50 * NS, 114 * NS, 1e-3) is None


@pytest.mark.parametrize("window", [(-1 * NS, 50 * NS), (50 * NS, 250 * NS), (60 * NS, 50 * NS)])
def test_settle_time_outside_the_record_fails(window):
    time, signal = decay(0.500, 0.300, 10 * NS, 50 * NS, 200 * NS)
    with pytest.raises(MeasureError):
        bench.settle_time(time, signal, 0.300, *window, 1e-3)


def test_settle_time_of_garbled_input_fails():
    time, signal = decay(0.500, 0.300, 10 * NS, 50 * NS, 200 * NS)
    signal[500] = np.nan
    with pytest.raises(MeasureError):
        bench.settle_time(time, signal, 0.300, 50 * NS, 150 * NS, 1e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time[:-1], signal, 0.300, 50 * NS, 150 * NS, 1e-3)


# SETTLED VALUES

def test_settled_value():
    time = np.linspace(0, 2e-6, 201)
    current = 3e-9 * (1 - np.exp(-time / (100 * NS)))
    assert bench.settled_value(time, current, 2e-6, 200 * NS, 0.05e-9, relative=0.01) == pytest.approx(3e-9, rel=1e-6)


def test_settled_mean_removes_alternation():
    time = np.linspace(0, 3e-6, 301)
    current = 3e-9 + np.where(np.arange(301) % 2, 40e-9, -40e-9)
    assert bench.settled_mean(time, current, 3e-6, 200 * NS, 0.05e-9, relative=0.01) == pytest.approx(3e-9, rel=1e-6)


def test_unsettled_mean_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError):
        bench.settled_mean(time, 3e-9 * time / 3e-6, 3e-6, 200 * NS, 0.05e-9, relative=0.01)
    with pytest.raises(MeasureError):
        bench.settled_mean(time, np.full(301, 3e-9), 3e-6, 2e-6, 0.05e-9)


def test_unsettled_value_fails():
    time = np.linspace(0, 2e-6, 201)
    current = 3e-9 * time / 2e-6
    with pytest.raises(MeasureError):
        bench.settled_value(time, current, 2e-6, 200 * NS, 0.05e-9, relative=0.01)


# WHOLE RELEASE RUN

def release_columns(errors, c1_tau=5 * NS):
    """Columns as the release run writes them, vctrl settling to each tap plus a known error."""
    time = np.linspace(0, bench.RELEASE + bench.STOP_AFTER, 40001)
    taps = {"fast": 0.250, "slow": 0.500, "close": 0.375}
    columns = {"time": time, "v(window_low)": np.full_like(time, 0.25), "v(window_high)": np.full_like(time, 0.49)}
    for tap, voltage in taps.items():
        start = taps[bench.START[tap]]
        _, c1 = decay(start, voltage, c1_tau, bench.COUNT_START, time[-1], len(time))
        _, vctrl = decay(start, voltage, 2 * NS, bench.COUNT_START, time[-1], len(time))
        vctrl = np.where(time < bench.RELEASE, vctrl, voltage + errors[tap])
        columns[f"v({tap}_vctrl)"] = vctrl
        columns[f"v(x{tap}_filter.c1top)"] = c1
        columns[f"v(x{tap}_filter.t{tap})"] = np.full_like(time, voltage)
        columns[f"v(x{tap}_filter.hold_t{tap})"] = np.full_like(time, voltage + 0.2e-3)
    return columns


def test_release_figures_of_known_runs():
    figures = bench.release_figures(release_columns({"fast": 0.5e-3, "slow": -1.5e-3, "close": 1.0e-3}))
    assert figures["release_error_max_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["release_error_fast_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["tap_close_v"] == pytest.approx(0.375)
    assert figures["hold_offset_max_mv"] == pytest.approx(0.2, rel=1e-6)
    # the slow copy starts 250 mV below a hold tap 0.2 mV high, so it needs 0.8 mV of its own
    assert figures["c1_settle_slow_ns"] == pytest.approx(5 * np.log(250 / 0.8), rel=2e-3)
    assert figures["c1_settle_fast_ns"] == pytest.approx(5 * np.log(250 / 1.2), rel=2e-3)
    assert figures["c1_settle_ns"] == pytest.approx(figures["c1_settle_slow_ns"])
    assert figures["c1_settled"] == 1
    assert figures["c2_settle_ns"] == pytest.approx(2 * np.log(250), rel=2e-3)
    # the fast tap lies on the window's low end, the slow tap 10 mV above its high end
    assert figures["tap_window_margin_mv"] == pytest.approx(-10.0, rel=1e-6)


def test_release_figures_flag_an_unsettled_c1():
    figures = bench.release_figures(release_columns({"fast": 0, "slow": 0, "close": 0}, c1_tau=20 * NS))
    assert figures["c1_settled"] == 0
    assert figures["c1_settle_ns"] == pytest.approx(bench.COUNT * 1e9)


def test_release_figures_with_a_missing_column_fail():
    columns = release_columns({"fast": 0, "slow": 0, "close": 0})
    del columns["v(xclose_filter.c1top)"]
    with pytest.raises(MeasureError):
        bench.release_figures(columns)


def test_leakage_figures_sign_and_worst():
    time = np.linspace(0, bench.LEAK_RUN, 101)
    columns = {"time": time}
    # meter current flows into the block, so -2 nA through the filter's meter is 2 nA into vctrl
    meters = {"low": (-2e-9, 1e-9, 0.0), "middle": (0.5e-9, 0.0, 0.0), "high": (4e-9, -1e-9, 0.0)}
    for level, values in meters.items():
        for block, value in zip(bench.BLOCKS, values):
            columns[f"i(vm_{level}_{block})"] = np.full_like(time, value)
    figures = bench.leakage_figures(columns)
    assert figures["filter_leakage_low_na"] == pytest.approx(2.0)
    assert figures["filter_leakage_high_na"] == pytest.approx(-4.0)
    assert figures["filter_leakage_na"] == pytest.approx(4.0)
    assert figures["pump_leakage_na"] == pytest.approx(1.0)
    assert figures["leakage_na"] == pytest.approx(3.0)


# SUPPLY

def test_decks_start_the_filter_rail_at_vdd():
    assert "Vosc vdd_osc 0 {vdd}" in bench.SUPPLY
    assert ".ic v(vdd_osc)={vdd}" in bench.SUPPLY
