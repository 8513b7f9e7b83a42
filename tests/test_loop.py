import re

import numpy as np
import pytest

from benches import loop
from model import measure
from model.measure import MeasureError

PERIOD = loop.REFERENCE_PERIOD


# EDGE COUNTS

def locked_edges(ratio, cycles=12, ring_ratio=None):
    ref = np.arange(1, cycles + 1) * PERIOD
    div = ref + 15e-12
    ring_period = PERIOD / (ring_ratio or ratio)
    ring = np.arange(div[0], div[-1] + PERIOD, ring_period) + ring_period / 3
    return ref, div, ring


def test_counts_right_in_lock():
    right, per_reference, per_divider = loop.counts_right(*locked_edges(20), ratio=20)
    assert right
    assert set(per_reference) == {1} and set(per_divider) == {20}


def test_counts_catch_a_ring_at_half_or_twice_the_rate():
    assert not loop.counts_right(*locked_edges(20, ring_ratio=10), ratio=20)[0]
    assert not loop.counts_right(*locked_edges(20, ring_ratio=40), ratio=20)[0]


def test_counts_catch_a_divider_at_twice_the_rate():
    ref, div, ring = locked_edges(20)
    doubled = np.sort(np.concatenate((div, div + PERIOD / 2)))
    right, per_reference, _ = loop.counts_right(ref, doubled, ring, ratio=20)
    assert not right and 2 in per_reference


def test_counts_need_enough_edges():
    ref, div, ring = locked_edges(20, cycles=5)
    with pytest.raises(MeasureError):
        loop.counts_right(ref, div, ring, ratio=20, cycles=10)


# CORRECTION SIGN

def drifting(step, cycles=10):
    return np.arange(cycles + 1) * PERIOD + step * np.arange(cycles + 1) ** 2


def test_right_correction_pulls_the_leading_run_earlier():
    right, difference = loop.correction(drifting(-0.5e-12), drifting(+0.5e-12), 0.378, 0.379)
    assert right
    assert difference[-1] == pytest.approx(-100e-12)


def test_swapped_runs_give_the_wrong_sign():
    assert not loop.correction(drifting(+0.5e-12), drifting(-0.5e-12), 0.379, 0.378)[0]


def test_vctrl_moving_the_wrong_way_fails_the_sign():
    assert not loop.correction(drifting(-0.5e-12), drifting(+0.5e-12), 0.380, 0.379)[0]


def test_correction_pairs_nearest_edges_when_one_run_has_an_extra_one():
    lead, lag = drifting(-0.5e-12), drifting(+0.5e-12)
    right, difference = loop.correction(lead, np.concatenate(([lag[0] - PERIOD], lag)), 0.378, 0.379)
    assert right
    assert difference[-1] == pytest.approx(-100e-12)


def rippled(mean, spike_at):
    """vctrl over two reference periods: a level with one pump pulse's 40 mV spike through R."""
    time = np.linspace(0, 2 * PERIOD, 8001)
    value = np.full_like(time, mean)
    value[(time > spike_at) & (time < spike_at + 50e-12)] += 0.04
    return {"time": time, "v(xtop.vctrl)": value}


def test_last_cycle_mean_of_a_level_with_a_spike():
    wave = rippled(0.400, 1.5 * PERIOD)
    assert loop.last_cycle_mean(wave, "v(xtop.vctrl)") == pytest.approx(0.400 + 0.04 * 50e-12 / PERIOD, rel=1e-4)


def test_last_cycle_mean_orders_runs_that_the_last_point_does_not():
    # The leading run ends on a spike, the lagging one between spikes, as at ff_cold.
    lead, lag = rippled(0.3990, 2 * PERIOD - 20e-12), rippled(0.3996, 1.5 * PERIOD)
    assert lead["v(xtop.vctrl)"][-1] > lag["v(xtop.vctrl)"][-1]
    assert loop.last_cycle_mean(lead, "v(xtop.vctrl)") < loop.last_cycle_mean(lag, "v(xtop.vctrl)")
    assert loop.last_cycle_mean(lag, "v(xtop.vctrl)") > loop.last_cycle_mean(lead, "v(xtop.vctrl)")


def test_last_cycle_mean_refuses_a_short_or_garbled_record():
    wave = rippled(0.4, 1.5 * PERIOD)
    with pytest.raises(MeasureError):
        loop.last_cycle_mean({"time": wave["time"][:100], "v(xtop.vctrl)": wave["v(xtop.vctrl)"][:100]},
                             "v(xtop.vctrl)")
    wave["v(xtop.vctrl)"][-5] = np.nan
    with pytest.raises(MeasureError):
        loop.last_cycle_mean(wave, "v(xtop.vctrl)")


def test_correction_needs_shared_edges():
    with pytest.raises(MeasureError):
        loop.correction(np.array([1e-9]), np.array([1e-9]), 0.3, 0.4)


# CONTROL CODES

def test_code_bits_are_least_significant_first():
    assert loop.bits(16, 5, "icp_code") == {"icp_code0": 0, "icp_code1": 0, "icp_code2": 0, "icp_code3": 0,
                                           "icp_code4": 1}
    assert loop.bits(20, 5, "ratio")["ratio2"] == 1 and loop.bits(20, 5, "ratio")["ratio4"] == 1


# SETTLED DETECTION

STEADY = 84e-6      # vctrl bound at tt: 10 ps x 5 GHz / (14.9 GHz/V x 40 ns)


def settled(errors, counts, vctrl=None, **options):
    """first_settled with vctrl held still unless given."""
    if vctrl is None:
        vctrl = np.full(len(errors), 0.38)
    return loop.first_settled(errors, counts, vctrl, STEADY, **options)


def decaying(offset=40e-12, start=400e-12, cycles=60, constant=6.0):
    """Phase errors falling from start to a lock point at offset, one divider edge a cycle."""
    errors = offset + (start - offset) * np.exp(-np.arange(cycles) / constant)
    return errors, np.ones(cycles, int)


def expected_start(errors, spread=10e-12, drift=2.5e-12, trend=5e-12):
    """The first window by the rule written out: spread, mean against each of the two tens of cycles before,
    and trend."""
    for start in range(20, len(errors) - 9):
        window = errors[start:start + 10]
        first, second = errors[start - 20:start - 10], errors[start - 10:start]
        slope = np.polyfit(np.arange(10), window, 1)[0]
        if (np.ptp(window) <= spread and abs(window.mean() - first.mean()) <= drift
                and abs(window.mean() - second.mean()) <= drift and abs(10 * slope) <= trend):
            return start
    return None


def test_settled_from_the_first_window_by_spread_and_drift():
    errors, counts = decaying()
    start = settled(errors, counts)
    assert start == expected_start(errors) is not None
    assert start > 10


def test_a_slow_tail_settles_by_its_drift_not_by_its_spread():
    # The ss_hot tail of the landing CI, fitted: -256 ps decaying with 30 cycles to a lock point at -66 ps.
    errors = -66.4e-12 - 256.5e-12 * np.exp(-np.arange(200) / 29.7)
    counts = np.ones(200, int)
    by_spread = next(k for k in range(10, 191) if np.ptp(errors[k:k + 10]) <= 10e-12)
    start = settled(errors, counts)
    assert start == expected_start(errors)
    assert start > by_spread + 20
    assert abs(np.mean(errors[start:start + 10]) + 66.4e-12) < 3e-12
    assert abs(np.mean(errors[by_spread:by_spread + 10]) + 66.4e-12) > 25e-12


def test_settling_is_judged_by_spread_not_by_nearness_to_zero():
    errors = np.full(32, 70e-12) + np.array([-4e-12, 4e-12] * 16)
    assert settled(errors, np.ones(32, int)) == 20


def test_the_first_window_needs_twenty_cycles_before_it():
    errors = np.concatenate(([300e-12], np.full(29, 40e-12)))
    assert settled(errors, np.ones(30, int)) is None
    assert settled(np.append(errors, 40e-12), np.ones(31, int)) == 21


def test_one_outlier_breaks_the_window_first_or_last():
    quiet = np.full(30, 40e-12)
    for index in (20, 29):
        errors = quiet.copy()
        errors[index] = 55e-12
        assert settled(errors, np.ones(30, int)) is None
    assert settled(np.full(30, 40e-12) + np.array([0, 10e-12] * 15), np.ones(30, int)) == 20


def test_drift_at_the_bound_in_both_orders():
    for sign in (1, -1):
        for step, expected in ((2.4e-12, 20), (2.6e-12, None)):
            errors = np.concatenate((np.full(20, 50e-12), np.full(10, 50e-12 + sign * step)))
            assert settled(errors, np.ones(30, int)) == expected


def test_drift_against_the_earlier_ten_at_the_bound_in_both_orders():
    # The ten next before the window match it; the ten before those differ by the step.
    for sign in (1, -1):
        for step, expected in ((2.4e-12, 20), (2.6e-12, None)):
            errors = np.concatenate((np.full(10, 50e-12 + sign * step), np.full(20, 50e-12)))
            assert settled(errors, np.ones(30, int)) == expected


def test_a_cycle_without_one_divider_edge_breaks_both_windows():
    errors, counts = np.full(50, 40e-12), np.ones(50, int)
    counts[12] = 2
    assert settled(errors, counts) == 33
    counts[12] = 0
    assert settled(errors, counts) == 33
    counts[40] = 0
    assert settled(errors, counts) is None


def test_vctrl_bound_of_the_tt_loop():
    assert loop.vctrl_tolerance(-14.86e9, 5e9) == pytest.approx(84.1e-6, rel=1e-3)
    assert loop.vctrl_tolerance(14.86e9, 5e9) == loop.vctrl_tolerance(-14.86e9, 5e9)
    assert loop.vctrl_tolerance(-2 * 14.86e9, 5e9) == pytest.approx(42.05e-6, rel=1e-3)


def test_vctrl_bound_refuses_no_gain():
    for kvco in (0.0, float("nan")):
        with pytest.raises(MeasureError):
            loop.vctrl_tolerance(kvco, 5e9)


def test_phase_at_its_turning_point_with_vctrl_moving_is_not_settled():
    # Shaped on the tt run of a landing CI, where the phase error turned near +14 ps while vctrl still fell
    # about 0.3 mV over ten cycles on its way to the lock point. The turn here is a quarter as sharp, so that
    # the phase tests alone pass and vctrl's span is what refuses the window.
    errors = 14e-12 + 0.005e-12 * (np.arange(40) - 25) ** 2
    falling = 0.3805 - 30e-6 * np.arange(40)
    assert np.ptp(errors[20:30]) <= 10e-12
    assert settled(errors, np.ones(40, int), falling) is None
    assert settled(errors, np.ones(40, int), np.full(40, 0.3805)) is not None


def test_phase_at_its_turning_point_is_not_settled_by_its_mean():
    # The ff_cold run of a clean-clone CI with the level-corrected pump, cycles 55 to 84: the phase error
    # turned near -17 ps on its way to a lock point near -51 ps, with vctrl within its bound, so the window
    # from cycle 71 matched the mean of the ten before it and its trend was 10 ps.
    errors = 1e-12 * np.array([
        -61.36, -54.41, -47.29, -41.60, -36.57, -32.11, -28.87, -25.80, -22.95, -21.30,
        -19.86, -18.47, -17.53, -16.96, -16.75, -16.91, -17.37, -17.98, -18.85, -19.85,
        -20.80, -21.64, -22.59, -24.27, -25.64, -26.63, -28.36, -30.23, -31.37, -32.93])
    counts = np.ones(len(errors), int)
    by_mean = [k for k in range(10, 21) if np.ptp(errors[k:k + 10]) <= 10e-12
               and abs(errors[k:k + 10].mean() - errors[k - 10:k].mean()) <= 2.5e-12]
    assert 16 in by_mean
    assert settled(errors, counts) is None
    assert expected_start(errors) is None


def test_a_shallow_turning_point_is_not_settled_against_one_ten_alone():
    # The ff_cold run of a clean-clone CI on the six-bit pump, cycles 47 to 79: the phase error turned near
    # -42.8 ps on its way to a lock point near -55 ps. Against the ten cycles before it alone, the window
    # from cycle 67 (here 20) passed every test and read -44.3 ps.
    errors = 1e-12 * np.array([
        -102.14, -94.13, -86.81, -80.54, -74.52, -69.38, -65.00, -61.28, -57.64, -54.41,
        -51.78, -49.84, -47.83, -46.60, -45.59, -44.49, -43.74, -43.25, -42.96, -42.82,
        -42.81, -42.91, -43.11, -43.42, -43.82, -44.31, -44.92, -45.51, -46.01, -46.46,
        -46.87, -47.31, -47.81])
    counts = np.ones(len(errors), int)
    assert settled(errors, counts, held=1) == 20
    assert settled(errors, counts) is None
    assert expected_start(errors) is None


def test_held_windows_must_be_at_least_one():
    with pytest.raises(MeasureError):
        settled(np.full(30, 40e-12), np.ones(30, int), held=0)


def test_trend_at_the_bound_in_both_orders():
    for sign in (1, -1):
        for slope, expected in ((0.49e-12, 20), (0.51e-12, None)):
            window = 50e-12 + sign * slope * (np.arange(10) - 4.5)
            errors = np.concatenate((np.full(20, 50e-12), window))
            assert settled(errors, np.ones(30, int)) == expected


def test_trend_known_answers():
    assert loop.trend(2.0 * np.arange(5) + 1.0) == pytest.approx(2.0)
    assert loop.trend(np.array([3.0, 1.0])) == pytest.approx(-2.0)
    assert loop.trend(np.array([7.0])) == 0.0
    with pytest.raises(MeasureError):
        loop.trend(np.array([1.0, np.nan]))


def test_vctrl_span_at_the_bound_in_both_orders():
    errors = np.full(30, 56e-12)
    for ramp in (np.linspace(0, 1, 10), np.linspace(1, 0, 10)):
        for scale, expected in ((1.0, 20), (1.1, None)):
            vctrl = np.concatenate((np.full(20, 0.38), 0.38 + scale * STEADY * ramp))
            assert settled(errors, np.ones(30, int), vctrl) == expected


def test_cycle_means_of_a_known_wave():
    ref = 8e-9 + PERIOD * np.arange(1, 4)
    time = np.linspace(0, 30e-9, 30001)
    value = 0.3 + 0.01 * (time > ref[1] + PERIOD / 2) + 0.005 * np.sin(2 * np.pi * time / PERIOD)
    means = loop.cycle_means(time, value, ref)
    assert means == pytest.approx([0.3, 0.3, 0.31], abs=1e-5)


def test_settled_detection_refuses_garbled_input():
    with pytest.raises(MeasureError):
        settled(np.full(20, 40e-12), np.ones(19, int))
    with pytest.raises(MeasureError):
        settled(np.array([40e-12] * 19 + [np.nan]), np.ones(20, int))
    with pytest.raises(MeasureError):
        settled(["40p"] * 20, np.ones(20, int))
    with pytest.raises(MeasureError):
        settled(np.full(20, 40e-12), np.ones(20, int), tolerance=-1e-12)
    with pytest.raises(MeasureError):
        settled(np.full(20, 40e-12), np.ones(20, int), drift=-1e-12)
    with pytest.raises(MeasureError):
        settled(np.full(20, 40e-12), np.ones(20, int), trend_limit=-1e-12)
    with pytest.raises(MeasureError):
        settled(np.full(20, 40e-12), np.ones(20, int), np.full(19, 0.38))
    with pytest.raises(MeasureError):
        settled(np.full(20, 40e-12), np.ones(20, int), np.array([0.38] * 19 + [np.nan]))


# READINGS AND CAP

def test_reading_goes_on_by_a_segment_until_the_cap():
    assert loop.next_reading(None, 40, cap=250, segment=5) == 45
    assert loop.next_reading(None, 248, cap=250, segment=5) == 250
    assert loop.next_reading(None, 250, cap=250, segment=5) is None
    assert loop.next_reading(None, 251, cap=250, segment=5) is None


def test_reading_stops_once_settled():
    assert loop.next_reading(3, 40, cap=250, segment=5) is None
    assert loop.next_reading(0, 10, cap=250, segment=5) is None


def test_reading_refuses_garbled_counts():
    with pytest.raises(MeasureError):
        loop.next_reading(None, -1)
    with pytest.raises(MeasureError):
        loop.next_reading(None, 10, segment=0)


def test_capped_run_reports_its_last_ten_cycles():
    errors = np.linspace(500e-12, 100e-12, 30)
    outcome = loop.Settling("settling_10ps", errors, np.ones(30, int), None, "", 10e-12, 1.0)
    assert outcome.mean == pytest.approx(np.mean(errors[-10:]))
    settled = loop.Settling("settling_10ps", errors, np.ones(30, int), 5, "", 10e-12, 1.0)
    assert settled.mean == pytest.approx(np.mean(errors[5:15]))
    assert settled.spread == pytest.approx(errors[5] - errors[14])


# CYCLE ERRORS

def test_cycle_errors_of_a_lagging_divider():
    ref = np.arange(1, 13) * PERIOD
    errors, counts = loop.cycle_errors(ref, ref + 40e-12, end=ref[-1] + PERIOD / 2)
    assert errors == pytest.approx(np.full(12, 40e-12))
    assert set(counts) == {1}


def test_cycle_errors_of_a_leading_divider_are_negative():
    ref = np.arange(1, 13) * PERIOD
    errors, _ = loop.cycle_errors(ref, ref - 25e-12, end=ref[-1] + PERIOD)
    assert errors == pytest.approx(np.full(12, -25e-12))


def test_cycle_errors_leave_out_a_cycle_the_record_cuts():
    ref = np.arange(1, 13) * PERIOD
    errors, counts = loop.cycle_errors(ref, ref + 40e-12, end=ref[-1] + PERIOD / 4)
    assert len(errors) == len(counts) == 11


def test_cycle_errors_count_a_missing_and_a_doubled_divider_edge():
    ref = np.arange(1, 13) * PERIOD
    div = np.delete(ref + 40e-12, 3)
    div = np.sort(np.append(div, ref[6] + PERIOD / 4))
    _, counts = loop.cycle_errors(ref, div, end=ref[-1] + PERIOD)
    assert counts[3] == 0 and counts[6] == 2 and counts.sum() == 12


def test_cycle_errors_refuse_garbled_edges():
    ref = np.arange(1, 13) * PERIOD
    with pytest.raises(MeasureError):
        loop.cycle_errors(ref, np.array([]), end=ref[-1])
    with pytest.raises(MeasureError):
        loop.cycle_errors(ref[::-1], ref, end=ref[-1])


# PICKS

def calibration(band=8, icp_code=11, tap=2, **extra):
    return {"picks": {20: {"band": band, "icp_code": icp_code, "tap": tap, "vctrl": 0.31}}, **extra}


def test_pick_reads_the_calibration():
    pick = loop.pick_of(calibration(), 20)
    assert (pick.band, pick.icp_code, pick.tap, pick.lock_phase) == (8, 11, 2, None)


def test_pick_takes_the_lock_point_from_the_detector_table_at_its_code():
    phases = [-60e-12, -20e-12, 0.0, 20e-12, 60e-12, 100e-12]
    params = {"pfd_phase": phases, "icp_code": [1e-5] * 64}
    for code, lock in ((0, 40e-12), (32, 0.0), (63, -20e-12)):
        params[f"pfd_charge_code{code}"] = [-2e-16 * (phase - lock) / 20e-12 for phase in phases]
    # code 16 lies halfway between the tables at 0 and 32
    pick = loop.pick_of(calibration(icp_code=16, params=params), 20)
    assert pick.lock_phase == pytest.approx(20e-12, abs=0.5e-12)
    assert loop.pick_of(calibration(icp_code=63, params=params), 20).lock_phase == pytest.approx(-20e-12, abs=0.5e-12)


def test_pick_refuses_a_missing_ratio_or_a_code_out_of_range():
    with pytest.raises(Exception, match="no whole pick"):
        loop.pick_of(calibration(), 10)
    with pytest.raises(Exception, match="no whole pick"):
        loop.pick_of({"picks": {20: {"band": 8, "tap": 2}}}, 20)
    with pytest.raises(Exception, match="not codes"):
        loop.pick_of(calibration(band=9), 20)
    with pytest.raises(Exception, match="not codes"):
        loop.pick_of(calibration(icp_code=64), 20)


def test_band_rows_only_when_every_point_was_measured():
    rows = [{"band": 8, "vctrl": 0.25 + 0.025 * k, "frequency": 6e9 - 1e8 * k, "measured": True} for k in range(9)]
    assert loop.band_rows({"table": rows}, 8) == rows
    assert loop.band_rows({"table": rows}, 7) is None
    rows[4] = {**rows[4], "measured": False}
    assert loop.band_rows({"table": rows}, 8) is None


# WHOLE-DECK START

def test_leading_reference_comes_earlier_than_the_divider():
    edge = 10 * PERIOD + 1.0e-9
    lead = loop.reference_delay(edge, 40e-12, 40e-12)
    lag = loop.reference_delay(edge, 40e-12, -40e-12)
    assert (edge - lead) % PERIOD == pytest.approx(80e-12)
    assert lag == pytest.approx(edge % PERIOD)
    assert lag - lead == pytest.approx(80e-12)


# FITTED OSCILLATOR

def ring_rows(frequencies, band=8):
    voltages = np.linspace(0.25, 0.465, len(frequencies))
    return [{"band": band, "vctrl": voltage, "frequency": frequency} for voltage, frequency in zip(voltages, frequencies)]


def test_polynomial_follows_a_falling_ring_curve_in_either_order():
    frequencies = [5.8475e9, 5.5985e9, 5.1808e9, 4.606e9, 4.0321e9, 3.5946e9, 3.2683e9, 3.0126e9, 2.8017e9]
    for rows in (ring_rows(frequencies), ring_rows(frequencies)[::-1]):
        coefficients, residual = loop.polynomial(rows, 8)
        assert len(coefficients) == 7
        assert residual < 0.003


def test_polynomial_of_a_straight_line_is_exact():
    coefficients, residual = loop.polynomial(ring_rows(list(np.linspace(6e9, 3e9, 9))), 8)
    assert residual < 1e-9
    assert np.polyval(coefficients, 0.3575) == pytest.approx(4.5e9)


def test_polynomial_refuses_a_rising_curve():
    with pytest.raises(Exception, match="monotonically"):
        loop.polynomial(ring_rows(list(np.linspace(3e9, 6e9, 9))), 8)


def test_behavioural_frequency_is_the_polynomial():
    text = loop.behavioural_feedback(np.array([2.0, -3.0, 5.0]), 0.25, 0.465, 20)
    expression = text.splitlines()[0].split("I = ", 1)[1]
    x = 0.3
    value = eval(expression.replace("min(max(v(vctrl), 0.250000), 0.465000)", str(x)))
    assert value == pytest.approx(1e-9 * (2 * x * x - 3 * x + 5) / 20)


# NGSPICE SESSION

@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


RC_DECK = "V1 in 0 pulse(0 1 1n 10p 10p 2n 4n)\nR1 in out 1k\nC1 out 0 1p"


def last_time(session):
    text = session.command("print time[length(time)-1]")
    return float(re.search(r"=\s*(\S+)", text)[1])


def test_session_pauses_and_resumes_one_transient(bench_folder):
    with loop.Session("pipe", "pipe test", RC_DECK) as session:
        session.command("stop when time > 20n")
        session.command("tran 1p 100n 0 10p")
        assert last_time(session) == pytest.approx(20e-9, rel=1e-3)
        session.command("delete all")
        session.command("stop when time > 40n")
        session.command("resume")
        assert last_time(session) == pytest.approx(40e-9, rel=1e-3)
    assert "pause requested" in (bench_folder / "pipe.log").read_text()


def test_session_raises_on_an_ngspice_error(bench_folder):
    with pytest.raises(Exception, match="no such command"):
        with loop.Session("pipe", "pipe test", RC_DECK) as session:
            session.command("nonsense 1 2 3")


def test_session_reference_steps_forty_picoseconds_earlier(bench_folder):
    sources = "\n".join(line for line in loop.reference(2e-9, stepped=True).splitlines()
                        if not line.startswith("Xdrv"))
    deck = f".param vdd=0.7\n{sources}\nRload src_ref 0 1k"
    with loop.Session("reference", "stepped reference", deck) as session:
        session.command("stop when time > 7e-9")
        session.command("tran 1p 20n 0 5p")
        session.command("alter vstep_sel dc=1")
        session.command("delete all")
        session.command("resume")
        session.command("wrdata reference.dat v(src_ref)")
    data = np.loadtxt(bench_folder / "reference.dat")
    rises = measure_rises(data[:, 0], data[:, 1], 0.35)
    assert rises[:2] == pytest.approx([2e-9 + 10e-12, 6e-9 + 10e-12], abs=0.5e-12)
    assert rises[2:4] == pytest.approx([10e-9 - 30e-12, 14e-9 - 30e-12], abs=0.5e-12)


def measure_rises(time, value, level):
    return list(measure.crossings(time, value, level, "rise"))


def test_behavioural_divider_takes_the_new_ratio_from_its_switch_edge(bench_folder):
    ratio = "(v(phase) >= 3 ? 20 : 19)"
    lines = loop.behavioural_feedback(np.array([0.0, 5e9]), 0.25, 0.465, ratio).splitlines()[:2]
    deck = "\n".join(["Vctrl vctrl 0 0.3", *lines, ".ic v(phase)=0"])
    with loop.Session("divider", "ratio switch", deck) as session:
        session.command("tran 1p 30n 0 5p")
        session.command("wrdata divider.dat v(phase)")
    data = np.loadtxt(bench_folder / "divider.dat")
    switch = 3 * 19 / 5e9
    assert np.interp(switch / 2, data[:, 0], data[:, 1]) == pytest.approx(1.5, abs=1e-3)
    assert data[-1, 1] == pytest.approx(3 + (data[-1, 0] - switch) * 5e9 / 20, abs=2e-3)


# LOCKED RUNS

def whole_text(**options):
    pick = loop.Pick(7, 12, 2)
    return loop.whole_deck(pick, 0.38, 1e-9, 20e-9, 60e-9, **options)


def test_whole_deck_drivers_sit_on_their_own_supply():
    text = whole_text()
    drivers = [line for line in text.splitlines() if line.startswith("Xdrv")]
    assert drivers and all(line.split()[1] == "vdd_drv" for line in drivers)
    assert "Vdrv vdd_drv 0 {vdd}" in text
    assert re.search(r"^Xtop vdd vdd_osc 0 ref ", text, re.MULTILINE)
    assert "i(vdd) i(vosc)" in text


def test_whole_deck_starts_vctrl_the_kick_below_c1_and_the_zero_node():
    initial = next(line for line in whole_text(kick=12e-3).splitlines() if line.startswith(".ic ")).split()
    assert {"v(xtop.vctrl)=0.368000", "v(xtop.xfilt.zero)=0.380000", "v(xtop.xfilt.c1top)=0.380000"} <= set(initial)
    initial = next(line for line in whole_text().splitlines() if line.startswith(".ic ")).split()
    assert {"v(xtop.vctrl)=0.380000", "v(xtop.xfilt.zero)=0.380000", "v(xtop.xfilt.c1top)=0.380000"} <= set(initial)


def shared_charge(voltage, kick, true_kick, left):
    """vctrl and C1 after the ring lifts vctrl by true_kick from voltage less kick, with `left` of vctrl's
    step above the shared level not yet through R."""
    charge = true_kick - kick
    level = voltage + charge / (1 + loop.C1_OVER_C2)
    return level + left, level - left / loop.C1_OVER_C2


def test_start_kick_from_a_settled_and_an_unsettled_end():
    for left in (0.0, 1e-3):
        vctrl_end, c1_end = shared_charge(0.38, 0.0, 12.5e-3, left)
        assert loop.start_kick(0.38, 0.0, vctrl_end, c1_end) == pytest.approx(12.5e-3, abs=1e-9)


def test_start_kick_from_a_start_that_overshot_or_fell_short():
    for guess in (20e-3, 5e-3):
        vctrl_end, c1_end = shared_charge(0.38, guess, 12.5e-3, 0.5e-3)
        assert loop.start_kick(0.38, guess, vctrl_end, c1_end) == pytest.approx(12.5e-3, abs=1e-9)


def test_start_kick_of_a_still_start_is_the_kick_it_had():
    assert loop.start_kick(0.38, 12.5e-3, 0.38, 0.38) == pytest.approx(12.5e-3, abs=1e-12)


def test_start_kick_refuses_a_garbled_level():
    with pytest.raises(MeasureError):
        loop.start_kick(0.38, 0.0, np.nan, 0.38)


def test_relaxation_of_a_ring_speeding_up_and_slowing_down():
    count = np.arange(71)
    for sign in (1, -1):
        periods = 200e-12 * (1 - sign * 1e-3 * (count[:-1] >= 35))
        edges = np.concatenate(([0.0], np.cumsum(periods)))
        assert loop.relaxation(edges) == pytest.approx(sign * 1e-3, rel=0.01)


def test_relaxation_of_a_steady_ring_is_zero():
    assert loop.relaxation(np.arange(70) * 200e-12) == pytest.approx(0.0, abs=1e-12)


def test_relaxation_refuses_too_few_or_garbled_edges():
    with pytest.raises(MeasureError):
        loop.relaxation(np.arange(4) * 200e-12)
    with pytest.raises(MeasureError):
        loop.relaxation([0.0, 2e-10, np.nan, 6e-10, 8e-10, 1e-9])


def test_whole_deck_starts_the_filter_rail_at_vdd():
    initial = next(line for line in whole_text().splitlines() if line.startswith(".ic "))
    assert "v(vdd_osc)={vdd}" in initial.split()
    assert "Vosc vdd_osc 0 {vdd}" in whole_text()


@pytest.mark.parametrize("deck", ["settling", "ratio_step"])
def test_settling_decks_drive_the_filter_rail(deck):
    pick, coefficients = loop.Pick(7, 12, 2), np.array([0.0, 5e9])
    if deck == "settling":
        text = loop.settling_deck(pick, coefficients, 0.25, 0.465, 0.05)
    else:
        text = loop.ratio_step_deck(pick, coefficients, 0.25, 0.465, 0.38, -55e-12, 10e-12, "step")
    assert re.search(r"^xfilt vdd vdd_osc 0 vctrl ", text, re.MULTILINE)
    assert len(re.findall(r"^Vosc vdd_osc 0 \{vdd\}$", text, re.MULTILINE)) == 1


def test_ratio_step_changes_only_the_bits_that_differ():
    text = whole_text(ratio=19, ratio_after=20)
    stepped = set(re.findall(r"^Vsrc_(\w+) \S+ 0 pwl", text, re.MULTILINE))
    static = dict(re.findall(r"^Vsrc_(ratio\d) \S+ 0 (\S+)$", text, re.MULTILINE))
    assert stepped == {"pump_en", "ratio0", "ratio1", "ratio2"}
    assert static == {"ratio3": "{vdd}", "ratio4": "0"}
    assert re.search(r"^Vsrc_ratio0 \S+ 0 pwl\(0 0 2\.000000e-08 0 ", text, re.MULTILINE)
    assert re.search(r"^Vsrc_ratio2 \S+ 0 pwl\(0 \{vdd\} 2\.000000e-08 \{vdd\} ", text, re.MULTILINE)


def test_pick_falls_back_to_the_logic_sweep():
    sweep = {"picks": {10: {"band": 4, "icp_code": 20, "tap": 1, "vctrl": 0.3, "fail": 0},
                       11: {"band": 4, "icp_code": 20, "tap": 1, "vctrl": 0.3, "fail": 1}}}
    pick = loop.pick_of(calibration(sweep=sweep), 10)
    assert (pick.band, pick.icp_code, pick.tap) == (4, 20, 1)
    assert loop.pick_of(calibration(sweep=sweep), 20).band == 8
    with pytest.raises(Exception, match="no whole pick"):
        loop.pick_of(calibration(sweep=sweep), 11)


def test_polynomial_vctrl_of_a_falling_line():
    coefficients = np.polyfit([0.25, 0.5], [6e9, 3e9], 1)
    assert loop.polynomial_vctrl(coefficients, 0.25, 0.5, 4.75e9) == pytest.approx(0.25 + 1.25 / 12, abs=1e-6)
    with pytest.raises(Exception, match="does not reach"):
        loop.polynomial_vctrl(coefficients, 0.25, 0.5, 7e9)


def supply_wave(ring, rest, cycles=12):
    time = np.linspace(0, cycles * PERIOD, 2001)
    return {"time": time, "i(vosc)": np.full_like(time, -ring), "i(vdd)": np.full_like(time, -rest)}


def test_power_at_twenty_is_the_mean_of_lead_and_lag_in_either_order():
    for first, second in ((4e-3, 6e-3), (6e-3, 4e-3)):
        results = {"lead": (None, supply_wave(first, 2e-3)), "lag": (None, supply_wave(second, 3e-3))}
        ring, rest = loop.lead_power(results, PERIOD, 0.7)
        assert ring == pytest.approx(0.7 * 5e-3)
        assert rest == pytest.approx(0.7 * 2.5e-3)


def test_power_refuses_a_run_too_short():
    results = {"lead": (None, supply_wave(4e-3, 2e-3, cycles=5)), "lag": (None, supply_wave(4e-3, 2e-3))}
    with pytest.raises(MeasureError):
        loop.lead_power(results, PERIOD, 0.7)


def free_run_with_reference(lag, jitter=0.0):
    time = np.linspace(0, 6 * PERIOD, 60001)
    rises = PERIOD / 2 + np.arange(6) * PERIOD + lag + jitter * np.arange(6)
    ref = np.zeros_like(time)
    for rise in rises:
        ref += 0.7 * ((time >= rise) & (time < rise + PERIOD / 2))
    return loop.FreeRun(loop.Pick(7, 12, 2), 20, 0.38, {"time": time, "v(ref)": ref}, "", "whole_free0")


def test_reference_lag_of_the_drivers():
    assert loop.reference_lag(free_run_with_reference(34e-12), 0.7) == pytest.approx(34e-12, abs=0.2e-12)


def test_reference_lag_refuses_edges_that_wander():
    with pytest.raises(Exception, match="do not follow"):
        loop.reference_lag(free_run_with_reference(34e-12, jitter=3e-12), 0.7)
