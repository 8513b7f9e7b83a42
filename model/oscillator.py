import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class OscillatorError(RuntimeError):
    pass


# FITS

def band_curve(rows, band):
    """(vctrl, frequency) arrays of one band, in rising vctrl."""
    points = sorted((row["vctrl"], row["frequency"]) for row in rows if row["band"] == band)
    if len(points) < 2:
        raise OscillatorError(f"band {band} has {len(points)} points, at least 2 are needed")
    voltages, frequencies = (np.array(column) for column in zip(*points))
    return voltages, frequencies


def band_range(rows, band, low=None, high=None):
    """(fmin, fmax) of one band over the control voltages from low to high (all of them by default)."""
    voltages, frequencies = band_curve(rows, band)
    inside = np.ones(len(voltages), bool)
    if low is not None:
        inside &= voltages >= low - 1e-9
    if high is not None:
        inside &= voltages <= high + 1e-9
    if not inside.any():
        raise OscillatorError(f"band {band} has no point between {low} and {high} V")
    return float(frequencies[inside].min()), float(frequencies[inside].max())


def fit(rows, band):
    """Monotone cubic f(vctrl) of one band through its measured points."""
    voltages, frequencies = band_curve(rows, band)
    return PchipInterpolator(voltages, frequencies)


def vctrl_for(rows, band, target, low=None, high=None):
    """The control voltage at which one band runs at the target frequency, from the monotone fit."""
    voltages, frequencies = band_curve(rows, band)
    low = voltages[0] if low is None else low
    high = voltages[-1] if high is None else high
    curve = fit(rows, band)
    fmin, fmax = sorted((float(curve(low)), float(curve(high))))
    if not fmin <= target <= fmax:
        raise OscillatorError(f"band {band} spans {fmin / 1e9:.3f} to {fmax / 1e9:.3f} GHz from {low} to "
                              f"{high} V, not {target / 1e9:.3f} GHz")
    return float(brentq(lambda voltage: curve(voltage) - target, low, high, xtol=1e-6))


def kvco(rows, band, vctrl):
    """Slope of the fit in Hz/V."""
    return float(fit(rows, band).derivative()(vctrl))


# COVERAGE

def margins(ranges, frequency):
    """{band: distance from the frequency to the nearer edge of that band's range, as a share of the frequency}.
    Negative outside the range."""
    return {band: min(frequency - fmin, fmax - frequency) / frequency for band, (fmin, fmax) in ranges.items()}


def best_band(ranges, frequency):
    """(band, margin) of the band that holds the frequency with the most margin. The lower band wins a tie."""
    found = margins(ranges, frequency)
    band = max(sorted(found), key=lambda key: found[key])
    return band, found[band]


def coverage(ranges, low, high, points=2501):
    """Coverage of the frequencies from low to high by bands whose ranges are {band: (fmin, fmax)}.
    Returns the least best margin and where it lies, the band used at each end, and for every pair of
    neighbouring bands used the least margin across their junction."""
    if not ranges:
        raise OscillatorError("no band ranges")
    grid = np.linspace(low, high, points)
    chosen = [best_band(ranges, frequency) for frequency in grid]
    worst = int(np.argmin([margin for _, margin in chosen]))
    used = sorted({band for band, _ in chosen})

    junctions = {}
    for band in range(used[0], used[-1]):
        upper = band + 1
        if band not in ranges or upper not in ranges:
            raise OscillatorError(f"bands {band} and {upper} are both needed for their junction")
        # The junction margin is the worst best-of-two margin where the two ranges meet.
        start, stop = sorted((ranges[upper][0], ranges[band][1]))
        span = np.linspace(start, stop, 401)
        junctions[band] = float(min(max(margins({band: ranges[band], upper: ranges[upper]}, frequency).values())
                                    for frequency in span))
    return {
        "margin": chosen[worst][1],
        "worst_frequency": float(grid[worst]),
        "lowest_band": used[0],
        "highest_band": used[-1],
        "used": used,
        "junctions": junctions,
    }
