import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import measure, spice

SLICES = 8
SETTLE_CYCLES = 12
MEASURE_CYCLES = 10
SETTLED_TOLERANCE = 0.005      # the two halves of the measured cycles agree on the period this closely
STEPS_PER_CYCLE = 50

# The estimating run lasts ESTIMATE_PERIODS of the previous point, so it still sees four rising edges when the
# next point runs twice as slow. The first point starts from a guess near band 8's speed at ff_cold.
FIRST_GUESS_HZ_PER_SLICE = 1.2e9
ESTIMATE_PERIODS = 10
ESTIMATE_STEPS_PER_CYCLE = 25

# Near the tuner onset the capacitors settle slowly and the ring slows by up to 30% over its first ten cycles,
# so the estimate is short and the measured run is stretched to keep enough edges.
STRETCH = 1.3

# Longer steps lose convergence in the slow bands, so the step is capped and every node carries 0.01 fF
# (a tenth of the wire estimate), without which even 5 ps steps fail now and then at ff_cold.
MAX_STEP = 5e-12
SHUNT_F = 1e-17

DEFAULT_LOAD = """* BUFFER AND DIVIDER INPUTS
Xload_buffer 0 vdd tap load_buffer INVx2_ASAP7_75t_R
Xload_divider 0 vdd tap load_divider INVx2_ASAP7_75t_R
Cw_load_buffer load_buffer 0 {wire_ff*1f}
Cw_load_divider load_divider 0 {wire_ff*1f}
"""


class OscillatorError(RuntimeError):
    pass


# WINDOW

def window(name="window"):
    """(window_lo, window_hi) in volts at this corner, read back from spice/common.sp through ngspice."""
    log = spice.run(name, "control window at this corner", "\n".join([
        "Vlow low 0 {window_lo}",
        "Rlow low 0 1k",
        "Vhigh high 0 {window_hi}",
        "Rhigh high 0 1k",
        ".control",
        "op",
        "print v(low) v(high)",
        ".endc",
    ]))
    found = dict(re.findall(r"^v\((low|high)\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    if set(found) != {"low", "high"}:
        raise OscillatorError(f"{name}.log does not print the window")
    return float(found["low"]), float(found["high"])


# DECK

def band_controls(band):
    """Slices 0 to band - 1 enabled, each enable from a DC source through a kit inverter."""
    lines = []
    for slice_index in range(SLICES):
        enabled = slice_index < band
        lines.append(f"Vsrc_en{slice_index} src_en{slice_index} 0 {'0' if enabled else '{vdd}'}")
        lines.append(f"Xdrv_en{slice_index} 0 vdd src_en{slice_index} band_en{slice_index} INVx2_ASAP7_75t_R")
        lines.append(f"Cw_src_en{slice_index} band_en{slice_index} 0 {{wire_ff*1f}}")
    return lines


def point_file(name, vctrl):
    return f"{name}_{vctrl:.4f}"


def deck(name, band, vctrl_values, load, settle, cycles):
    """One band over every control voltage in one ngspice start. Each point runs twice: a coarse run that
    estimates the period, then the measured run with STEPS_PER_CYCLE output steps a cycle and no internal step
    above MAX_STEP."""
    ports = " ".join(f"band_en{k}" for k in range(SLICES))
    level = "{vdd/2}"
    estimate = 1 / (FIRST_GUESS_HZ_PER_SLICE * band)
    lines = [
        f".param vctrl_set = {vctrl_values[0]:.4f}",
        "",
        "* SUPPLIES AND CONTROLS",
        "Vosc vdd_osc 0 {vdd}",
        "Vdrv vdd 0 {vdd}",
        "Vctrl vctrl 0 {vctrl_set}",
        *band_controls(band),
        "",
        "* OSCILLATOR AND LOAD",
        f"Xvco vdd_osc 0 vctrl {ports} tap vco",
        load,
        ".ic v(xvco.n1)=0 v(xvco.n2)={vdd}",
        f".options cshunt={SHUNT_F:.0e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let period = {estimate:.6e}",
        f"foreach point {' '.join(f'{value:.4f}' for value in vctrl_values)}",
        "  alterparam vctrl_set = $point",
        "  reset",
        f"  let step = period/{ESTIMATE_STEPS_PER_CYCLE}",
        f"  let stop = period*{ESTIMATE_PERIODS}",
        "  let most = step",
        f"  if step > {MAX_STEP:.1e}",
        f"    let most = {MAX_STEP:.1e}",
        "  end",
        "  tran $&step $&stop 0 $&most",
        f"  meas tran first when v(tap)={level} rise=2",
        f"  meas tran last when v(tap)={level} rise=4",
        "  let period = (last - first)/2",
        f"  let step = period/{STEPS_PER_CYCLE}",
        f"  let stop = period*{math.ceil(STRETCH * (settle + cycles)) + 3}",
        "  let most = step",
        f"  if step > {MAX_STEP:.1e}",
        f"    let most = {MAX_STEP:.1e}",
        "  end",
        "  tran $&step $&stop 0 $&most",
        f"  wrdata {name}_$point v(tap) i(vosc) v(xvco.n1)",
        "end",
        ".endc",
    ]
    return "\n".join(lines)


# MEASUREMENT

def measure_point(path, band, vctrl, vdd, settle, cycles):
    wave = measure.read_wrdata(path)
    time = wave["time"]
    edges = measure.crossings(time, wave["v(tap)"], vdd / 2, "rise")
    if len(edges) < settle + cycles + 1:
        raise OscillatorError(f"{path}: {len(edges)} rising edges at the tap where {settle + cycles + 1} are needed")
    window = edges[settle:settle + cycles + 1]
    start, stop = window[0], window[-1]
    half = cycles // 2
    early, late = np.mean(np.diff(window[:half + 1])), np.mean(np.diff(window[-half - 1:]))
    if abs(late - early) > SETTLED_TOLERANCE * early:
        raise OscillatorError(f"{path}: the period still moves from {early * 1e12:.1f} to {late * 1e12:.1f} ps "
                              f"after {settle} cycles")

    # Supply current runs into the source's positive terminal, so the ring draws its negative.
    current = -measure.net_charge(time, wave["i(vosc)"], start, stop) / (stop - start)
    inside = (time >= start) & (time <= stop)
    ring = wave["v(xvco.n1)"][inside]
    return {
        "band": band,
        "vctrl": vctrl,
        "frequency": float(measure.mean_frequency(window)),
        "current": float(current),
        "power": float(current * vdd),
        "ring_swing": float(np.max(ring) - np.min(ring)) / vdd,
    }


def frequency_table(bands, vctrl_values, load=None, cycles=MEASURE_CYCLES, settle=SETTLE_CYCLES, name="osc"):
    """Rows of band, vctrl (V), frequency (Hz), current (A) and power (W) of vdd_osc, and ring_swing (share of
    the supply), for every band (enabled slice count) and control voltage. The tap is loaded by `load`, SPICE
    text on nets tap, vdd and 0."""
    vdd = spice.corner_value("vdd")
    folder = spice.work_folder()
    voltages = sorted({round(float(value), 4) for value in vctrl_values})
    if not voltages:
        raise OscillatorError("no control voltages")
    rows = []
    for band in bands:
        if band not in range(1, SLICES + 1):
            raise OscillatorError(f"band {band} is outside 1 to {SLICES}")
        run_name = f"{name}_b{band}"
        for value in voltages:
            (folder / point_file(run_name, value)).unlink(missing_ok=True)
        spice.run(run_name, f"oscillator: band {band}, vctrl {voltages[0]:.3f} to {voltages[-1]:.3f} V",
                  deck(run_name, band, voltages, load or DEFAULT_LOAD, settle, cycles))
        for value in voltages:
            rows.append(measure_point(folder / point_file(run_name, value), band, value, vdd, settle, cycles))
    return rows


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
