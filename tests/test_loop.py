import numpy as np
import pytest

from model import transistor_loop as loop
from model.measure import MeasureError

PERIOD = loop.REFERENCE_PERIOD


# BAND CHOICE

def table(ranges):
    rows = []
    for band, (low, high) in ranges.items():
        rows += [{"band": band, "vctrl": 0.25, "frequency": high}, {"band": band, "vctrl": 0.5, "frequency": low}]
    return rows


def test_band_with_most_margin_wins_in_either_order():
    ranges = {6: (3.2e9, 6.2e9), 7: (3.6e9, 7.1e9)}
    assert loop.choose_band(table(ranges), 5e9)[0] == 7
    swapped = {6: (3.6e9, 7.1e9), 7: (3.2e9, 6.2e9)}
    assert loop.choose_band(table(swapped), 5e9)[0] == 6


def test_band_margin_is_the_nearer_edge():
    band, margin = loop.choose_band(table({7: (4.0e9, 7.0e9)}), 5e9)
    assert margin == pytest.approx(0.2)


def test_no_band_holding_the_target_fails():
    with pytest.raises(Exception, match="no band"):
        loop.choose_band(table({3: (1.5e9, 2.6e9)}), 5e9)


def test_band_prediction_scales_band_8_by_slice_count():
    rows = loop.scaled_table(table({8: (4.0e9, 8.0e9)}))
    band4 = sorted(row["frequency"] for row in rows if row["band"] == 4)
    assert band4 == pytest.approx([2.0e9, 4.0e9])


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


def test_correction_needs_shared_edges():
    with pytest.raises(MeasureError):
        loop.correction(np.array([1e-9]), np.array([1e-9]), 0.3, 0.4)


# CONTROL CODES

def test_code_bits_are_least_significant_first():
    assert loop.bits(16, 5, "icp_code") == {"icp_code0": 0, "icp_code1": 0, "icp_code2": 0, "icp_code3": 0,
                                           "icp_code4": 1}
    assert loop.bits(20, 5, "ratio")["ratio2"] == 1 and loop.bits(20, 5, "ratio")["ratio4"] == 1
