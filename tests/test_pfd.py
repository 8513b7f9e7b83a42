import numpy as np
import pytest

from benches import pfd
from model.measure import MeasureError

PS = 1e-12
ICP = 20e-6
OFFSET = 0.01 * ICP * pfd.PERIOD  # one unit of the sink over a reference period


def linear_table(gain=1.0, offset=OFFSET):
    """A detector whose charge falls by gain x Icp per second of phase error, less the offset."""
    phases = np.arange(-70, 51, 5) * PS
    return phases, -gain * ICP * phases - offset


# LOCK POINT AND SLOPE

def test_lock_point_of_a_linear_table():
    phases, charges = linear_table()
    assert pfd.lock_point(phases, charges) == pytest.approx(-40 * PS, abs=1e-3 * PS)


def test_slope_of_a_linear_table():
    phases, charges = linear_table(gain=0.8)
    lock = pfd.lock_point(phases, charges)
    assert lock == pytest.approx(-50 * PS, abs=1e-3 * PS)
    assert pfd.slope(phases, charges, lock) / ICP == pytest.approx(0.8, rel=1e-6)


def test_slope_reads_only_the_span_around_the_point():
    phases, charges = linear_table()
    charges = np.where(phases < -60 * PS, charges * 3, charges)
    assert pfd.slope(phases, charges, -40 * PS) / ICP == pytest.approx(1.0, rel=1e-6)


def test_swapped_sign_has_no_lock_point():
    phases, charges = linear_table()
    with pytest.raises(MeasureError, match="0 times"):
        pfd.lock_point(phases, -charges)


def test_swapped_sign_gives_a_negative_slope():
    phases, charges = linear_table()
    assert pfd.slope(phases, -charges, -40 * PS) < 0


def test_two_crossings_are_refused():
    phases = np.array([-20, -10, 0, 10, 20]) * PS
    with pytest.raises(MeasureError, match="2 times"):
        pfd.lock_point(phases, [1.0, -1.0, 1.0, -1.0, -2.0])


def test_slope_span_must_lie_in_the_table():
    phases, charges = linear_table()
    with pytest.raises(MeasureError, match="leaves the table"):
        pfd.slope(phases, charges, -67 * PS)


# DEAD ZONE

def test_dead_zone_of_a_flat_middle():
    phases = np.array(pfd.SWEEP_PS) * PS
    charges = -ICP * np.sign(phases) * np.maximum(np.abs(phases) - 10 * PS, 0)
    # half of Icp |e| is first reached at 20 ps on either side
    assert pfd.dead_zone(phases, charges, ICP) / PS == pytest.approx(40, abs=1e-6)


def test_dead_zone_of_an_ideal_detector():
    phases = np.array(pfd.SWEEP_PS) * PS
    assert pfd.dead_zone(phases, -ICP * phases, ICP) == 0


def test_dead_zone_of_unequal_sides_in_both_orders():
    phases = np.array(pfd.SWEEP_PS) * PS
    late = -ICP * np.sign(phases) * np.maximum(np.abs(phases) - np.where(phases > 0, 10, 0) * PS, 0)
    early = -ICP * np.sign(phases) * np.maximum(np.abs(phases) - np.where(phases < 0, 10, 0) * PS, 0)
    assert pfd.dead_zone(phases, late, ICP) / PS == pytest.approx(20, abs=1e-6)
    assert pfd.dead_zone(phases, early, ICP) / PS == pytest.approx(20, abs=1e-6)


def test_inverted_detector_fills_the_sweep():
    phases = np.array(pfd.SWEEP_PS) * PS
    assert pfd.dead_zone(phases, ICP * phases, ICP) / PS == pytest.approx(100)


# CYCLE CHARGES

def test_cycle_charge_of_known_pulses():
    errors = [-40 * PS, 30 * PS]
    stop = pfd.stop_time(errors)
    time = np.arange(0, stop + PS / 2, PS)
    quiet = -0.01 * ICP
    current = np.full_like(time, quiet)
    for cycle, error in enumerate(errors, start=1):
        edge = pfd.FIRST_EDGE + cycle * pfd.CYCLE
        start, end = sorted((edge, edge + error))
        current[(time >= start) & (time < end)] += ICP if error < 0 else -ICP
    charges, found = pfd.cycle_charges(time, current, errors)
    assert found == pytest.approx(quiet, rel=1e-6)
    expected = [ICP * 40 * PS + quiet * pfd.PERIOD, -ICP * 30 * PS + quiet * pfd.PERIOD]
    assert charges == pytest.approx(expected, rel=1e-2)


# INPUTS

def test_missing_charges_fail():
    phases, charges = linear_table()
    with pytest.raises(MeasureError):
        pfd.lock_point(phases, charges[:-1])


def test_garbled_charge_fails():
    phases, charges = linear_table()
    charges = charges.astype(object)
    charges[3] = "0.1f"
    with pytest.raises(MeasureError):
        pfd.lock_point(phases, charges)


def test_nan_charge_fails():
    phases, charges = linear_table()
    charges[4] = np.nan
    with pytest.raises(MeasureError):
        pfd.slope(phases, charges, -40 * PS)


def test_unsorted_phases_fail():
    phases, charges = linear_table()
    with pytest.raises(MeasureError):
        pfd.lock_point(phases[::-1], charges[::-1])


def test_table_without_zero_error_fails():
    phases = np.array([-10, -5, 5, 10]) * PS
    with pytest.raises(MeasureError, match="zero"):
        pfd.dead_zone(phases, -ICP * phases, ICP)


# FIGURES

def found_of(charges_of):
    phases = np.array(sorted(pfd.SWEEP_PS + pfd.LOCK_REGION_PS)) * PS
    return {"phases": phases, "charges": charges_of(phases), "quiet": -0.01 * ICP, "icp_up": ICP,
            "icp_dn": ICP, "overlap": 3 * PS, "overlap_peak": 0.2}


def test_figures_of_a_linear_detector():
    result, missing = pfd.figures(found_of(lambda phases: -ICP * phases - OFFSET))
    assert missing is None
    assert result["lock_point_ps"] == pytest.approx(-40, abs=0.5)
    assert result["slope_pct"] == pytest.approx(100, abs=1)
    assert result["overlap_ps"] == pytest.approx(3)


def test_figures_without_a_crossing_keep_the_overlap():
    result, missing = pfd.figures(found_of(lambda phases: -ICP * np.abs(phases) - OFFSET))
    assert "lock_point_ps" not in result and "slope_pct" not in result
    assert "zero" in missing
    assert result["overlap_ps"] == pytest.approx(3)
    assert result["overlap_peak_mv"] == pytest.approx(200)


# DECKS

def test_bench_decks_hold_every_point_and_the_held_cycles():
    decks = pfd.groups()
    errors = sorted(error for deck in decks for error in deck if abs(error) < pfd.HOLD)
    assert np.allclose(errors, np.array(sorted(pfd.SWEEP_PS + pfd.LOCK_REGION_PS)) * PS)
    assert decks[0][-2:] == [pfd.HOLD, -pfd.HOLD]


def test_calibration_decks_skip_the_dead_zone_points_and_the_holds():
    from model import calibration
    decks = pfd.groups(calibration.DETECTOR_PS, hold=False)
    errors = sorted(error / PS for deck in decks for error in deck)
    assert np.allclose(errors, [-70, -65, -60, -55, -50, -45, -40, -35, -30, -25, -20, -10, 0, 10, 20, 50])
    assert len(decks) == 3 and max(len(deck) for deck in decks) == 6
