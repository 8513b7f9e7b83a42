import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import filter as filter_bench
from benches import pfd as pfd_bench
from benches import pump as pump_bench
from benches import ring as ring_decks
from model import analysis, measure, oscillator, params as parameter_file, spice

REFERENCE_HZ = 250e6
LOW_HZ, HIGH_HZ = 2.5e9, 5.0e9
BANDS = range(1, 9)
OSC_POINTS = 9
NOMINAL_CODE = 32
CODES = 64
CODE_BITS = 6
JOBS = 3                        # ngspice runs side by side, each of one deck at a time
SUPPLY_STEP = 0.02              # ring supply moved by +-2% for its sensitivity
FILTER_NOMINAL = (3.3e3, 30e-12, 1.9e-12)
LOGIC_BENCH = spice.ROOT / "build" / "logic" / "Vtb_isslo"
PARAMS_NAME = "params_{corner}.txt"


class CalibrationError(RuntimeError):
    pass


# Every error that ends a calibration, and so the bench that runs it, with a message of its own
ERRORS = (spice.SimulationError, measure.MeasureError, oscillator.OscillatorError, parameter_file.ParamsError,
          analysis.AnalysisError, CalibrationError)


def log(text):
    print(f"# {text}", flush=True)


# OSCILLATOR
# Band 8 and the bands that hold 2.5 and 5.0 GHz are measured at every point of the table. The other bands
# that could reach 2.5 GHz are measured at the window's ends and middle, which fixes their ranges and so the
# band that the logic keeps, and take band 8's shape in between. A band whose top, scaled from band 8 by slice
# count, lies below REACH x 2.5 GHz cannot hold any ratio, so it is scaled from band 8 and not simulated: at
# 5 ps steps band 1 alone costs more than band 8 in full.
# A bench that reads the loop at 5.0 GHz alone measures only band 8, the band that holds 5.0 GHz and that
# band's neighbours. The logic picks its band at 20 from those bands' counts alone, so the other bands are
# scaled from band 8 and the picks at 20 are those of the whole table.

REACH = 0.8


def window_points(low, high):
    return [round(float(value), 4) for value in np.linspace(low, high, OSC_POINTS)]


def scaled_ranges(rows):
    """Every band's range from band 8's in proportion to its slice count, as the logic's first count predicts."""
    fmin, fmax = oscillator.band_range(rows, 8)
    return {band: (fmin * band / 8, fmax * band / 8) for band in BANDS}


def measured_ranges(rows):
    return {band: oscillator.band_range(rows, band) for band in sorted({row["band"] for row in rows})}


def fill_band(rows, band, voltages):
    """Rows of one band measured at a few of the voltages, with band 8's shape between each pair of them."""
    v8, f8 = oscillator.band_curve(rows, 8)
    shape = np.interp(voltages, v8, f8)
    anchors = {row["vctrl"]: row["frequency"] for row in rows if row["band"] == band}
    known = [index for index, voltage in enumerate(voltages) if voltage in anchors]
    frequencies = []
    for index, voltage in enumerate(voltages):
        right = min(max(1, np.searchsorted(known, index)), len(known) - 1)
        a, b = known[right - 1], known[right]
        share = (shape[index] - shape[a]) / (shape[b] - shape[a])
        frequencies.append(anchors[voltages[a]] + (anchors[voltages[b]] - anchors[voltages[a]]) * share)
    return [{"band": band, "vctrl": voltage, "frequency": float(frequency), "measured": voltage in anchors}
            for voltage, frequency in zip(voltages, frequencies)]


def scale_band(rows, band):
    """Rows of one band from band 8's in proportion to its slice count."""
    return [{"band": band, "vctrl": row["vctrl"], "frequency": row["frequency"] * band / 8, "measured": False}
            for row in sorted(rows, key=lambda row: row["vctrl"]) if row["band"] == 8]


def run_band(band, points, name, quick=True):
    rows = ring_decks.sweep({band: points}, name=name, jobs=1, quick=quick)
    log(f"band {band}: {len(points)} points measured ({name}_b{band}*.log)")
    return rows


def plan_bands(rows, targets=(LOW_HZ, HIGH_HZ)):
    """(bands to measure in full, at the ends, not at all) from band 8's rows, for the output rates in
    targets. With 2.5 GHz among them every band that could reach it is measured, else only the neighbours of
    the bands measured in full."""
    predicted = scaled_ranges(rows)
    full = {8} | {oscillator.best_band(predicted, target)[0] for target in targets}
    if LOW_HZ in targets:
        far = {band for band in BANDS if predicted[band][1] < REACH * LOW_HZ} - full
    else:
        far = set(BANDS) - full - {band + step for band in full for step in (-1, 1)}
    return sorted(full), sorted(set(BANDS) - full - far), sorted(far)


def submit_bands(pool, voltages, plan):
    full, ends, _ = plan
    jobs = [pool.submit(run_band, band, voltages, "osc") for band in full if band != 8]
    return jobs + [pool.submit(run_band, band, end_points(voltages), "osc_ends", False) for band in ends]


def end_points(voltages):
    """The window's ends and its middle. Each point's period estimate lasts ten periods of the point before,
    which sees too few edges when the next point runs over 2.5 times slower, as band 3 does across the whole
    window at ss_hot; the middle point halves the step. Quick settling chains a guess that runs short there,
    so these points settle in full."""
    return [voltages[0], voltages[len(voltages) // 2], voltages[-1]]


def collect_bands(pool, voltages, rows, plan, jobs, targets=(LOW_HZ, HIGH_HZ)):
    """(rows of every band at every point, bands measured in full, bands scaled from band 8)."""
    full, _, far = plan
    full = set(full)
    for job in jobs:
        rows += job.result()

    # A band whose measured range differs from the prediction gets its inner points now.
    chosen = {oscillator.best_band(measured_ranges(rows), target)[0] for target in targets}
    for band in sorted(chosen - full):
        log(f"band {band} holds an end of the range against the prediction from band 8")
        inner = [voltage for voltage in voltages if voltage not in end_points(voltages)]
        rows += pool.submit(run_band, band, inner, "osc_inner").result()
        full.add(band)

    table = []
    for band in BANDS:
        if band in full:
            table += [{**row, "measured": True} for row in sorted(rows, key=lambda row: row["vctrl"])
                      if row["band"] == band]
        elif band in far:
            table += scale_band(rows, band)
        else:
            table += fill_band(rows, band, voltages)
    return table, sorted(full), far


def supply_sensitivity(band, vctrl):
    """(df/f)/(dV/V) of the ring at one band and control voltage, from vdd_osc moved by +-SUPPLY_STEP."""
    vdd = spice.corner_value("vdd")
    folder = spice.work_folder()
    vctrl = round(vctrl, 4)
    frequencies = []
    for sign, label in ((1, "high"), (-1, "low")):
        name = f"osc_supply_{label}"
        deck = ring_decks.deck(name, band, [vctrl], ring_decks.DEFAULT_LOAD, ring_decks.SETTLE_CYCLES,
                               ring_decks.MEASURE_CYCLES)
        supply = "Vosc vdd_osc 0 {vdd}"
        if supply not in deck:
            raise CalibrationError("the oscillator deck has no ring supply line to move")
        deck = deck.replace(supply, f"Vosc vdd_osc 0 {{vdd*{1 + sign * SUPPLY_STEP}}}")
        spice.run(name, f"oscillator: band {band} at vctrl {vctrl:.4f} V, ring supply {label}", deck)
        row = ring_decks.measure_point(folder / ring_decks.point_file(name, vctrl), band, vctrl, vdd,
                                       ring_decks.SETTLE_CYCLES, ring_decks.MEASURE_CYCLES)
        frequencies.append(row["frequency"])
    high, low = frequencies
    return relative_sensitivity(low, high, SUPPLY_STEP), (low, high)


def relative_sensitivity(low, high, step):
    """(df/f)/(dV/V) from the frequencies at supplies (1 - step) and (1 + step) times nominal."""
    return (high - low) / ((high + low) / 2) / (2 * step)


# PUMP
# The trim is a current DAC whose step varies by a few percent at most over the codes, so every eighth code is
# measured and the codes between are interpolated: a deck of all 64 codes costs about seven times as long.

MEASURED_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def bias_code_ports(text):
    """The pump code ports (icp_code0, icp_code1, ...) of the bias cell in a netlist, in port order."""
    blocks = spice.subckt_blocks(text)
    if "bias" not in blocks:
        raise CalibrationError("the netlist holds no bias cell")
    header = []
    for line in blocks["bias"]:
        if header and not line.startswith("+"):
            break
        header += line.lstrip("+").split()
    return [port for port in header[2:] if port.lower().startswith("icp_code")]


def check_bias_code(text):
    """Fail unless the bias cell takes the whole pump code, icp_code0 to icp_code5."""
    ports = bias_code_ports(text)
    wanted = [f"icp_code{bit}" for bit in range(CODE_BITS)]
    if [port.lower() for port in ports] != wanted:
        raise CalibrationError(f"the bias cell takes the pump code as {' '.join(ports) or 'no ports'}, where the "
                               f"logic drives {CODE_BITS} bits, {wanted[0]} to {wanted[-1]}")


def pump_currents():
    """Icp in A at every code, at mid-rail, from the pump bench's deck at MEASURED_CODES."""
    found = pump_bench.icp_table(spice.work_folder(), list(MEASURED_CODES))
    measured = [float(found[code]) for code in MEASURED_CODES]
    return list(np.interp(range(CODES), MEASURED_CODES, measured))


def picked_currents(codes):
    """{code: Icp in A} measured at each code that the logic picked, in a folder of its own. A fault in the DAC
    can bend the table between the measured codes, so the loop figures never rest on an interpolated code."""
    if not codes:
        return {}
    folder = spice.work_folder() / "picked_codes"
    folder.mkdir(exist_ok=True)
    found = pump_bench.icp_table(folder, list(codes))
    return {int(code): float(found[code]) for code in codes}


# DETECTOR
# The loop takes the detector's table at the code that the trim picks, interpolated between the tables at the
# DAC's ends and middle (model/analysis.py, detector_table). It needs the charge tables only, so the
# calibration's decks leave out the pfd bench's held cycles, which read the pump's current, and its points
# inside +-10 ps, which read the dead zone. There the charge is flat (-0.809 fC at every point from -10 to
# 10 ps at tt at the former code 16), so the model reads it between -10, 0 and 10 ps as well, and the decks
# cost about a third less.

DETECTOR_CODES = parameter_file.DETECTOR_CODES
DETECTOR_PS = tuple(value for value in pfd_bench.SWEEP_PS + pfd_bench.LOCK_REGION_PS if not 0 < abs(value) < 10)


def detector_charge():
    """(phase errors, {code: net charge per reference cycle}) at DETECTOR_CODES, from the pfd bench's decks at
    DETECTOR_PS run in a folder of their own. Every code has the same grid of phase errors."""
    decks = pfd_bench.groups(DETECTOR_PS, hold=False)
    folder = spice.work_folder() / "detector"
    with ThreadPoolExecutor(len(DETECTOR_CODES)) as pool, spice.stop_on_failure():
        results = list(pool.map(lambda code: pfd_bench.charge_table(folder / f"code{code}", code=code, decks=decks),
                                DETECTOR_CODES))
    phases, tables = None, {}
    for code, (found, charges) in zip(DETECTOR_CODES, results):
        found = [float(phase) for phase in found]
        if phases is not None and found != phases:
            raise CalibrationError(f"the detector's table at code {code} has another grid of phase errors")
        phases, tables[code] = found, [float(charge) for charge in charges]
    return phases, tables


# FILTER

def filter_values():
    """R, C1 and C2 at this corner: the ideal passives scaled by rscale and cscale."""
    r, c1, c2 = FILTER_NOMINAL
    rscale, cscale = spice.corner_value("rscale"), spice.corner_value("cscale")
    return r * rscale, c1 * cscale, c2 * cscale


def filter_taps():
    """(fast, slow, close) preset voltages from the filter bench's deck."""
    found = filter_bench.tap_voltages(spice.work_folder())
    return tuple(float(found[tap]) for tap in ("fast", "slow", "close"))


# LOGIC BENCH

def run_logic(params_file, moves=False):
    """The logic bench's sweep on a parameter file, parsed, with every write after a supply move over the whole
    range when moves is set. Its whole output goes to sweep.log beside the file."""
    if not LOGIC_BENCH.is_file():
        raise CalibrationError(f"{LOGIC_BENCH} is missing: run make logic")
    command = [str(LOGIC_BENCH), f"+params={params_file}", "+case=sweep"] + (["+moves"] if moves else [])
    done = subprocess.run(command, cwd=params_file.parent, capture_output=True, text=True)
    (params_file.parent / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CalibrationError(f"the logic bench exited with {done.returncode} (see sweep.log)")
    try:
        return analysis.parse_sweep(done.stdout, moves)
    except analysis.SweepError as error:
        raise CalibrationError(f"logic bench: {error}") from None


# CALIBRATION

def run_folder(folder=None):
    folder = Path(folder or spice.work_folder()).resolve()
    try:
        return folder.relative_to(spice.ROOT)
    except ValueError:
        return folder


def measure_blocks(targets=(LOW_HZ, HIGH_HZ)):
    """Every block at this corner: (params, oscillator table, notes on how each block was measured), with the
    ring's bands planned for the output rates in targets."""
    corner = spice.corner() or "unnamed"
    vdd = spice.corner_value("vdd")
    check_bias_code(spice.environment_file("SIGNOFF_NETLIST").read_text())
    low, high = ring_decks.window(name="control_window")
    log(f"corner {corner}, window {low:.3f} to {high:.3f} V")
    voltages = window_points(low, high)
    with ThreadPoolExecutor(JOBS) as pool, spice.stop_on_failure():
        # The detector run is the longest, so it starts first.
        charge = pool.submit(detector_charge)
        band8 = pool.submit(run_band, 8, voltages, "osc").result()
        plan = plan_bands(band8, targets)
        jobs = submit_bands(pool, voltages, plan)
        taps = pool.submit(filter_taps)
        currents = pool.submit(pump_currents)
        table, full, far = collect_bands(pool, voltages, band8, plan, jobs, targets)
        ranges = {band: oscillator.band_range(table, band) for band in BANDS}
        band_5g, _ = oscillator.best_band(ranges, HIGH_HZ)
        vctrl_5g = oscillator.vctrl_for(table, band_5g, HIGH_HZ)
        sensitivity, supply_frequencies = pool.submit(supply_sensitivity, band_5g, vctrl_5g).result()
        phases, charges = charge.result()
        tap_voltages = taps.result()
        icp = currents.result()

    params = {
        "corner": corner,
        "vdd": vdd,
        "window": (low, high),
        "taps": tap_voltages,
        "osc_vctrl": voltages,
        "osc_band": {band: [row["frequency"] for row in sorted(table, key=lambda row: row["vctrl"])
                            if row["band"] == band] for band in BANDS},
        "osc_supply_sens": sensitivity,
        "icp_code": icp,
        "pfd_phase": phases,
        **{f"pfd_charge_code{code}": charges[code] for code in DETECTOR_CODES},
        "filter": filter_values(),
    }
    notes = {
        "targets": targets,
        "full_bands": full,
        "scaled_bands": far,
        "supply": (band_5g, vctrl_5g, supply_frequencies),
        "sources": {"detector": f"benches/pfd.py charge_table at codes {' '.join(map(str, DETECTOR_CODES))}, "
                                "without held cycles or points inside +-10 ps",
                    "filter taps": "benches/filter.py tap_voltages",
                    "pump": f"benches/pump.py icp_table at codes {' '.join(map(str, MEASURED_CODES))}, linear "
                            "between"},
    }
    return params, table, notes


def write_params(params, notes):
    folder = spice.work_folder()
    path = folder / PARAMS_NAME.format(corner=params["corner"])
    band, vctrl, _ = notes["supply"]
    ends = [band for band in BANDS if band not in notes["full_bands"] + notes["scaled_bands"]]
    comments = [
        f"benches/calibration.py at corner {params['corner']}, run {run_folder()}",
        "transistor blocks from the signed-off netlist; ideal R, C1 and C2 scaled by rscale and cscale",
        f"bands {' '.join(map(str, notes['full_bands']))} measured at every point; bands "
        f"{' '.join(map(str, ends))} at the window's ends and middle with band 8's shape between; bands "
        f"{' '.join(map(str, notes['scaled_bands'])) or 'none'} scaled from band 8 by slice count, since they "
        + (f"reach under {REACH * LOW_HZ / 1e9:.1f} GHz" if LOW_HZ in notes["targets"] else
           f"are neither needed for {' nor '.join(f'{rate / 1e9:g}' for rate in notes['targets'])} GHz nor "
           "next to a band that is"),
        f"supply sensitivity of band {band} at {vctrl:.4f} V, vdd_osc +-{100 * SUPPLY_STEP:.0f}%",
        *[f"{block}: {source}" for block, source in notes["sources"].items()],
    ]
    return parameter_file.write(path, params, comments)


def summarise(params, notes, path):
    log(f"parameter file {path.name}")
    for band in BANDS:
        frequencies = params["osc_band"][band]
        if band in notes["full_bands"]:
            kind = "measured"
        elif band in notes["scaled_bands"]:
            kind = "scaled from band 8 by slice count"
        else:
            kind = "ends and middle measured, band 8's shape"
        log(f"band {band}: {min(frequencies) / 1e9:.3f} to {max(frequencies) / 1e9:.3f} GHz ({kind})")
    band, vctrl, (low, high) = notes["supply"]
    log(f"ring supply sensitivity {params['osc_supply_sens']:.3f} (band {band} at {vctrl:.4f} V: "
        f"{low / 1e9:.4f} and {high / 1e9:.4f} GHz)")
    log(f"pump current at codes {', '.join(map(str, DETECTOR_CODES))}: "
        + ", ".join(f"{params['icp_code'][code] * 1e6:.2f}" for code in DETECTOR_CODES) + " uA")
    log("taps: " + ", ".join(f"{value:.4f}" for value in params["taps"]) + " V (fast, slow, close)")
    for code in DETECTOR_CODES:
        log(f"net charge per cycle at code {code}, fC: "
            + ", ".join(f"{phase * 1e12:g} ps {charge * 1e15:.3f}"
                        for phase, charge in zip(params["pfd_phase"], params[f"pfd_charge_code{code}"])))


def calibrate(ratios=(20,), rates=(LOW_HZ, HIGH_HZ), moves=False):
    """Measure every block at this corner in $SIGNOFF_DIR, write the parameter file there, run the logic bench's
    sweep on it and return
      params       the parameter file as a dict (model/params.py)
      params_file  its path
      picks        {ratio: {"band", "icp_code", "tap", "vctrl"}} for the ratios asked for, as the logic picked
      table        oscillator rows (band, vctrl, frequency, measured) of every band at every table point
      window       (low, high) control window in V
      sweep        the logic bench's whole sweep (analysis.parse_sweep)
      notes        which bands were measured in full and where each block's figures came from
    The ring's bands are planned for the output rates in rates, and the sweep holds the writes after a supply
    move when moves is set."""
    params, table, notes = measure_blocks(rates)
    path = write_params(params, notes)
    summarise(params, notes, path)
    sweep = run_logic(path, moves)
    picks = {}
    for ratio in ratios:
        if ratio not in sweep["picks"]:
            raise CalibrationError(f"the sweep has no ratio {ratio}")
        line = sweep["picks"][ratio]
        picks[ratio] = {key: line[key] for key in ("band", "icp_code", "tap", "vctrl")}
    return {"params": params, "params_file": path, "picks": picks, "table": table, "window": params["window"],
            "sweep": sweep, "notes": notes}
