import os
import resource
import sys
import time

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


def outside(rows, band):
    """True when every point of the band runs below LOW_HZ and falls with vctrl, so it cannot hold any frequency
    of the range."""
    _, frequencies = oscillator.band_curve(rows, band)
    return bool(np.all(frequencies < LOW_HZ) and np.all(np.diff(frequencies) < 0))


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def sweep(low, window):
    """Every band's fast end first. A band whose fast end runs below LOW_HZ cannot hold any frequency of the
    range, so its slow end is enough; should it not run slower, the whole window is measured after all."""
    rows = oscillator.sweep({**{band: [low] for band in BANDS[:-1]}, 8: window + ONSET_POINTS})
    fast = {row["band"]: row["frequency"] for row in rows if row["vctrl"] == round(low, 4)}
    slow = [band for band in BANDS[:-1] if fast[band] < LOW_HZ]
    plan = {band: window[1:] for band in BANDS[:-1] if band not in slow}
    plan.update({band: window[-1:] for band in slow})
    rows += oscillator.sweep(plan, name="rest", guesses=fast)
    rest = [band for band in slow if not outside(rows, band)]
    if rest:
        log(f"bands {rest} measured over the whole window")
        rows += oscillator.sweep({band: window[1:-1] for band in rest}, name="fill", guesses=fast)
    return rows


def write_points(rows, bench, name):
    """Every measured point as a table in the run folder, for the tuning plots."""
    folder = spice.work_folder()
    fields = ["band", "vctrl", "frequency", "current", "power", "ring_swing"]
    lines = [f"# signoff sim signoff/isslo.toml {bench} --corner {spice.corner()}, run folder "
             f"{os.path.relpath(folder, spice.ROOT)}", ",".join(fields)]
    lines += [",".join(f"{row[field]:.6g}" for field in fields) for row in sorted(rows, key=lambda row: (row["band"], row["vctrl"]))]
    (folder / name).write_text("\n".join(lines) + "\n")


def full_sweep(window):
    """Every band over the whole window with the full settling count, written to vco_full.csv."""
    rows = oscillator.sweep({band: window + (ONSET_POINTS if band == 8 else []) for band in BANDS}, quick=False)
    write_points(rows, "vco_full", "vco_full.csv")
    return rows


def main(full=False):
    started = time.monotonic()
    low, high = oscillator.window()
    window = list(np.linspace(low, high, WINDOW_POINTS))
    log(f"corner {spice.corner()}, window {low:.3f} to {high:.3f} V, decks *_b*.sp in this folder")

    # SWEEP
    if full:
        rows = full_sweep(window)
    else:
        rows = sweep(low, window)
        write_points(rows, "vco", "vco_points.csv")
    for band in BANDS:
        fmin, fmax = oscillator.band_range(rows, band, low, high)
        count = sum(1 for row in rows if row["band"] == band and low - 1e-9 <= row["vctrl"] <= high + 1e-9)
        log(f"band {band}: {fmin / 1e9:.3f} to {fmax / 1e9:.3f} GHz at {count} points (*_b{band}*.log)")
    log(f"ngspice: {cpu_minutes():.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time, "
        f"at most {oscillator.JOBS} runs side by side")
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
        main(full="--full" in sys.argv[1:])
    except (spice.SimulationError, oscillator.OscillatorError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
