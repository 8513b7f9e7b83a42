import numpy as np
import pytest

from benches import pfd
from model.measure import MeasureError
from model.spice import SimulationError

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
    from benches import calibration
    decks = pfd.groups(calibration.DETECTOR_PS, hold=False)
    errors = sorted(error / PS for deck in decks for error in deck)
    assert np.allclose(errors, [-100, -95, -90, -85, -80, -75, -70, -65, -60, -55, -50, -45, -40, -20, -10, 0, 10, 20, 50])
    assert len(decks) == 3 and max(len(deck) for deck in decks) == 7


# CODES

def test_worst_slope_is_the_one_nearest_an_edge_in_both_orders():
    assert pfd.worst_slope({0: 80.0, 32: 90.0, 63: 98.0}) == (63, 98.0)
    assert pfd.worst_slope({0: 98.0, 32: 90.0, 63: 80.0}) == (0, 98.0)
    assert pfd.worst_slope({0: 77.0, 32: 90.0, 63: 98.0}) == (0, 77.0)


def test_worst_slope_outside_the_range_wins_in_both_orders():
    assert pfd.worst_slope({0: 74.0, 63: 101.5}) == (63, 101.5)
    assert pfd.worst_slope({0: 101.5, 63: 74.0}) == (0, 101.5)
    assert pfd.worst_slope({0: 99.0, 63: 100.2}) == (63, 100.2)
    assert pfd.worst_slope({0: 100.2, 63: 99.0}) == (0, 100.2)


def test_worst_slope_of_nothing_fails():
    with pytest.raises(MeasureError):
        pfd.worst_slope({})


def coded_result(slope, lock, overlap, dead):
    return {"slope_pct": slope, "lock_point_ps": lock, "overlap_ps": overlap, "dead_zone_ps": dead}


def test_combined_takes_the_worst_of_each_code_in_both_orders():
    results = {0: (coded_result(82.0, -80.0, 0.0, 70.0), None), 32: (coded_result(95.0, -60.0, 2.0, 45.0), None),
               63: (coded_result(99.5, -50.0, 0.0, 30.0), None)}
    for order in (results, dict(reversed(list(results.items())))):
        shown, notes = pfd.combined(order)
        assert notes == []
        assert shown["slope_pct"] == 99.5 and shown["slope_worst_code"] == 63
        assert shown["overlap_ps"] == 2.0 and shown["dead_zone_ps"] == 70.0
        assert shown["lock_point_ps"] == -80.0
        assert shown["slope_code0_pct"] == 82.0 and shown["lock_point_code32_ps"] == -60.0


def test_combined_leaves_out_the_slope_when_one_code_has_no_lock_point():
    missing = {"overlap_ps": 0.0, "dead_zone_ps": 90.0}
    results = {0: (missing, "no lock point or slope: the charge falls through zero 0 times"),
               32: (coded_result(95.0, -60.0, 0.0, 45.0), None)}
    shown, notes = pfd.combined(results)
    assert "slope_pct" not in shown and "lock_point_ps" not in shown
    assert shown["dead_zone_ps"] == 90.0
    assert notes and notes[0].startswith("code 0")


def test_a_lock_point_past_the_grid_is_not_found():
    # the charge is still positive at the grid's most negative phase error
    phases = np.array(sorted(pfd.SWEEP_PS + pfd.LOCK_REGION_PS)) * PS
    charges = -ICP * (phases - (min(pfd.LOCK_REGION_PS) - 5) * PS)
    with pytest.raises(MeasureError, match="0 times"):
        pfd.lock_point(phases, charges)


def test_grid_holds_the_slope_span_around_the_lock_points_met():
    # lock points from -90.3 ps (code 0, ss devices at -40 C) to -50.1 ps (code 63, ss with passives at 0.8)
    grid = sorted(pfd.SWEEP_PS + pfd.LOCK_REGION_PS)
    assert grid[0] <= -90.3 - 5 and all(step <= 5 for step in np.diff([p for p in grid if p <= -40]))


# OPERATING POINT

def test_node_voltages_skip_branches_and_internal_nodes():
    text = "div = 1.13e-07\nn.xbias.nbase01#di = 6.48e-01\nvsup#branch = -2.1e-05\nxbias.master = 4.5e-01\n"
    assert pfd.node_voltages(text) == {"div": pytest.approx(1.13e-07), "xbias.master": pytest.approx(0.45)}
    assert pfd.nodesets({"xbias.master": 0.45}) == [".nodeset v(xbias.master)=0.45"]


@pytest.mark.parametrize("text", ["", "no. of data rows : 1\n", "div = nan\n", "div = 0.7v0\n"])
def test_a_garbled_operating_point_fails(text):
    with pytest.raises(SimulationError):
        pfd.node_voltages(text)


def test_the_start_keeps_the_deck_but_its_shunt():
    _, start = pfd.deck([0.0], 32, pfd.START_SHUNT)
    _, body = pfd.deck([0.0], 32)
    assert [line for line in start if "rshunt" not in line] == [line for line in body if "rshunt" not in line]
    assert ".options rshunt=1e+10 itl1=2000" in start and ".options rshunt=1e+12 itl1=2000" in body


def test_code_bits_reach_the_bias():
    lines = pfd.drivers(63)
    assert sum("high_in icp_code" in line for line in lines) == 6
    assert sum("high_in icp_code" in line for line in pfd.drivers(32)) == 1


# LOCK STATES

def linear_charges(lock, gain=0.9, asked=None):
    """charges_at for a detector whose charge falls by gain x Icp a second through zero at lock."""
    def charges_at(phases):
        if asked is not None:
            asked.append(list(phases))
        return [-gain * ICP * (phase - lock) for phase in phases]
    return charges_at


def test_state_grid_lies_on_the_lattice_around_the_guess():
    assert pfd.state_grid(-73.4 * PS) == [-9, -8, -7, -6]
    assert pfd.state_grid(-76 * PS) == [-10, -9, -8, -7]


def test_search_finds_a_lock_point_inside_the_first_grid():
    asked = []
    lock, phases, _ = pfd.search_lock_point(linear_charges(-77.3 * PS, asked=asked), -75 * PS)
    assert lock == pytest.approx(-77.3 * PS, abs=1e-3 * PS)
    assert len(asked) == 1 and len(phases) == 4


def test_search_grows_toward_a_lock_point_below_the_grid():
    lock, phases, _ = pfd.search_lock_point(linear_charges(-131.2 * PS), -60 * PS)
    assert lock == pytest.approx(-131.2 * PS, abs=1e-3 * PS)
    assert -131.2 * PS - phases[0] < pfd.STATE_GROWTH * pfd.STATE_STEP  # stopped once the crossing was inside


def test_search_grows_toward_a_lock_point_above_the_grid():
    lock, phases, _ = pfd.search_lock_point(linear_charges(-18.6 * PS), -90 * PS)
    assert lock == pytest.approx(-18.6 * PS, abs=1e-3 * PS)
    assert phases[-1] + 18.6 * PS < pfd.STATE_GROWTH * pfd.STATE_STEP


def test_search_reads_the_offset_over_the_slope():
    # The offset of one sink unit over a reference period against 0.8 and 0.4 of Icp: 50 and 100 ps.
    def charges_at(gain):
        return lambda phases: [-gain * ICP * phase - OFFSET for phase in phases]
    assert pfd.search_lock_point(charges_at(0.8), -60 * PS)[0] == pytest.approx(-50 * PS, abs=1e-3 * PS)
    assert pfd.search_lock_point(charges_at(0.4), -60 * PS)[0] == pytest.approx(-100 * PS, abs=1e-3 * PS)


def test_search_with_the_sign_swapped_fails():
    with pytest.raises(MeasureError):
        pfd.search_lock_point(lambda phases: [0.9 * ICP * (phase + 70 * PS) for phase in phases], -70 * PS)


def test_search_fails_when_the_charge_keeps_one_sign():
    with pytest.raises(MeasureError, match="keeps one sign"):
        pfd.search_lock_point(lambda phases: [1e-15] * len(phases), -70 * PS)


def test_search_fails_on_a_garbled_or_short_reply():
    with pytest.raises(MeasureError, match="NaN"):
        pfd.search_lock_point(lambda phases: [float("nan")] * len(phases), -70 * PS)
    with pytest.raises(MeasureError, match="charges for"):
        pfd.search_lock_point(lambda phases: [1e-15], -70 * PS)
    with pytest.raises(MeasureError, match="not numeric"):
        pfd.search_lock_point(lambda phases: ["charge"] * len(phases), -70 * PS)


def test_state_deck_holds_vctrl_with_the_filter_off_and_the_tap_selected():
    _, body = pfd.deck([0.0], 9, state=(0.3704, 2))
    assert "Vhold out 0 0.3704" in body and "Vhold out 0 {vdd/2}" not in body
    assert "Xfilt vdd vdd 0 out preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 filter" in body
    assert "Xdivbuf vdd 0 div div_out div_buffer" in body
    # An input at low_in (vdd) drives its net low through the inverter, and one at high_in drives it high.
    for net, level in (("preset_en", "low_in"), ("preset_sel0", "low_in"), ("preset_sel1", "high_in"),
                       ("hold_sel0", "low_in"), ("hold_sel1", "high_in")):
        assert f"X{net}_drive 0 vdd {level} {net} INVx1_ASAP7_75t_R" in body


def test_the_bench_deck_holds_mid_rail_without_the_filter():
    _, body = pfd.deck([0.0], 32)
    assert "Vhold out 0 {vdd/2}" in body
    assert not any(line.startswith(("Xfilt", "Xdivbuf")) for line in body)
