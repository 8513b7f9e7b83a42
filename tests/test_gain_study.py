import numpy as np
import pytest

from model import gain_study


def test_parabola_slope_is_exact_on_a_parabola():
    # f = 40 - 30 x + 8 x^2 meets 30 at x = 0.3784, where -f' = 30 - 16 x = 23.95
    positions = np.array([0, 0.5, 1])
    counts = 40 - 30 * positions + 8 * positions ** 2
    root = (30 - np.sqrt(900 - 320)) / 16
    assert gain_study.curve_slope(positions, counts, 30) == pytest.approx(30 - 16 * root, rel=1e-9)


def test_nearest_three_reads_the_local_slope_of_a_steep_middle():
    # a curve steep near x = 0.3 only: the taps near it read its slope, the end taps do not
    positions = np.linspace(0, 1, 9)
    counts = 40 - 20 * np.tanh((positions - 0.3) / 0.2)
    slope_at_lock = 100 * (1 - np.tanh(0.0) ** 2)
    assert gain_study.nearest_three(positions, counts, 40) == pytest.approx(slope_at_lock, rel=0.06)
    assert gain_study.end_taps(positions, counts, 40) < 0.75 * slope_at_lock


def test_a_missing_table_fails():
    with pytest.raises(SystemExit, match="no such file"):
        gain_study.main(["tests/cases/no_such_parameter_file.txt"])
