import sys

import numpy as np

from model import oscillator, spice

BANDS = list(range(1, 9))
WINDOW_POINTS = 9
ONSET_POINTS = [0.0, 0.05, 0.10, 0.15, 0.20]   # band 8 below the window, tuner off at 0 V
ONSET_DROP = 0.02                              # the tuner has set in once band 8 runs 2% below its 0 V speed
LOW_HZ, HIGH_HZ = 2.5e9, 5.0e9


def log(text):
    print(f"# {text}", flush=True)


def tuner_onset(voltages, frequencies):
    """Lowest control voltage at which band 8 runs ONSET_DROP below its speed with the tuner off, by linear
    interpolation between points."""
    limit = (1 - ONSET_DROP) * frequencies[0]
    below = np.flatnonzero(frequencies <= limit)
    if len(below) == 0:
        raise oscillator.OscillatorError("band 8 never slows by 2% over the sweep, so the tuner has no onset")
    index = below[0]
    v0, v1 = voltages[index - 1], voltages[index]
    f0, f1 = frequencies[index - 1], frequencies[index]
    return v0 + (limit - f0) / (f1 - f0) * (v1 - v0)


def main():
    low, high = oscillator.window()
    window = list(np.linspace(low, high, WINDOW_POINTS))
    log(f"corner {spice.corner()}, window {low:.3f} to {high:.3f} V, decks osc_b1.sp to osc_b8.sp in this folder")

    # SWEEP
    rows = []
    for band in BANDS:
        points = window + (ONSET_POINTS if band == 8 else [])
        rows += oscillator.frequency_table([band], points)
        fmin, fmax = oscillator.band_range(rows, band, low, high)
        log(f"band {band}: {fmin / 1e9:.3f} to {fmax / 1e9:.3f} GHz (osc_b{band}.log)")
    inside = [row for row in rows if low - 1e-9 <= row["vctrl"] <= high + 1e-9]

    # RANGES
    ranges = {band: oscillator.band_range(inside, band) for band in BANDS}
    for band in BANDS:
        fmin, fmax = ranges[band]
        print(f"fmin_band{band}_ghz = {fmin / 1e9:.4f}")
        print(f"fmax_band{band}_ghz = {fmax / 1e9:.4f}")
        print(f"ratio_band{band} = {fmax / fmin:.4f}")

    # Tuning must run one way across the window, or the loop has a point of zero gain.
    reversals = 0
    for band in BANDS:
        _, frequencies = oscillator.band_curve(inside, band)
        if np.any(np.diff(frequencies) >= 0):
            log(f"band {band} does not fall monotonically over the window")
            reversals += 1
    print(f"nonmonotonic_bands = {reversals}")
    print(f"ring_swing_min_pct = {100 * min(row['ring_swing'] for row in inside):.1f}")

    # COVERAGE
    result = oscillator.coverage(ranges, LOW_HZ, HIGH_HZ)
    print(f"coverage_margin_pct = {100 * result['margin']:.2f}")
    print(f"coverage_worst_ghz = {result['worst_frequency'] / 1e9:.4f}")
    print(f"lowest_band = {result['lowest_band']}")
    print(f"highest_band = {result['highest_band']}")
    for band, margin in result["junctions"].items():
        print(f"junction_margin_{band}_pct = {100 * margin:.2f}")

    # GAIN
    band_5g, _ = oscillator.best_band(ranges, HIGH_HZ)
    vctrl_5g = oscillator.vctrl_for(inside, band_5g, HIGH_HZ)
    fmin, fmax = ranges[8]
    print(f"band_5g = {band_5g}")
    print(f"vctrl_5g_v = {vctrl_5g:.4f}")
    print(f"kvco_5g_ghz_per_v = {oscillator.kvco(inside, band_5g, vctrl_5g) / 1e9:.2f}")
    print(f"kvco_band8_ghz_per_v = {-(fmax - fmin) / (high - low) / 1e9:.2f}")

    # ONSET
    voltages, frequencies = oscillator.band_curve(rows, 8)
    print(f"band8_tuner_off_ghz = {frequencies[0] / 1e9:.4f}")
    print(f"tuner_onset_v = {tuner_onset(voltages, frequencies):.3f}")

    # POWER
    spread = 0.0
    for band in BANDS:
        powers = np.array([row["power"] for row in inside if row["band"] == band])
        spread = max(spread, (powers.max() - powers.min()) / powers.mean())
        print(f"power_band{band}_mw = {1e3 * powers.mean():.3f}")
    print(f"power_spread_pct = {100 * spread:.1f}")
    voltages, _ = oscillator.band_curve(inside, band_5g)
    powers = [row["power"] for row in sorted(inside, key=lambda row: row["vctrl"]) if row["band"] == band_5g]
    print(f"power_5g_mw = {1e3 * np.interp(vctrl_5g, voltages, powers):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, oscillator.OscillatorError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
