import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import measure, spice
from model.oscillator import OscillatorError

SLICES = 8
SETTLE_CYCLES = 12
MEASURE_CYCLES = 10
SETTLED_TOLERANCE = 0.005      # the two halves of the measured cycles agree on the period this closely
STEPS_PER_CYCLE = 50
JOBS = 3                       # ngspice runs side by side
DECK_POINTS = 9                # a band with more points is split into more decks
LEAST_DECK_POINTS = 3          # nor is a band split into decks of fewer points

# Away from the tuner onset the period settles to 0.02% within five cycles, so every point first runs with a
# short settling count and a short run. Each point after the first in a deck skips the estimating run and takes
# its period from the previous point's early cycles, grown as the last two points grew. A result stands only if
# the halves of the measured cycles agree ten times closer than usual; otherwise, or if the run ends too soon,
# the point runs again with the full count and its own estimate.
SHORT_SETTLE_CYCLES = 4
SHORT_SETTLED_TOLERANCE = 0.0005
SHORT_STRETCH = 1.2
FIRST_GROWTH = 1.3

# The estimating run lasts ESTIMATE_PERIODS of the previous point, so it still sees four rising edges when the
# next point runs twice as slow. The first point starts from a guess near band 8's speed at ff_cold, or from the
# caller's, and runs twice as long unless its deck starts at the fast end of the first sweep from that guess.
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
Cw_load_buffer load_buffer 0 {wire_ff*wire_scale*1f}
Cw_load_divider load_divider 0 {wire_ff*wire_scale*1f}
"""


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
        lines.append(f"Cw_src_en{slice_index} band_en{slice_index} 0 {{wire_ff*wire_scale*1f}}")
    return lines


def point_file(name, vctrl):
    return f"{name}_{vctrl:.4f}"


def chunks(voltages, count):
    """The voltages dealt into count decks in turn, so that each deck starts near the fast end and steps by
    no more than count points."""
    return [voltages[start::count] for start in range(min(count, len(voltages)))]


def deck(name, band, vctrl_values, load, settle, cycles, first_periods=ESTIMATE_PERIODS, chain=False,
         guess_hz=None):
    """One band over the given control voltages in one ngspice start, writing point_file(name, vctrl) for each.
    Each point runs twice: a coarse run that estimates the period, then the measured run with STEPS_PER_CYCLE
    output steps a cycle and no internal step above MAX_STEP. With chain, the control voltages must rise, and
    every point after the first skips the estimate: its step comes from the previous point's early period, which
    is shorter, and its run from that period grown as the last two points grew."""
    ports = " ".join(f"band_en{k}" for k in range(SLICES))
    level = "{vdd/2}"
    estimate = 1 / (guess_hz or FIRST_GUESS_HZ_PER_SLICE * band)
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
        f"let periods = {first_periods}",
        "set chained = 0",
        f"foreach point {' '.join(f'{value:.4f}' for value in vctrl_values)}",
        "  alterparam vctrl_set = $point",
        "  reset",
        "  if $chained eq 0",
        f"    let step = period/{ESTIMATE_STEPS_PER_CYCLE}",
        "    let stop = period*periods",
        f"    let periods = {ESTIMATE_PERIODS}",
        "    let most = step",
        f"    if step > {MAX_STEP:.1e}",
        f"      let most = {MAX_STEP:.1e}",
        "    end",
        "    tran $&step $&stop 0 $&most",
        f"    meas tran first when v(tap)={level} rise=2",
        f"    meas tran last when v(tap)={level} rise=4",
        "    let period = (last - first)/2",
        "    let span = period",
        "  else",
        "    let period = $previous",
        "    let span = $guess",
        "  end",
        f"  let step = period/{STEPS_PER_CYCLE}",
        f"  let stop = span*{run_periods(settle, cycles, chain)}",
        "  let most = step",
        f"  if step > {MAX_STEP:.1e}",
        f"    let most = {MAX_STEP:.1e}",
        "  end",
        "  tran $&step $&stop 0 $&most",
        f"  wrdata {name}_$point v(tap) i(vosc) v(xvco.n1)",
    ]
    if chain:
        # Rising edges 3 to settle + 3 are inside even a run that ends too soon for the measurement.
        lines += [
            f"  meas tran first when v(tap)={level} rise=3",
            f"  meas tran last when v(tap)={level} rise={settle + 3}",
            f"  let early = (last - first)/{settle}",
            f"  let growth = {FIRST_GROWTH}",
            "  if $chained ne 0",
            "    let growth = early/$previous",
            "  end",
            "  let next = early*growth",
            '  set previous = "$&early"',
            '  set guess = "$&next"',
            "  set chained = 1",
        ]
    lines += ["end", ".endc"]
    return "\n".join(lines)


def run_periods(settle, cycles, chain):
    """Length of the measured run in estimated periods."""
    if chain:
        return math.ceil(SHORT_STRETCH * (settle + cycles)) + 2
    return math.ceil(STRETCH * (settle + cycles)) + 3


# MEASUREMENT

def measure_point(path, band, vctrl, vdd, settle, cycles, tolerance=SETTLED_TOLERANCE):
    wave = measure.read_wrdata(path)
    time = wave["time"]
    edges = measure.crossings(time, wave["v(tap)"], vdd / 2, "rise")
    if len(edges) < settle + cycles + 1:
        raise OscillatorError(f"{path}: {len(edges)} rising edges at the tap where {settle + cycles + 1} are needed")
    window = edges[settle:settle + cycles + 1]
    start, stop = window[0], window[-1]
    half = cycles // 2
    early, late = np.mean(np.diff(window[:half + 1])), np.mean(np.diff(window[-half - 1:]))
    if abs(late - early) > tolerance * early:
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


def deck_cost(band, count):
    """Rough cost of a deck in measured steps: below about 4 GHz the step cap, not the period, sets the step."""
    period = 1 / (FIRST_GUESS_HZ_PER_SLICE * band)
    return count * max(1.0, period / (STEPS_PER_CYCLE * MAX_STEP))


def run_decks(jobs, runs, tolerate=False):
    """Runs (name, title, text) ngspice decks, at most jobs at a time, in the order given, and returns the names of
    those that failed. Unless tolerate, any failed run raises."""
    def attempt(name, title, text):
        try:
            spice.run(name, title, text)
        except spice.SimulationError:
            if not tolerate:
                raise
            return name
        return None

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(attempt, *run) for run in runs]
        return [name for name in (future.result() for future in futures) if name]


def sweep(plan, load=None, cycles=MEASURE_CYCLES, settle=SETTLE_CYCLES, name="osc", jobs=JOBS, quick=True,
          guesses=None):
    """Rows as frequency_table gives them for every band and control voltages of plan, {band: voltages}. The
    decks run side by side, the costliest first. Without quick, every point runs with the full settling count.
    guesses, {band: Hz}, bounds each band's frequency from above for its first estimate."""
    vdd = spice.corner_value("vdd")
    folder = spice.work_folder()
    load = load or DEFAULT_LOAD
    plan = {band: sorted({round(float(value), 4) for value in voltages}) for band, voltages in plan.items()}
    for band, voltages in plan.items():
        if band not in range(1, SLICES + 1):
            raise OscillatorError(f"band {band} is outside 1 to {SLICES}")
        if not voltages:
            raise OscillatorError(f"no control voltages for band {band}")
    short = min(settle, SHORT_SETTLE_CYCLES) if quick else settle

    def runs(points, label, settling, chain):
        found = []
        for band in sorted(points):
            prefix = f"{name}_b{band}"
            count = max(math.ceil(jobs / len(points)), math.ceil(len(points[band]) / DECK_POINTS))
            groups = chunks(points[band], min(count, max(1, len(points[band]) // LEAST_DECK_POINTS)))
            guess = (guesses or {}).get(band)
            for index, voltages in enumerate(groups):
                for value in voltages:
                    (folder / point_file(prefix, value)).unlink(missing_ok=True)
                run_name = prefix + label + (f"_{index + 1}" if len(groups) > 1 else "")
                title = (f"oscillator: band {band}, vctrl {', '.join(f'{value:.4f}' for value in voltages)} V, "
                         f"{settling} settling cycles")
                first = ESTIMATE_PERIODS if index == 0 and not guess and not label else 2 * ESTIMATE_PERIODS
                text = deck(prefix, band, voltages, load, settling, cycles, first, chain, guess)
                found.append((deck_cost(band, len(voltages)), run_name, title, text))
                members[run_name] = (band, voltages)
        return [run[1:] for run in sorted(found, key=lambda run: -run[0])]

    # SHORT SETTLING
    members = {}
    failed = run_decks(jobs, runs(plan, "", short, short < settle), tolerate=short < settle)
    rows, again = {}, {}
    for run_name in failed:
        band, voltages = members[run_name]
        again.setdefault(band, []).extend(voltages)
    for band, voltages in plan.items():
        for value in voltages:
            if value in again.get(band, []):
                continue
            path = folder / point_file(f"{name}_b{band}", value)
            try:
                rows[band, value] = measure_point(path, band, value, vdd, short, cycles,
                                                  SHORT_SETTLED_TOLERANCE if short < settle else SETTLED_TOLERANCE)
            except OscillatorError:
                if short == settle:
                    raise
                again.setdefault(band, []).append(value)

    # FULL SETTLING
    if again:
        again = {band: sorted(voltages) for band, voltages in again.items()}
        run_decks(jobs, runs(again, "_full", settle, False))
        for band, voltages in again.items():
            for value in voltages:
                path = folder / point_file(f"{name}_b{band}", value)
                rows[band, value] = measure_point(path, band, value, vdd, settle, cycles)
    return [rows[key] for key in sorted(rows)]


def frequency_table(bands, vctrl_values, load=None, cycles=MEASURE_CYCLES, settle=SETTLE_CYCLES, name="osc"):
    """Rows of band, vctrl (V), frequency (Hz), current (A) and power (W) of vdd_osc, and ring_swing (share of
    the supply), for every band (enabled slice count) and control voltage. The tap is loaded by `load`, SPICE
    text on nets tap, vdd and 0."""
    voltages = list(vctrl_values)
    if not voltages:
        raise OscillatorError("no control voltages")
    return sweep({band: voltages for band in bands}, load, cycles, settle, name)
