import os
import resource
import sys
import time

import numpy as np

from benches import ring as ring_decks
from model import measure, oscillator, spice

BANDS = list(range(1, 9))
WINDOW_POINTS = 9
ONSET_POINTS = [0.0, 0.05, 0.10, 0.15, 0.20]   # band 8 below the window, tuner off at 0 V
ONSET_DROP = 0.02                              # the tuner has set in once band 8 runs 2% below its 0 V speed
LOW_HZ, HIGH_HZ = 2.5e9, 5.0e9
POWER_HZ = 4.0e9               # held by three bands or more at every corner

# A coarser step reads the tuners' displacement current (about 2 mA peak to peak) as nA of false mean.
LEAK_STEP = 0.5e-12
LEAK_SETTLE_CYCLES = 6
LEAK_CYCLES = 7                # in each of the two spans that must agree
LEAK_FLOOR = 1e-9
LEAK_STRETCH = 1.05            # the run's length over the periods it needs, at the target frequency
REFERENCE_PERIOD = 4e-9
# The lowest pump current, code 0 of the DAC: 17 of the 49 units that give the nominal 20 uA at tt.
ICP_LOWEST = 20e-6 * 17 / 49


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


# TUNER LEAKAGE
# vctrl is held by a source at the lock point, and a meter reads the current into the oscillator's vctrl pin on
# a running ring. Whole periods after the ring has settled cancel the tuners' displacement current, and the
# mean of what remains is the gate leakage that the loop must make up.

def leakage_deck(name, band, vctrl, frequency):
    ports = " ".join(f"band_en{k}" for k in range(ring_decks.SLICES))
    stop = LEAK_STRETCH * (LEAK_SETTLE_CYCLES + 2 * LEAK_CYCLES + 1) / frequency
    return "\n".join([
        "* SUPPLIES AND CONTROLS",
        "Vosc vdd_osc 0 {vdd}",
        "Vdrv vdd 0 {vdd}",
        f"Vctrl held 0 {vctrl:.6f}",
        "Vmeter held vctrl 0",
        *ring_decks.band_controls(band),
        "",
        "* OSCILLATOR AND LOAD",
        f"Xvco vdd_osc 0 vctrl {ports} tap vco",
        ring_decks.DEFAULT_LOAD,
        ".ic v(xvco.n1)=0 v(xvco.n2)={vdd}",
        f".options cshunt={ring_decks.SHUNT_F:.0e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tap) i(vmeter)",
        f"tran {LEAK_STEP:.3g} {stop:.6g} 0 {LEAK_STEP:.3g}",
        "rusage all",
        f"wrdata {name}.txt v(tap) i(vmeter)",
        ".endc",
    ])


def period_mean(times, current, edges, settle=LEAK_SETTLE_CYCLES, cycles=LEAK_CYCLES, floor=LEAK_FLOOR):
    """Mean of the current over 2 x cycles whole periods from edge number settle on. The means of the two halves
    must agree within floor, or the ring has not settled."""
    edges = measure.edge_list(edges)
    if len(edges) < settle + 2 * cycles + 1:
        raise measure.MeasureError(f"{len(edges)} rising edges where {settle + 2 * cycles + 1} are needed")
    start, middle, stop = edges[settle], edges[settle + cycles], edges[settle + 2 * cycles]
    first = measure.net_charge(times, current, start, middle) / (middle - start)
    second = measure.net_charge(times, current, middle, stop) / (stop - middle)
    if abs(second - first) > floor:
        raise measure.MeasureError(f"the mean current moves from {first * 1e9:.3f} to {second * 1e9:.3f} nA "
                                   f"after {settle} periods")
    return measure.net_charge(times, current, start, stop) / (stop - start)


def tuner_current(path, vdd):
    """Current that the tuners draw from vctrl (A) in the run written to path. The meter's current flows from
    the held source into the pin, so it is the current drawn."""
    columns = measure.read_wrdata(path)
    times = measure.column(columns, "time")
    edges = measure.crossings(times, measure.column(columns, "v(tap)"), vdd / 2, "rise")
    return period_mean(times, measure.column(columns, "i(vmeter)"), edges)


def leakage_figures(currents):
    """Worst magnitude over the lock points {name: A} in nA, its sign, and the lock-point shift it gives at
    the lowest pump current in ps."""
    values = [currents[name] for name in sorted(currents)]
    worst = measure.worst(values)
    return {
        "tuner_leakage_na": abs(worst) * 1e9,
        "tuner_leakage_signed_na": worst * 1e9,
        "tuner_leakage_shift_ps": abs(worst) / ICP_LOWEST * REFERENCE_PERIOD * 1e12,
    }


def tuner_leakage(points):
    """Figures of leakage_figures for the lock points {name: (band, vctrl, frequency)}, one deck each."""
    if not points:
        raise oscillator.OscillatorError("no lock points")
    started, used = time.monotonic(), cpu_minutes()
    runs = [(f"leak_{name}", f"tuner leakage: band {band} at vctrl {vctrl:.4f} V, {frequency / 1e9:.2f} GHz",
             leakage_deck(f"leak_{name}", band, vctrl, frequency)) for name, (band, vctrl, frequency) in points.items()]
    for name in points:
        (spice.work_folder() / f"leak_{name}.txt").unlink(missing_ok=True)
    ring_decks.run_decks(len(runs), runs)
    vdd = spice.corner_value("vdd")
    currents = {}
    for name, (band, vctrl, frequency) in points.items():
        currents[name] = tuner_current(spice.work_folder() / f"leak_{name}.txt", vdd)
        log(f"tuner current at {name}: {currents[name] * 1e9:+.3f} nA drawn from vctrl, band {band} at "
            f"{vctrl:.4f} V (leak_{name}.log)")
    log(f"tuner leakage decks: {cpu_minutes() - used:.2f} CPU minutes, {(time.monotonic() - started) / 60:.2f} "
        f"minutes of wall time")
    return leakage_figures(currents)


# POWER AGAINST SLICES AND FREQUENCY
# Each exponent is the least-squares slope of log power against log slices (bands at POWER_HZ) or against log
# frequency (one band over its window). Power proportional to the slice count gives 1 and 0.

def power_at(rows, band, frequency):
    """Ring power (W) of one band at a frequency inside its measured range, linear between points."""
    points = sorted((row["frequency"], row["power"]) for row in rows if row["band"] == band)
    frequencies, powers = (np.array(column) for column in zip(*points)) if points else ([], [])
    if len(points) < 2 or not frequencies[0] <= frequency <= frequencies[-1]:
        raise oscillator.OscillatorError(f"band {band} does not hold {frequency / 1e9:.3f} GHz")
    if not np.all(np.isfinite(powers)) or np.any(powers <= 0):
        raise oscillator.OscillatorError(f"band {band} has a power that is not a positive number")
    return float(np.interp(frequency, frequencies, powers))


def power_figures(rows, frequency=POWER_HZ):
    """Power of every band of three points or more that holds the frequency, the slice exponent across them
    and each one's frequency exponent over its own points."""
    held = {}
    for band in BANDS:
        frequencies = [row["frequency"] for row in rows if row["band"] == band]
        if len(frequencies) >= 3 and min(frequencies) <= frequency <= max(frequencies):
            held[band] = power_at(rows, band, frequency)
    if len(held) < 2:
        raise oscillator.OscillatorError(f"{len(held)} bands hold {frequency / 1e9:.3f} GHz, at least 2 are needed")
    bands = sorted(held)
    slice_exponent = np.polyfit(np.log(bands), np.log([held[band] for band in bands]), 1)[0]
    frequency_exponents = {}
    for band in bands:
        points = [(row["frequency"], row["power"]) for row in rows if row["band"] == band]
        frequencies, powers = zip(*points)
        frequency_exponents[band] = np.polyfit(np.log(frequencies), np.log(powers), 1)[0]
    return held, float(slice_exponent), frequency_exponents


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def sweep(low, window):
    """Every band's fast end first. A band whose fast end runs below LOW_HZ cannot hold any frequency of the
    range, so its slow end is enough; should it not run slower, the whole window is measured after all."""
    rows = ring_decks.sweep({**{band: [low] for band in BANDS[:-1]}, 8: window + ONSET_POINTS})
    fast = {row["band"]: row["frequency"] for row in rows if row["vctrl"] == round(low, 4)}
    slow = [band for band in BANDS[:-1] if fast[band] < LOW_HZ]
    plan = {band: window[1:] for band in BANDS[:-1] if band not in slow}
    plan.update({band: window[-1:] for band in slow})
    rows += ring_decks.sweep(plan, name="rest", guesses=fast)
    rest = [band for band in slow if not outside(rows, band)]
    if rest:
        log(f"bands {rest} measured over the whole window")
        rows += ring_decks.sweep({band: window[1:-1] for band in rest}, name="fill", guesses=fast)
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
    rows = ring_decks.sweep({band: window + (ONSET_POINTS if band == 8 else []) for band in BANDS}, quick=False)
    write_points(rows, "vco_full", "vco_full.csv")
    return rows


def main(full=False):
    started = time.monotonic()
    low, high = ring_decks.window()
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
        f"at most {ring_decks.JOBS} runs side by side")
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
    held, slice_exponent, frequency_exponents = power_figures(inside)
    tag = f"{POWER_HZ / 1e9:g}g".replace(".", "p")
    for band, power in held.items():
        print(f"power_{tag}_band{band}_mw = {1e3 * power:.3f}")
        print(f"power_frequency_exponent_band{band} = {frequency_exponents[band]:.3f}")
    print(f"power_slice_exponent_{tag} = {slice_exponent:.3f}")

    # LEAKAGE
    band_2g5, _ = oscillator.best_band(ranges, LOW_HZ)
    points = {"5g": (band_5g, vctrl_5g, HIGH_HZ),
              "2g5": (band_2g5, oscillator.vctrl_for(inside, band_2g5, LOW_HZ), LOW_HZ)}
    for name, value in tuner_leakage(points).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(full="--full" in sys.argv[1:])
    except (spice.SimulationError, oscillator.OscillatorError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
