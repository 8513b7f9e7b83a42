"""Error of candidate measurements of |Kvco| at the lock point against the fitted table, on parameter files.

    .venv/bin/python -m model.gain_study tests/cases/params_tt.txt tests/cases/params_ss_hot.txt
"""
import argparse
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import analysis, params as parameter_file

COUNT_HZ = 125e6          # one count of a 64 ns window of the ring divided by 8
SEED = 1
PHASES = 20               # random window phases per state
STEP_SHARE = 8            # the target must lie an eighth of the counted range inside either end count


class StudyError(ValueError):
    pass


# ESTIMATES
# Each takes the tap positions x (0 at the fast end, 1 at the slow end), the counts there and the target
# count, and gives the slope -df/dx at the lock point in counts per span.

def curve_slope(positions, counts, target, degree=2):
    """Slope of the polynomial of degree through the counts at its root nearest the middle of the counted
    range, or the chord of the end counts where it never reaches the target."""
    curve = np.polyfit(positions, counts, degree)
    roots = np.roots(curve - np.eye(degree + 1)[-1] * target)
    roots = roots[np.isreal(roots)].real
    if not len(roots):
        return (counts[0] - counts[-1]) / (positions[-1] - positions[0])
    root = roots[np.argmin(np.abs(roots - 0.5))]
    return -np.polyval(np.polyder(curve), root)


def end_taps(positions, counts, target):
    """The logic's estimate: the parabola through the end and closing taps."""
    return curve_slope(positions, counts, target)


def nearest_three(positions, counts, target):
    """Parabola through the three taps whose middle lies nearest the lock point read off a straight line."""
    lock = np.interp(target, counts[::-1], positions[::-1])
    middle = int(np.clip(np.argmin(np.abs(positions - lock)), 1, len(positions) - 2))
    pick = slice(middle - 1, middle + 2)
    return curve_slope(positions[pick], counts[pick], target)


def cubic_four(positions, counts, target):
    """Cubic through four taps."""
    return curve_slope(positions, counts, target, 3)


# CASES
# (name, tap positions, estimate, window in units of 64 ns)
CASES = (
    ("end and closing taps, 64 ns (the logic's)", (0, 0.5, 1), end_taps, 1),
    ("end and closing taps, exact counts", (0, 0.5, 1), end_taps, None),
    ("end and closing taps, 256 ns", (0, 0.5, 1), end_taps, 4),
    ("fourth tap at 1/4, cubic, 256 ns", (0, 0.25, 0.5, 1), cubic_four, 4),
    ("fourth tap at 1/4, nearest three, 256 ns", (0, 0.25, 0.5, 1), nearest_three, 4),
    ("five taps, nearest three, 256 ns", (0, 0.25, 0.5, 0.75, 1), nearest_three, 4),
    ("nine taps, nearest three, exact counts", tuple(np.linspace(0, 1, 9)), nearest_three, None),
    ("nine taps, nearest three, 512 ns", tuple(np.linspace(0, 1, 9)), nearest_three, 8),
)


def states(params):
    """(band, ratio) of every band and ratio whose target lies inside the band's counted range by the step's
    share, the states that a search or a step can close on."""
    fast, slow = params["taps"][0], params["taps"][1]
    found = []
    for band, frequencies in sorted(params["osc_band"].items()):
        curve = PchipInterpolator(params["osc_vctrl"], frequencies)
        high, low = float(curve(fast)), float(curve(slow))
        for ratio in analysis.RATIOS:
            target = ratio * analysis.REFERENCE_HZ
            inside = (high - low) / STEP_SHARE
            if low + inside < target < high - inside:
                found.append((band, ratio))
    return found


def errors(params, positions, estimate, windows, generator):
    """Estimate over the table's |Kvco| at the lock point, less one, over every state and window phase."""
    fast, slow = params["taps"][0], params["taps"][1]
    span = slow - fast
    positions = np.asarray(positions, float)
    found = []
    for band, ratio in states(params):
        curve = PchipInterpolator(params["osc_vctrl"], params["osc_band"][band])
        scale = (windows or 1) / COUNT_HZ
        exact = curve(fast + positions * span) * scale
        target = ratio * analysis.REFERENCE_HZ * scale
        vctrl = analysis.lock_vctrl(params, band, ratio * analysis.REFERENCE_HZ)
        table = -analysis.kvco(params, band, vctrl) * span * scale
        for _ in range(PHASES if windows else 1):
            counts = np.floor(exact + generator.uniform(0, 1, len(exact))) if windows else exact
            found.append(estimate(positions, counts, target) / table - 1)
    if not found:
        raise StudyError(f"no band of the table {params['corner']} holds a target")
    return np.array(found)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+")
    options = parser.parse_args(arguments)
    try:
        tables = [parameter_file.read(path) for path in options.params]
        print("| measurement | " + " | ".join(f"{table['corner']} low, high (%)" for table in tables) + " |")
        print("|---|" + "---|" * len(tables))
        for name, positions, estimate, windows in CASES:
            generator = np.random.default_rng(SEED)
            cells = []
            for table in tables:
                spread = errors(table, positions, estimate, windows, generator)
                cells.append(f"{100 * spread.min():+.1f}, {100 * spread.max():+.1f}")
            print(f"| {name} | " + " | ".join(cells) + " |")
    except (parameter_file.ParamsError, analysis.AnalysisError, StudyError) as error:
        sys.exit(f"gain_study: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
