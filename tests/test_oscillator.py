import pytest

from model import oscillator


def rows_of(band, voltages, frequencies):
    return [{"band": band, "vctrl": v, "frequency": f} for v, f in zip(voltages, frequencies)]


# COVERAGE

def test_junction_margin_known_answer():
    # The two margins meet at 3.05 GHz, 0.15 GHz from either edge.
    ranges = {1: (2.0e9, 3.2e9), 2: (2.9e9, 5.5e9)}
    result = oscillator.coverage(ranges, 2.5e9, 5.0e9, points=5001)
    assert result["margin"] == pytest.approx(0.15 / 3.05, abs=2e-4)
    assert result["worst_frequency"] == pytest.approx(3.05e9, rel=1e-3)
    assert result["junctions"][1] == pytest.approx(0.15 / 3.05, abs=1e-4)
    assert (result["lowest_band"], result["highest_band"]) == (1, 2)


def test_coverage_same_in_either_order():
    forward = {1: (2.0e9, 3.2e9), 2: (2.9e9, 5.5e9)}
    backward = {2: (2.9e9, 5.5e9), 1: (2.0e9, 3.2e9)}
    assert oscillator.coverage(forward, 2.5e9, 5.0e9) == oscillator.coverage(backward, 2.5e9, 5.0e9)


def test_gap_gives_negative_margin():
    ranges = {1: (2.0e9, 3.0e9), 2: (3.3e9, 5.5e9)}
    result = oscillator.coverage(ranges, 2.5e9, 5.0e9)
    assert result["margin"] < 0
    assert result["junctions"][1] < 0


def test_best_band_picks_the_larger_margin():
    ranges = {6: (3.28e9, 6.40e9), 7: (3.85e9, 7.27e9)}
    assert oscillator.best_band(ranges, 5.0e9)[0] == 6
    assert oscillator.best_band(ranges, 5.6e9)[0] == 7


def test_missing_middle_band_fails():
    # Band 1 holds 2.5 GHz and band 3 holds 5.0 GHz, so band 2 is needed for the junctions.
    with pytest.raises(oscillator.OscillatorError):
        oscillator.coverage({1: (2.0e9, 3.2e9), 3: (2.9e9, 5.5e9)}, 2.5e9, 5.0e9)


def test_no_ranges_fail():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.coverage({}, 2.5e9, 5.0e9)


# FITS

def test_vctrl_for_inverts_a_line():
    voltages = [0.25 + 0.03125 * k for k in range(9)]
    rows = rows_of(8, voltages, [8e9 - 12e9 * (v - 0.25) for v in voltages])
    assert oscillator.vctrl_for(rows, 8, 5.0e9) == pytest.approx(0.5, abs=1e-5)
    assert oscillator.kvco(rows, 8, 0.4) == pytest.approx(-12e9, rel=1e-6)


def test_vctrl_for_outside_range_fails():
    rows = rows_of(8, [0.25, 0.5], [8e9, 5e9])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.vctrl_for(rows, 8, 9e9)


def test_band_range_and_single_point_band():
    rows = rows_of(3, [0.5, 0.25, 0.375], [2.0e9, 3.4e9, 2.6e9])
    assert oscillator.band_range(rows, 3) == (2.0e9, 3.4e9)
    assert oscillator.band_range(rows, 3, high=0.4) == (2.6e9, 3.4e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_curve(rows_of(4, [0.25], [3e9]), 4)
