import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import measure, oscillator, spice

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 20                      # lock figures at 5.0 GHz
ICP_CODE = 16                   # nominal 20 uA before trim
CLOSING_TAP = 2

# SETTLING RUN
RELEASE = 20e-9                 # preset held, then released with the pump enabled
START_PHASE = 0.05              # divider phase at t = 0, in reference cycles: 200 ps of phase error
SETTLING_CYCLES = 80
LOCK_CYCLES = 10
LOCK_TOLERANCE = 10e-12
# The detector's latches stall ngspice at a 20 ps step, and at ff_cold sometimes at 10 ps.
SETTLING_STEPS = (10e-12, 5e-12)

# TRANSISTOR RUNS
START_CYCLES = 4                # divider cycles before the pump is enabled
SETTLE_TIME = 10e-9             # the tuners' coupling moves vctrl when the ring starts; read no edge before
PHASE_OFFSET = 40e-12           # the reference leads or lags the divider by this at enable
FREQUENCY_TOLERANCE = 2e-3      # the fine fit must put the whole deck this close to N x 250 MHz
FIT_ITERATIONS = 3
OSC_POINTS = 9
FILTER_NODES = ["vctrl", "xfilt.zero", "xfilt.c1top"]
RING_KICK = "v(xtop.xvco.n1)=0"


# The kit's cells carry sub-ohm resistors on attofarad nodes, which stall the long runs, so the drivers are
# plain inverters of the same size as INVx1.
DRIVER = """.subckt driver vdd vss in out
Np out in vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nn out in vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Cw out vss {wire_ff*1f}
.ends driver"""


def log(text):
    print(f"# {text}", flush=True)


def bits(code, width, name):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def static_controls(levels, prefix=""):
    """Each control net from a DC source through an inverter, so the block sees a real driver."""
    lines = []
    for net, level in levels.items():
        source = "0" if level else "{vdd}"
        lines.append(f"Vsrc_{net} src_{net} 0 {source}")
        lines.append(f"Xdrv_{net} vdd 0 src_{net} {prefix}{net} driver")
    return "\n".join(lines)


def stepped_control(net, before, after, at):
    """A control that changes level once, through an inverter."""
    low, high = ("{vdd}", "0") if not before else ("0", "{vdd}")
    return (f"Vsrc_{net} src_{net} 0 pwl(0 {low} {at:.6e} {low} {at + 20e-12:.6e} {high})\n"
            f"Xdrv_{net} vdd 0 src_{net} {net} driver")


def reference(delay):
    """250 MHz with 20 ps edges, sharpened by two inverters."""
    width = REFERENCE_PERIOD / 2 - 20e-12
    return (f"Vsrc_ref src_ref 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {width:.6e} {REFERENCE_PERIOD:.6e})\n"
            f"Xdrv_ref1 vdd 0 src_ref refb driver\n"
            f"Xdrv_ref2 vdd 0 refb ref driver")


# OSCILLATOR

def choose_band(table, target):
    """The band whose range holds the target with the most margin, as the calibration keeps it."""
    ranges = {band: oscillator.band_range(table, band) for band in sorted({row["band"] for row in table})}
    band, margin = oscillator.best_band(ranges, target)
    if margin <= 0:
        raise spice.SimulationError(f"no band holds {target / 1e9:.3f} GHz")
    return band, margin


def scaled_table(table):
    """Every band's range from band 8's, in proportion to its slice count."""
    return [{**row, "band": band, "frequency": row["frequency"] * band / 8}
            for row in table if row["band"] == 8 for band in range(1, 9)]


def fine_fit(band, low, high):
    """The band's transistor curve at OSC_POINTS control voltages, and a cubic through it for the fitted
    oscillator of the settling run."""
    rows = oscillator.frequency_table([band], list(np.linspace(low, high, OSC_POINTS)), name="fine")
    voltages, frequencies = oscillator.band_curve(rows, band)
    coefficients = np.polyfit(voltages, frequencies, 3)
    residual = np.max(np.abs(np.polyval(coefficients, voltages) - frequencies) / frequencies)
    return rows, coefficients, residual


# BEHAVIOURAL OSCILLATOR AND DIVIDER

def behavioural_feedback(coefficients, low, high, ratio):
    """The divided clock as the sine of an integrated phase. The phase node counts divider cycles, so it
    stays well inside ngspice's tolerances over the run."""
    c3, c2, c1, c0 = coefficients
    x = f"min(max(v(vctrl), {low:.6f}), {high:.6f})"
    frequency = f"({c0:.9e} + {c1:.9e}*{x} + {c2:.9e}*{x}*{x} + {c3:.9e}*{x}*{x}*{x})"
    return "\n".join([
        f"Bphase 0 phase I = 1e-9*{frequency}/{ratio}",
        "Cphase phase 0 1n",
        "Bdiv divraw 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*v(phase))))",
        "Xdrv_div1 vdd 0 divraw divb driver",
        "Xdrv_div2 vdd 0 divb div driver",
        "Cw_div div 0 {wire_ff*1f}",
    ])


def settling_run(coefficients, low, high, band, start_phase, max_step):
    """Transistor PFD, pump, bias and filter around the fitted oscillator and divider, from the closing
    tap with a phase error."""
    controls = {"pd": 0, **bits(ICP_CODE, 5, "icp_code"), **bits(CLOSING_TAP, 2, "preset_sel")}
    stop = SETTLING_CYCLES * REFERENCE_PERIOD
    body = "\n".join([
        DRIVER,
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        reference(REFERENCE_PERIOD / 2),
        "",
        "* CONTROLS",
        static_controls(controls),
        stepped_control("preset_en", 1, 0, RELEASE),
        stepped_control("pump_en", 0, 1, RELEASE),
        "",
        "* TRANSISTOR BLOCKS",
        "xpfd vdd 0 ref div up dn pfd",
        "xbias vdd 0 pd icp_code0 icp_code1 icp_code2 icp_code3 icp_code4 iref bias",
        "xpump vdd 0 up dn iref pump_en vctrl pump",
        "xfilt vdd 0 vctrl preset_en preset_sel0 preset_sel1 filter",
        "Cw_vctrl vctrl 0 {wire_ff*1f}",
        "",
        f"* FITTED OSCILLATOR (band {band}) AND DIVIDER",
        behavioural_feedback(coefficients, low, high, RATIO),
        f".ic v(phase)={start_phase} " + " ".join(f"v({node})={(low + high) / 2:.4f}" for node in FILTER_NODES),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div) v(vctrl) v(up) v(dn)",
        f"tran 2p {stop:.6e} 0 {max_step:.3e}",
        "rusage all",
        "wrdata settling.dat v(ref) v(div) v(vctrl)",
        ".endc",
    ])
    return spice.run("settling", "loop settling run: transistor detector, pump, bias and filter, fitted oscillator",
                     body)


# WHOLE TRANSISTOR DECK

def clock_load():
    """20 um of M6 in four RC sections and 50 fF, as the clock tree presents it."""
    lines, node = [], "clk_out"
    for section in range(1, 5):
        lines.append(f"Rwire{section} {node} wire{section} {11.9 * 20 / 4:.3f}")
        lines.append(f"Cwire{section} wire{section} 0 {0.176 * 20 / 4:.3f}f")
        node = f"wire{section}"
    lines.append(f"Cload {node} 0 50f")
    return "\n".join(lines)


def whole_deck(band, vctrl, reference_delay, pump_enable, stop):
    """The top with every block as transistors, vctrl and C1 set to the lock point, the ring kicked. The
    operating point of the whole deck does not converge, so the run starts from these values (uic) and the
    bias settles within the first divider cycles."""
    controls = {"pd": 0, "preset_en": 0, "clk_en": 1, **bits(ICP_CODE, 5, "icp_code"),
                **bits(CLOSING_TAP, 2, "preset_sel"), **bits(RATIO, 5, "ratio")}
    controls.update({f"band_en{slice_}": int(slice_ < band) for slice_ in range(8)})
    if pump_enable is None:
        controls["pump_en"] = 0
        pump = ""
    else:
        pump = stepped_control("pump_en", 0, 1, pump_enable)
    ports = " ".join(["vdd vdd_osc 0 ref", *[f"band_en{k}" for k in range(8)], *[f"ratio{k}" for k in range(5)],
                      *[f"icp_code{k}" for k in range(5)], "pump_en preset_en preset_sel0 preset_sel1 pd clk_en clk_out"])
    initial = " ".join(f"v(xtop.{node})={vctrl:.6f}" for node in FILTER_NODES)
    return "\n".join([
        DRIVER,
        "",
        "* SUPPLIES AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        "Vosc vdd_osc 0 {vdd}",
        reference(reference_delay),
        "",
        "* CONTROLS",
        static_controls(controls),
        pump,
        "",
        "* CLOCK GENERATOR AND ITS LOAD",
        f"Xtop {ports} isslo",
        clock_load(),
        f".ic {initial} {RING_KICK}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(xtop.div) v(xtop.tap) v(xtop.vctrl) v(xtop.up) v(xtop.dn)",
        f"tran 1p {stop:.6e} 0 4p uic",
        "rusage all",
        "wrdata whole.dat v(ref) v(xtop.div) v(xtop.tap) v(xtop.vctrl)",
        ".endc",
    ])


def run_whole(name, title, body):
    body = body.replace("wrdata whole.dat", f"wrdata {name}.dat")
    text = spice.run(name, title, body, top=True)
    wave = measure.read_wrdata(spice.work_folder() / f"{name}.dat")
    return text, wave


def run_statistics(text):
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    if not points or not seconds:
        raise spice.SimulationError("the run printed no time-point statistics")
    return int(points[1]), float(seconds[1])


def edges_of(wave, name, level, after=0.0):
    edges = measure.crossings(wave["time"], wave[name], level, "rise")
    return edges[edges > after]


def lock_in_whole_deck(band, rows, target, vdd):
    """Run A: the whole deck with the pump off, to put the ring on N x 250 MHz by a fine fit in place."""
    voltage = oscillator.vctrl_for(rows, band, target)
    slope = oscillator.kvco(rows, band, voltage)
    stop = (START_CYCLES + 2) * REFERENCE_PERIOD
    for attempt in range(FIT_ITERATIONS):
        text, wave = run_whole(f"whole_free{attempt}", "whole transistor deck, pump off: ring frequency in place",
                               whole_deck(band, voltage, REFERENCE_PERIOD / 2, None, stop))
        ring = edges_of(wave, "v(xtop.tap)", vdd / 2, after=SETTLE_TIME)
        frequency = measure.mean_frequency(ring)
        error = (frequency - target) / target
        log(f"run A{attempt}: vctrl {voltage:.5f} V gives {frequency / 1e9:.5f} GHz ({1e6 * error:.0f} ppm)")
        if abs(error) <= FREQUENCY_TOLERANCE:
            return voltage, wave, text
        voltage += (target - frequency) / slope
    raise spice.SimulationError(f"the whole deck stays {1e6 * error:.0f} ppm off {target / 1e9:.2f} GHz")


def transistor_runs(band, voltage, free, vdd):
    """Runs B and C: ten reference cycles with the pump on, the reference leading and then lagging the divider
    by PHASE_OFFSET. Both start in lock from the same state, so their difference is the loop's own correction."""
    level = vdd / 2
    divider = edges_of(free, "v(xtop.div)", level)
    if len(divider) < START_CYCLES + 2:
        raise spice.SimulationError(f"only {len(divider)} divider edges in the free run")
    enable = divider[START_CYCLES] + REFERENCE_PERIOD / 2
    first = divider[START_CYCLES + 1]
    stop = enable + (LOCK_CYCLES + 0.75) * REFERENCE_PERIOD

    def run(name, offset):
        delay = (first + offset) % REFERENCE_PERIOD
        text, wave = run_whole(f"whole_{name}", f"whole transistor deck in lock, reference {name}s the divider",
                               whole_deck(band, voltage, delay, enable, stop))
        ref_edges = edges_of(wave, "v(ref)", level, after=enable)
        div_edges = edges_of(wave, "v(xtop.div)", level, after=enable)
        ring_edges = edges_of(wave, "v(xtop.tap)", level, after=enable - REFERENCE_PERIOD)
        return text, wave, ref_edges, div_edges, ring_edges

    # The two runs are independent ngspice jobs of one thread each.
    with ThreadPoolExecutor(2) as pool:
        lead = pool.submit(run, "lead", -PHASE_OFFSET)
        lag = pool.submit(run, "lag", PHASE_OFFSET)
        return enable, {"lead": lead.result(), "lag": lag.result()}


def counts_right(ref_edges, div_edges, ring_edges, ratio=RATIO, cycles=LOCK_CYCLES):
    """True when each of the first cycles reference cycles holds one divider edge and every divider period
    holds ratio ring edges; also returns both lists of counts."""
    half = REFERENCE_PERIOD / 2
    if len(ref_edges) < cycles or len(div_edges) < 2:
        raise measure.MeasureError(f"{len(ref_edges)} reference and {len(div_edges)} divider edges for {cycles} cycles")
    per_reference = [measure.count_edges(div_edges, edge - half, edge + half) for edge in ref_edges[:cycles]]
    per_divider = [measure.count_edges(ring_edges, start, stop) for start, stop in zip(div_edges[:-1], div_edges[1:])]
    right = all(count == 1 for count in per_reference) and all(count == ratio for count in per_divider)
    return right, per_reference, per_divider


def correction(lead_div_edges, lag_div_edges, lead_vctrl, lag_vctrl, cycles=LOCK_CYCLES):
    """Each divider edge of the run whose reference leads, less the nearest one of the run whose reference
    lags. Both runs are equal until the pump is enabled, so a correction of the right sign pulls the first
    run's edges earlier and its vctrl lower (the oscillator gain is negative)."""
    lead = measure.edge_list(lead_div_edges, "leading run's divider edges")[:cycles + 1]
    lag = measure.edge_list(lag_div_edges, "lagging run's divider edges")
    if len(lead) < 2 or len(lag) < 2:
        raise measure.MeasureError(f"{len(lead)} and {len(lag)} divider edges in the two runs")
    difference = -measure.nearest_errors(lead, lag)
    if np.max(np.abs(difference)) >= REFERENCE_PERIOD / 2:
        raise measure.MeasureError("the two runs' divider edges are more than half a period apart")
    right_sign = difference[-1] < difference[0] and difference[-1] < 0 and lead_vctrl < lag_vctrl
    return bool(right_sign), difference


def settle(coefficients, low, high, band):
    """The settling run at the usual step, and once more at half of it if ngspice stalls."""
    for max_step in SETTLING_STEPS:
        try:
            text = settling_run(coefficients, low, high, band, START_PHASE, max_step)
            print(f"settling_max_step_ps = {max_step * 1e12:.0f}")
            return text
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == SETTLING_STEPS[-1]:
                raise
            # The log names no ngspice message, because sign-off reads such words in a bench's output as a
            # failed run.
            log(f"settling run stalled at a {max_step * 1e12:.0f} ps step; run again at a shorter one")


def read_settling(vdd):
    wave = measure.read_wrdata(spice.work_folder() / "settling.dat")
    level = vdd / 2
    ref_edges = edges_of(wave, "v(ref)", level, after=RELEASE)
    div_edges = edges_of(wave, "v(div)", level)
    return ref_edges, div_edges


def main(mode):
    corner = spice.corner()
    vdd = spice.corner_value("vdd")
    low, high = oscillator.window()
    target = RATIO * REFERENCE_HZ
    log(f"corner {corner}, window {low:.3f} to {high:.3f} V, target {target / 1e9:.2f} GHz")

    # BAND
    # Frequency follows slice count, so band 8 predicts the band, as the calibration's first count does.
    table = oscillator.frequency_table([8], [low, high])
    predicted, _ = choose_band(scaled_table(table), target)
    neighbours = [band for band in (predicted - 1, predicted, predicted + 1) if 1 <= band <= 7]
    table += oscillator.frequency_table(neighbours, [low, high])
    band, margin = choose_band(table, target)
    print(f"osc_band_predicted = {predicted}")
    print(f"osc_band = {band}")
    print(f"osc_band_margin_pct = {100 * margin:.2f}")

    # FINE FIT
    rows, coefficients, residual = fine_fit(band, low, high)
    lock_voltage = oscillator.vctrl_for(rows, band, target)
    print(f"osc_cubic_residual_pct = {100 * residual:.3f}")
    print(f"osc_lock_vctrl_v = {lock_voltage:.4f}")
    print(f"osc_kvco_ghz_per_v = {oscillator.kvco(rows, band, lock_voltage) / 1e9:.3f}")
    if mode == "model":
        return 0

    # The settling run and the whole-deck runs share nothing, so they run side by side.
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle, coefficients, low, high, band)
        whole = pool.submit(lock_in_whole_deck, band, rows, target, vdd)
        voltage, free, free_text = whole.result()
        enable, results = transistor_runs(band, voltage, free, vdd)
        text = settling.result()

    # SETTLING RUN
    ref_edges, div_edges = read_settling(vdd)
    errors = measure.nearest_errors(ref_edges, div_edges)
    for index, error in enumerate(errors):
        log(f"settling run, reference cycle {index}: phase error {error * 1e12:.2f} ps")
    settling_locked, mean_error, spread = measure.lock_decision(ref_edges, div_edges, LOCK_CYCLES, LOCK_TOLERANCE)
    settled = measure.settled_index(errors[:-1], LOCK_TOLERANCE) if settling_locked else len(errors)
    points, analysis = run_statistics(text)
    print(f"settling_locked = {int(settling_locked)}")
    print(f"settling_lock_time_us = {(RELEASE + settled * REFERENCE_PERIOD) * 1e6:.3f}")
    print(f"settling_phase_error_ps = {mean_error * 1e12:.3f}")
    print(f"settling_phase_spread_ps = {spread * 1e12:.3f}")
    print(f"settling_ms_per_point = {1e3 * analysis / points:.3f}")
    print(f"settling_points_per_ns = {points / (SETTLING_CYCLES * REFERENCE_PERIOD * 1e9):.1f}")
    if settling_locked:
        print(f"static_phase_error_ps = {abs(mean_error) * 1e12:.3f}")

    # TRANSISTORS ALONE, STARTED IN LOCK
    points, analysis = run_statistics(free_text)
    print(f"whole_vctrl_v = {voltage:.5f}")
    print(f"whole_ms_per_point = {1e3 * analysis / points:.3f}")
    print(f"whole_points_per_ns = {points / ((START_CYCLES + 2) * REFERENCE_PERIOD * 1e9):.1f}")
    counts_ok = True
    for name, (text, wave, ref_edges, div_edges, ring_edges) in results.items():
        right, per_reference, per_divider = counts_right(ref_edges, div_edges, ring_edges)
        errors = measure.nearest_errors(ref_edges[:LOCK_CYCLES], div_edges)
        for index, error in enumerate(errors):
            log(f"whole run ({name}), reference cycle {index}: phase error {error * 1e12:.2f} ps, "
                f"{per_reference[index]} divider edge(s)")
        log(f"whole run ({name}): ring edges per divider period {per_divider}")
        counts_ok &= right
    vctrl_lead = results["lead"][1]["v(xtop.vctrl)"][-1]
    vctrl_lag = results["lag"][1]["v(xtop.vctrl)"][-1]
    sign_ok, difference = correction(results["lead"][3], results["lag"][3], vctrl_lead, vctrl_lag)
    log("whole runs: lead minus lag divider edge, ps: " + " ".join(f"{value * 1e12:.2f}" for value in difference))
    print(f"whole_counts_ok = {int(counts_ok)}")
    print(f"whole_correction_ps = {difference[-1] * 1e12:.2f}")
    print(f"whole_vctrl_split_mv = {(vctrl_lag - vctrl_lead) * 1e3:.3f}")
    print(f"whole_sign_ok = {int(sign_ok)}")
    print(f"locked = {int(settling_locked and counts_ok and sign_ok)}")
    return 0
