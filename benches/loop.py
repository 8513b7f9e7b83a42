import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from benches import calibration, ring as ring_decks
from model import agreement, analysis, lock_figures, measure, oscillator, spice

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 20                      # lock figures at 5.0 GHz
CODE_BITS = 6                   # pump trim

# SETTLING RUN
RELEASE = 8e-9                  # preset released and pump enabled mid-way between reference edges
START_PHASE = 0.05              # divider phase at t = 0, in reference cycles: 200 ps of phase error
FIRST_CYCLES = 40               # reference cycles after release before the first reading
SEGMENT_CYCLES = 5              # cycles added between readings
CAP_CYCLES = 350                # 1.4 us; ss_hot settled at cycle 280 in the last clean-clone run
LOCK_CYCLES = 10
LOCK_TOLERANCE = 10e-12         # spread of the phase error over LOCK_CYCLES
# The mean phase error of the settled window may differ from that of the LOCK_CYCLES before it by this
# much. Against one window before, on the R C1 tail of about 30 cycles at ss_hot, it left under 9 ps to
# go; the spread alone admitted a window still 31 ps from the end of that tail.
DRIFT_TOLERANCE = 2.5e-12
# The settled window's mean must lie within the drift of each of this many windows of LOCK_CYCLES before
# it. With one, a window on a shallow turning point passed: at ff_cold on the six-bit pump the window from
# cycle 67 began where the error turned and read -44.3 ps against a -55.3 ps lock point
# (doc/failures.md). With two, an exponential tail of 30 cycles leaves under 3 ps to go.
HELD_WINDOWS = 2
# The straight line through the window's phase errors may move by this much across it. It rejects a window
# on a turning point, whose mean the two sides of the turn hold near that of the window before, as at
# ff_cold with the level-corrected pump (doc/failures.md). It is twice the drift, because a cycle-to-cycle
# ripple as wide as the spread allows reads as 3 ps of trend.
TREND_TOLERANCE = 5e-12
# The detector's latches stall ngspice at a 20 ps step, and at ff_cold the drivers' outputs stall it at
# 10 ps and at 8 ps (doc/failures.md).
SETTLING_STEPS = (10e-12, 5e-12)

# TRANSISTOR RUNS
START_CYCLES = 4                # divider cycles before the pump is enabled
SETTLE_TIME = 10e-9             # the tuners' coupling moves vctrl when the ring starts; read no edge before
PHASE_OFFSET = 40e-12           # the reference leads or lags the lock point by this at enable
FREQUENCY_TOLERANCE = 5e-4      # the fine fit must put the whole deck this close to N x 250 MHz
# The ring's frequency over the second half of run A's reading may differ from that over the first by this
# much. With C1 and vctrl started equal, the ring's start lifts vctrl by about 13 mV at tt through the
# tuners' gates, and the frequency still rose by 0.34% over the reading while C1 took up that charge, so
# every locked run drifted (doc/failures.md).
RELAX_TOLERANCE = 5e-4
FIT_ITERATIONS = 4
C1_OVER_C2 = 30 / 1.9           # the filter's C1 over C2
OSC_POINTS = 9
FIT_DEGREES = (6, 5, 4, 3)
FILTER_NODES = ["vctrl", "xfilt.zero", "xfilt.c1top"]
RING_KICK = "v(xtop.xvco.n1)=0"
FILTER_RAIL = "v(vdd_osc)={vdd}"      # so that uic starts C1 and C2 at vctrl less vdd
JOBS = 3                        # ngspice runs side by side: the settling run and two others

# STEP RESPONSES
PHASE_STEP = PHASE_OFFSET       # every reference edge from the step on comes this much earlier
RATIO_BEFORE = 19               # ratio step of one, 19 to 20, in the band picked at 20
SETTLING_STEP_CYCLES = 60
WHOLE_STEP_CYCLES = 10
BASELINE_CYCLES = 10
RATIO_SWITCH_EDGE = 12          # divider edge of the settling deck from which the ratio is 20

# LOCKED FIGURES
POWER_CORNERS = ("tt",)
SPUR_CORNERS = ("ss_hot",)
LOW_RATIO = 10                  # 2.5 GHz for the power ratio
LOW_RATE_CYCLES = 4             # reference cycles read for power at 2.5 GHz
SPUR_RUN_CYCLES = 10            # reference cycles after enable in the run at the lock point
SPUR_CYCLES = 8                 # the last of them, read for the spur


# The kit's cells carry sub-ohm resistors on attofarad nodes, which stall the long runs, so the drivers are
# plain inverters of the same size as INVx1.
DRIVER = """.subckt driver vdd vss in out
Np out in vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nn out in vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Cw out vss {wire_ff*wire_scale*1f}
.ends driver"""


def log(text):
    print(f"# {text}", flush=True)


def figure(name, value, run):
    """One figure line, with the run that made it after the value."""
    print(f"{name} = {value}  # {run}", flush=True)


def bits(code, width, name):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def static_controls(levels, supply="vdd"):
    """Each control net from a DC source through an inverter, so the block sees a real driver."""
    lines = []
    for net, level in levels.items():
        source = "0" if level else "{vdd}"
        lines.append(f"Vsrc_{net} src_{net} 0 {source}")
        lines.append(f"Xdrv_{net} {supply} 0 src_{net} {net} driver")
    return "\n".join(lines)


def stepped_control(net, before, after, at, supply="vdd"):
    """A control that changes level once, through an inverter."""
    low, high = ("{vdd}", "0") if not before else ("0", "{vdd}")
    return (f"Vsrc_{net} src_{net} 0 pwl(0 {low} {at:.6e} {low} {at + 20e-12:.6e} {high})\n"
            f"Xdrv_{net} {supply} 0 src_{net} {net} driver")


def reference_pulse(delay):
    width = REFERENCE_PERIOD / 2 - 20e-12
    return f"pulse(0 {{vdd}} {delay:.6e} 20p 20p {width:.6e} {REFERENCE_PERIOD:.6e})"


def reference(delay, supply="vdd", stepped=False):
    """250 MHz with 20 ps edges, sharpened by two inverters. A stepped reference switches to a second source
    PHASE_STEP earlier when the session sets step_sel high."""
    drivers = f"Xdrv_ref1 {supply} 0 src_ref refb driver\nXdrv_ref2 {supply} 0 refb ref driver"
    if not stepped:
        return f"Vsrc_ref src_ref 0 {reference_pulse(delay)}\n{drivers}"
    return "\n".join([
        f"Vsrc_ref_before ref_before 0 {reference_pulse(delay)}",
        f"Vsrc_ref_after ref_after 0 {reference_pulse(delay - PHASE_STEP)}",
        "Vstep_sel step_sel 0 dc 0",
        "Bsrc_ref src_ref 0 V = v(step_sel) > 0.5 ? v(ref_after) : v(ref_before)",
        drivers,
    ])


# PICKS

@dataclass(frozen=True)
class Pick:
    """The codes that the logic closes the loop with at one ratio."""
    band: int
    icp_code: int
    tap: int
    lock_phase: float | None = None     # detector's zero-charge phase error, s, when the calibration knows it

    def __post_init__(self):
        if self.band not in range(1, 9) or self.icp_code not in range(2 ** CODE_BITS) or self.tap not in range(4):
            raise spice.SimulationError(f"band {self.band}, icp_code {self.icp_code} and tap {self.tap} "
                                        f"are not codes the loop takes")


def pick_of(calibration, ratio):
    """The Pick at one ratio from the result of benches/calibration.py, calibrate, from its picks or else from the
    logic's whole sweep. The lock point is the zero crossing of the detector's table at the picked code when
    the result holds the tables."""
    try:
        line = (calibration.get("picks") or {}).get(ratio) or calibration["sweep"]["picks"][ratio]
        if line.get("fail"):
            raise ValueError("the logic set fail")
        pick = Pick(int(line["band"]), int(line["icp_code"]), int(line["tap"]))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise spice.SimulationError(f"the calibration holds no whole pick at ratio {ratio}: {error!r}") from None
    params = calibration.get("params") or {}
    if "pfd_phase" in params and all(f"pfd_charge_code{code}" in params for code in analysis.DETECTOR_CODES):
        lock_phase, _ = analysis.lock_point_at(params, pick.icp_code)
        pick = Pick(pick.band, pick.icp_code, pick.tap, float(lock_phase))
    return pick


def band_rows(calibration, band):
    """The calibration's transistor rows of one band when it measured every point of it, else None."""
    rows = [row for row in calibration.get("table") or [] if row["band"] == band and row.get("measured", True)]
    return rows if len(rows) == OSC_POINTS else None


# OSCILLATOR

def polynomial(rows, band):
    """The polynomial through one band's points for the fitted oscillator of the settling run, and its worst
    error as a share of frequency. At ss_hot a cubic misses band 8's curve by 2% and its slope at lock by
    15%, so the degree is the highest up to FIT_DEGREES[0] that falls monotonically over the points."""
    voltages, frequencies = oscillator.band_curve(rows, band)
    span = np.linspace(voltages[0], voltages[-1], 401)
    for degree in FIT_DEGREES:
        coefficients = np.polyfit(voltages, frequencies, degree)
        if np.all(np.polyval(np.polyder(coefficients), span) < 0):
            residual = np.max(np.abs(np.polyval(coefficients, voltages) - frequencies) / frequencies)
            return coefficients, residual
    raise spice.SimulationError(f"no polynomial of degree {FIT_DEGREES[-1]} to {FIT_DEGREES[0]} falls "
                                f"monotonically through band {band}'s points")


def fine_fit(band, low, high):
    """The band's transistor curve at OSC_POINTS control voltages, and its polynomial."""
    rows = ring_decks.frequency_table([band], list(np.linspace(low, high, OSC_POINTS)), name="fine")
    return (rows, *polynomial(rows, band))


# BEHAVIOURAL OSCILLATOR AND DIVIDER

def behavioural_feedback(coefficients, low, high, ratio):
    """The divided clock as the sine of an integrated phase. The phase node counts divider cycles, so it
    stays well inside ngspice's tolerances over the run."""
    x = f"min(max(v(vctrl), {low:.6f}), {high:.6f})"
    frequency = f"{coefficients[0]:.9e}"
    for coefficient in coefficients[1:]:
        frequency = f"({frequency})*{x} + {coefficient:.9e}"
    return "\n".join([
        f"Bphase 0 phase I = 1e-9*({frequency})/{ratio}",
        "Cphase phase 0 1n",
        "Bdiv divraw 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*v(phase))))",
        "Xdrv_div1 vdd 0 divraw divb driver",
        "Xdrv_div2 vdd 0 divb div driver",
        "Cw_div div 0 {wire_ff*wire_scale*1f}",
    ])


# NGSPICE SESSION

class Session:
    """ngspice in pipe mode, so that a transient can pause at a time, be read, and resume. Its whole output
    goes to NAME.log, never to the bench's output."""

    MARK = "end of command"

    def __init__(self, name, title, body):
        folder = spice.work_folder()
        self.name = name
        self.log_path = folder / f"{name}.log"
        (folder / f"{name}.sp").write_text(f"{title}\n{spice.preamble()}{body}\n.end\n")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def __enter__(self):
        self.command("set noaskquit")
        return self

    def __exit__(self, kind, value, trace):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        if kind is not None and self.process.poll() is None:
            self.process.kill()
        self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()
        return False

    def command(self, text):
        """The output of one command. An error line raises, as in a batch run."""
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except OSError:
            raise spice.SimulationError(f"{self.name}: ngspice has ended (see {self.log_path})") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise spice.SimulationError(f"{self.name}: ngspice ended during '{text}' (see {self.log_path})")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        found = spice.errors(output)
        if found:
            raise spice.SimulationError(f"{self.name}: {'; '.join(found[:3])} (see {self.log_path})")
        return output


# SETTLING DECISION

def cycle_means(time, value, ref_edges):
    """Mean of a waveform over each reference cycle (half a period either side of its edge)."""
    half = REFERENCE_PERIOD / 2
    return np.array([measure.net_charge(time, value, edge - half, edge + half) / REFERENCE_PERIOD
                     for edge in measure.edge_list(ref_edges, "reference edges")])


def cycle_errors(ref_edges, div_edges, end):
    """Phase error (nearest divider edge minus reference edge) and divider edge count of every reference
    cycle that the record holds whole. A cycle spans half a period either side of its reference edge."""
    ref_edges = measure.edge_list(ref_edges, "reference edges")
    div_edges = measure.edge_list(div_edges, "divider edges")
    if len(div_edges) == 0:
        raise measure.MeasureError("no divider edges")
    half = REFERENCE_PERIOD / 2
    whole = ref_edges[ref_edges + half <= end]
    counts = np.array([measure.count_edges(div_edges, edge - half, edge + half) for edge in whole], dtype=int)
    errors = measure.nearest_errors(whole, div_edges) if len(whole) else np.zeros(0)
    return errors, counts


def vctrl_tolerance(kvco, frequency, cycles=LOCK_CYCLES, tolerance=LOCK_TOLERANCE):
    """Spread of the per-cycle mean vctrl over `cycles` reference cycles that would move the divider's
    phase by `tolerance` over as many cycles again, for an oscillator of gain kvco (Hz/V) at frequency (Hz).
    A loop still on its slow tail can pass the turning point of its phase error with a small spread, while
    vctrl, and so the frequency, is still moving; this bound tells the two apart."""
    if not kvco or not np.isfinite(kvco) or not frequency > 0:
        raise measure.MeasureError(f"oscillator gain {kvco} Hz/V and frequency {frequency} Hz")
    return tolerance * frequency / (abs(kvco) * cycles * REFERENCE_PERIOD)


def first_settled(errors, counts, vctrl, vctrl_spread, cycles=LOCK_CYCLES, tolerance=LOCK_TOLERANCE,
                  drift=DRIFT_TOLERANCE, trend_limit=TREND_TOLERANCE, held=HELD_WINDOWS):
    """Index of the first of `cycles` consecutive reference cycles that each hold one divider edge, whose
    phase errors span at most the tolerance, whose mean lies within drift of the mean of each of the
    `held` runs of `cycles` cycles before them, whose least-squares line moves by at most trend_limit across
    them, and whose per-cycle mean vctrl spans at most vctrl_spread, or None. The errors need not lie near
    zero."""
    errors = measure.series(errors, "phase errors")
    counts = measure.series(counts, "divider edge counts")
    vctrl = measure.series(vctrl, "per-cycle vctrl")
    if not len(errors) == len(counts) == len(vctrl):
        raise measure.MeasureError(f"{len(errors)} phase errors, {len(counts)} edge counts and {len(vctrl)} "
                                   f"vctrl means")
    if cycles < 1 or held < 1:
        raise measure.MeasureError(f"cycles and held windows must be at least 1, not {cycles} and {held}")
    if not tolerance >= 0 or not vctrl_spread >= 0 or not drift >= 0 or not trend_limit >= 0:
        raise measure.MeasureError(f"tolerances must be zero or more, not {tolerance}, {drift}, {trend_limit} "
                                   f"and {vctrl_spread}")
    for start in range(held * cycles, len(errors) - cycles + 1):
        window = slice(start, start + cycles)
        means = [np.mean(errors[start - k * cycles:start - (k - 1) * cycles]) for k in range(1, held + 1)]
        if (np.all(counts[start - held * cycles:window.stop] == 1)
                and measure.peak_to_peak(errors[window]) <= tolerance
                and max(abs(np.mean(errors[window]) - mean) for mean in means) <= drift
                and abs(trend(errors[window])) * cycles <= trend_limit
                and measure.peak_to_peak(vctrl[window]) <= vctrl_spread):
            return start
    return None


def trend(values):
    """Least-squares slope of values against their index, per step; 0 for a single value."""
    values = measure.series(values, "values")
    if len(values) < 2:
        return 0.0
    index = np.arange(len(values))
    return float(np.polyfit(index, values, 1)[0])


def next_reading(settled_start, cycles_read, cap=CAP_CYCLES, segment=SEGMENT_CYCLES):
    """Reference cycles after release at which to read again, or None when the run is over: settled, or at
    the cap."""
    if cycles_read < 0 or segment < 1 or cap < 1:
        raise measure.MeasureError(f"cycles read {cycles_read}, segment {segment} and cap {cap}")
    if settled_start is not None or cycles_read >= cap:
        return None
    return min(cycles_read + segment, cap)


@dataclass
class StepRun:
    """A step response of one run: phase error less the locked one, per reference cycle."""
    name: str
    response: np.ndarray
    locked: float               # phase error before the step, s
    text: str                   # the run's log or its time-point statistics
    seconds: float


@dataclass
class Settling:
    name: str
    errors: np.ndarray
    counts: np.ndarray
    start: int | None           # first cycle of the settled window, None if the cap came first
    text: str
    max_step: float
    seconds: float
    reading: float = 0.0        # of the seconds, those spent writing and reading the record between segments
    vctrl: np.ndarray | None = None     # per-cycle mean vctrl, V
    vctrl_spread: float = 0.0   # the most that vctrl may span over a settled window, V
    phase_step: "StepRun | None" = None

    @property
    def window(self):
        """The settled cycles, or the last LOCK_CYCLES read when the run did not settle."""
        if self.start is None:
            return slice(max(len(self.errors) - LOCK_CYCLES, 0), len(self.errors))
        return slice(self.start, self.start + LOCK_CYCLES)

    @property
    def mean(self):
        return float(np.mean(self.errors[self.window]))

    @property
    def spread(self):
        return measure.peak_to_peak(self.errors[self.window])

    @property
    def vctrl_span(self):
        return measure.peak_to_peak(self.vctrl[self.window])


# SETTLING RUN

SETTLING_BLOCKS = "\n".join([
    "* Newton may take up to 2000 iterations for the operating point. With 100 the ratio-step deck at ff_cold",
    "* found none, with singular matrices at the filter's series switch.",
    ".options itl1=2000",
    "",
    "* TRANSISTOR BLOCKS",
    "* The filter's capacitors return to the ring's rail, which carries no ring in these decks.",
    "Vosc vdd_osc 0 {vdd}",
    "xpfd vdd 0 ref div up dn pfd",
    "xbias vdd 0 pd icp_code0 icp_code1 icp_code2 icp_code3 icp_code4 icp_code5 iref bias",
    "xpump vdd 0 up dn iref pump_en vctrl pump",
    "xfilt vdd vdd_osc 0 vctrl preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 filter",
    "Cw_vctrl vctrl 0 {wire_ff*wire_scale*1f}",
])


def release_time(cycles):
    return RELEASE + cycles * REFERENCE_PERIOD


def reading_time(cycles):
    """A stop a quarter period after the last of `cycles` whole reference cycles, which holds that cycle's
    divider edge even when the edge is late."""
    return release_time(cycles) + REFERENCE_PERIOD / 4


def settling_deck(pick, coefficients, low, high, start_phase):
    """Transistor PFD, pump, bias and filter around the fitted oscillator and divider. The operating point is
    solved with the preset on, so vctrl sits on the picked tap and C1 on the same tap through its own
    string and switch, as the last count leaves them."""
    controls = {"pd": 0, **bits(pick.icp_code, CODE_BITS, "icp_code"), **bits(pick.tap, 2, "preset_sel"),
                **bits(pick.tap, 2, "hold_sel")}
    return "\n".join([
        DRIVER,
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        reference(REFERENCE_PERIOD / 2, stepped=True),
        "",
        "* CONTROLS",
        static_controls(controls),
        stepped_control("preset_en", 1, 0, RELEASE),
        stepped_control("pump_en", 0, 1, RELEASE),
        "",
        SETTLING_BLOCKS,
        "",
        f"* FITTED OSCILLATOR (band {pick.band}) AND DIVIDER",
        behavioural_feedback(coefficients, low, high, RATIO),
        f".ic v(phase)={start_phase}",
    ])


def read_settling(name, vdd):
    wave = measure.read_wrdata(spice.work_folder() / f"{name}.dat")
    level = vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], level, "rise")
    div_edges = measure.crossings(wave["time"], wave["v(div)"], level, "rise")
    errors, counts = cycle_errors(ref_edges[ref_edges > RELEASE], div_edges, wave["time"][-1])
    vctrl = cycle_means(wave["time"], wave["v(vctrl)"], ref_edges[ref_edges > RELEASE][:len(errors)])
    return errors, counts, vctrl


def settling_run(pick, coefficients, low, high, vdd, max_step, vctrl_spread):
    """The settling run, read every SEGMENT_CYCLES reference cycles and stopped at the first ten settled
    cycles or at CAP_CYCLES."""
    began = time.monotonic()
    reading = 0.0
    name = f"settling_{max_step * 1e12:.0f}ps"
    title = "loop settling run: transistor detector, pump, bias and filter, fitted oscillator"
    with Session(name, title, settling_deck(pick, coefficients, low, high, START_PHASE)) as session:
        for setting in ("set wr_singlescale", "set wr_vecnames", "save v(ref) v(div) v(vctrl)"):
            session.command(setting)
        session.command(f"stop when time > {reading_time(FIRST_CYCLES):.6e}")
        session.command(f"tran 2p {reading_time(CAP_CYCLES + SETTLING_STEP_CYCLES + 1):.6e} 0 {max_step:.3e}")
        while True:
            paused = time.monotonic()
            session.command(f"wrdata {name}.dat v(ref) v(div) v(vctrl)")
            errors, counts, vctrl = read_settling(name, vdd)
            start = first_settled(errors, counts, vctrl, vctrl_spread)
            reading += time.monotonic() - paused
            log(f"settling run: {len(errors)} cycles after release, "
                f"{'settled from cycle ' + str(start) if start is not None else 'not settled'}, "
                f"{(time.monotonic() - began) / 60:.1f} min")
            target = next_reading(start, len(errors))
            if target is None:
                break
            session.command("delete all")
            session.command(f"stop when time > {reading_time(target):.6e}")
            session.command("resume")
        text = session.command("rusage all")
        seconds = time.monotonic() - began
        step = None if start is None else settling_phase_step(session, name, vdd, len(errors))
    return Settling(name, errors, counts, start, text, max_step, seconds, reading, vctrl, vctrl_spread, step)


def settling_phase_step(session, name, vdd, cycles_read):
    """The phase step on the settled run, read over SETTLING_STEP_CYCLES reference cycles. It is applied at
    the last pause, a quarter period after the reference's falling edge, where both reference sources are
    low; the detector takes rising edges only, so this is the step mid-way between two reference edges."""
    began = time.monotonic()
    step = reading_time(cycles_read)
    session.command("alter vstep_sel dc=1")
    session.command("delete all")
    session.command(f"stop when time > {reading_time(cycles_read + SETTLING_STEP_CYCLES):.6e}")
    session.command("resume")
    session.command(f"wrdata {name}.dat v(ref) v(div) v(vctrl)")
    text = session.command("rusage all")
    ref_edges, div_edges = settling_edges(name, vdd)
    locked = lock_figures.baseline(ref_edges, div_edges, step, BASELINE_CYCLES)
    response = lock_figures.step_response(ref_edges, div_edges, step, SETTLING_STEP_CYCLES, locked)
    return StepRun(name, response, locked, text, time.monotonic() - began)


def settling_edges(name, vdd):
    wave = measure.read_wrdata(spice.work_folder() / f"{name}.dat")
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    div_edges = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    return ref_edges, div_edges


def settle(pick, coefficients, low, high, vdd, vctrl_spread):
    """The settling run at the usual step, and once more at half of it if ngspice stalls."""
    for max_step in SETTLING_STEPS:
        try:
            return settling_run(pick, coefficients, low, high, vdd, max_step, vctrl_spread)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == SETTLING_STEPS[-1]:
                raise
            # The log names no ngspice message, because sign-off reads such words in a bench's output as a
            # failed run.
            log(f"settling run stalled at a {max_step * 1e12:.0f} ps step; run again at a shorter one")


def polynomial_vctrl(coefficients, low, high, target):
    """The control voltage at which the fitted oscillator runs at target."""
    curve = lambda voltage: float(np.polyval(coefficients, voltage)) - target
    if curve(low) * curve(high) > 0:
        raise spice.SimulationError(f"the fitted oscillator does not reach {target / 1e9:.3f} GHz over the window")
    return float(brentq(curve, low, high, xtol=1e-7))


def ratio_step_deck(pick, coefficients, low, high, voltage, lock_phase, max_step, name):
    """The settling deck started in lock at RATIO_BEFORE, vctrl and C1 on the fitted oscillator's voltage for
    that rate and the divider at the lock point. The ratio is RATIO from divider edge RATIO_SWITCH_EDGE on,
    as a divider that takes a new ratio at the start of its next output period does when the ratio bits
    change mid-way before that edge."""
    controls = {"pd": 0, "preset_en": 0, "pump_en": 1, **bits(pick.icp_code, CODE_BITS, "icp_code"),
                **bits(pick.tap, 2, "preset_sel"), **bits(pick.tap, 2, "hold_sel")}
    start_phase = 0.5 - lock_phase / REFERENCE_PERIOD
    ratio = f"(v(phase) >= {RATIO_SWITCH_EDGE} ? {RATIO} : {RATIO_BEFORE})"
    initial = " ".join(f"v({node})={voltage:.6f}" for node in FILTER_NODES)
    stop = ratio_step_time() + (SETTLING_STEP_CYCLES + 0.75) * REFERENCE_PERIOD
    return "\n".join([
        DRIVER,
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        reference(REFERENCE_PERIOD / 2),
        "",
        "* CONTROLS",
        static_controls(controls),
        "",
        SETTLING_BLOCKS,
        "",
        f"* FITTED OSCILLATOR (band {pick.band}) AND DIVIDER",
        behavioural_feedback(coefficients, low, high, ratio),
        f".ic v(phase)={start_phase:.6f} {initial}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div) v(vctrl)",
        f"tran 2p {stop:.6e} 0 {max_step:.3e}",
        "rusage all",
        f"wrdata {name}.dat v(ref) v(div) v(vctrl)",
        ".endc",
    ])


def ratio_step_time():
    """Mid-way before the reference edge that divider edge RATIO_SWITCH_EDGE meets in lock."""
    return (RATIO_SWITCH_EDGE - 1) * REFERENCE_PERIOD


def settling_ratio_step(pick, coefficients, low, high, vdd, lock_phase):
    """The ratio step on the settling deck, at the usual step and once more at half of it if ngspice
    stalls. The locked error is the mean over the BASELINE_CYCLES before the step."""
    began = time.monotonic()
    voltage = polynomial_vctrl(coefficients, low, high, RATIO_BEFORE * REFERENCE_HZ)
    for max_step in SETTLING_STEPS:
        name = f"settling_ratio_{max_step * 1e12:.0f}ps"
        try:
            text = spice.run(name, "settling deck in lock at ratio 19: ratio step to 20",
                             ratio_step_deck(pick, coefficients, low, high, voltage, lock_phase, max_step, name))
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == SETTLING_STEPS[-1]:
                raise
            log(f"settling deck's ratio step stalled at a {max_step * 1e12:.0f} ps step; run again at a shorter one")
    ref_edges, div_edges = settling_edges(name, vdd)
    step = ratio_step_time()
    locked = lock_figures.baseline(ref_edges, div_edges, step, BASELINE_CYCLES)
    response = lock_figures.step_response(ref_edges, div_edges, step, SETTLING_STEP_CYCLES, locked)
    return StepRun(name, response, locked, text, time.monotonic() - began)


# WHOLE TRANSISTOR DECK

def clock_load():
    """20 um of M6 in four RC sections and 50 fF, as the clock tree presents it."""
    lines, node = [], "clk_out"
    for section in range(1, 5):
        lines.append(f"Rwire{section} {node} wire{section} {11.9 * 20 / 4:.3f}")
        lines.append(f"Cwire{section} wire{section} 0 {{{0.176e-15 * 20 / 4:.4g}*wire_scale}}")
        node = f"wire{section}"
    lines.append(f"Cload {node} 0 50f")
    return "\n".join(lines)


def divider_pin_load():
    """The logic's clock input at the end of 50 um of M4, the kit flow's lowest clock layer, in four RC sections.
    An INVx1's 6 fins of gate stand in for the 4 of the flip-flop clock pin or clock-tree buffer that the
    routed logic puts on clk_div. It is the plain driver of that size on the drivers' supply, because the kit
    cell stalls long runs and the logic's current is not the clock generator's."""
    lines, node = [], "div_out"
    for section in range(1, 5):
        lines.append(f"Rdiv_wire{section} {node} div_wire{section} {20.3 * 50 / 4:.3f}")
        lines.append(f"Cdiv_wire{section} div_wire{section} 0 {{{0.189e-15 * 50 / 4:.5g}*wire_scale}}")
        node = f"div_wire{section}"
    lines.append(f"Xlogic_div vdd_drv 0 {node} logic_div driver")
    return "\n".join(lines)


def whole_deck(pick, vctrl, reference_delay, pump_enable, stop, ratio=RATIO, ratio_after=None, kick=0.0):
    """The top with every block as transistors, C1 and the zero node set to the lock point and vctrl `kick`
    below it, the ring kicked. The operating point of the whole deck does not converge, so the run starts
    from these values (uic) and the bias settles within the first divider cycles. The ring's start lifts
    vctrl by the kick, which leaves the filter at one level. With ratio_after, the ratio bits change to it
    when the pump is enabled. The drivers of the reference and controls sit on vdd_drv, so that vdd and
    vdd_osc carry the clock generator's own current."""
    controls = {"pd": 0, "preset_en": 0, "clk_en": 1, **bits(pick.icp_code, CODE_BITS, "icp_code"),
                **bits(pick.tap, 2, "preset_sel"), **bits(pick.tap, 2, "hold_sel"), **bits(ratio, 5, "ratio")}
    controls.update({f"band_en{slice_}": int(slice_ < pick.band) for slice_ in range(8)})
    stepped = []
    if pump_enable is None:
        controls["pump_en"] = 0
    else:
        stepped.append(stepped_control("pump_en", 0, 1, pump_enable, "vdd_drv"))
    if ratio_after is not None:
        for net, level in bits(ratio_after, 5, "ratio").items():
            if level != controls[net]:
                stepped.append(stepped_control(net, controls.pop(net), level, pump_enable, "vdd_drv"))
    ports = " ".join(["vdd vdd_osc 0 ref", *[f"band_en{k}" for k in range(8)], *[f"ratio{k}" for k in range(5)],
                      *[f"icp_code{k}" for k in range(CODE_BITS)],
                      "pump_en preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 pd clk_en clk_out div_out"])
    levels = dict.fromkeys(FILTER_NODES, vctrl)
    levels["vctrl"] = vctrl - kick
    initial = " ".join(f"v(xtop.{node})={level:.6f}" for node, level in levels.items())
    return "\n".join([
        DRIVER,
        "",
        "* SUPPLIES AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        "Vosc vdd_osc 0 {vdd}",
        "Vdrv vdd_drv 0 {vdd}",
        reference(reference_delay, "vdd_drv"),
        "",
        "* CONTROLS",
        static_controls(controls, "vdd_drv"),
        *stepped,
        "",
        "* CLOCK GENERATOR AND ITS LOADS",
        f"Xtop {ports} isslo",
        clock_load(),
        divider_pin_load(),
        f".ic {initial} {FILTER_RAIL} {RING_KICK}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(xtop.div) v(xtop.tap) v(xtop.vctrl) v(xtop.xfilt.c1top) v(xtop.up) v(xtop.dn) v(clk_out) "
        "i(vdd) i(vosc)",
        f"tran 1p {stop:.6e} 0 4p uic",
        "rusage all",
        "wrdata whole.dat v(ref) v(xtop.div) v(xtop.tap) v(xtop.vctrl) v(xtop.xfilt.c1top) v(clk_out) i(vdd) "
        "i(vosc)",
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


@dataclass
class FreeRun:
    """The whole deck with the pump off, its ring fitted to ratio x 250 MHz."""
    pick: Pick
    ratio: int
    voltage: float
    wave: dict
    text: str
    name: str
    cpu: float = 0.0            # analysis time of every attempt, s
    kick: float = 0.0           # vctrl starts this far below C1, V


def relaxation(edges):
    """Frequency over the second half of an edge train less that over the first, as a share of the whole
    train's: how far the ring still moves while it is read."""
    edges = measure.edge_list(edges, "ring edges")
    if len(edges) < 5:
        raise measure.MeasureError(f"{len(edges)} ring edges are too few for a trend")
    middle = len(edges) // 2
    return (measure.mean_frequency(edges[middle:]) - measure.mean_frequency(edges[:middle + 1])) \
        / measure.mean_frequency(edges)


def start_kick(voltage, kick, vctrl_end, c1_end):
    """The step that the ring's start gives vctrl, from a run that started C1 at voltage and vctrl at voltage
    less kick: the charge that C2 and C1 hold at the end above their start, over C2. Sharing through R moves
    no charge, so the end need not be settled."""
    values = measure.series([voltage, kick, vctrl_end, c1_end], "filter levels")
    voltage, kick, vctrl_end, c1_end = values
    return float(kick + (vctrl_end - voltage) + C1_OVER_C2 * (c1_end - voltage))


def lock_in_whole_deck(pick, rows, target, vdd, ratio=RATIO, voltage=None, name="whole_free", kick=0.0):
    """Run A: the whole deck with the pump off, to put the ring on N x 250 MHz by a fine fit in place, from a
    start that does not relax. Each attempt takes the start kick from its own charge, and the next voltage
    from the mean vctrl over its reading and the frequency there."""
    if voltage is None:
        voltage = oscillator.vctrl_for(rows, pick.band, target)
    slope = oscillator.kvco(rows, pick.band, voltage)
    stop = (START_CYCLES + 2) * REFERENCE_PERIOD
    cpu = 0.0
    for attempt in range(FIT_ITERATIONS):
        run = f"{name}{attempt}"
        text, wave = run_whole(run, f"whole transistor deck at ratio {ratio}, pump off: ring frequency in place",
                               whole_deck(pick, voltage, REFERENCE_PERIOD / 2, None, stop, ratio, kick=kick))
        cpu += run_statistics(text)[1]
        ring = edges_of(wave, "v(xtop.tap)", vdd / 2, after=SETTLE_TIME)
        frequency = measure.mean_frequency(ring)
        error = (frequency - target) / target
        trend_share = relaxation(ring)
        level = measure.net_charge(wave["time"], wave["v(xtop.vctrl)"], ring[0], ring[-1]) / (ring[-1] - ring[0])
        kick_next = start_kick(voltage, kick, last_cycle_mean(wave, "v(xtop.vctrl)"),
                               last_cycle_mean(wave, "v(xtop.xfilt.c1top)"))
        log(f"run A{attempt} ({run}.log): C1 at {voltage:.5f} V, vctrl {1e3 * kick:.2f} mV below, gives "
            f"{frequency / 1e9:.5f} GHz ({1e6 * error:.0f} ppm), moving {1e6 * trend_share:.0f} ppm over the "
            f"reading; start kick {1e3 * kick_next:.2f} mV")
        if abs(error) <= FREQUENCY_TOLERANCE and abs(trend_share) <= RELAX_TOLERANCE:
            return FreeRun(pick, ratio, voltage, wave, text, run, cpu, kick)
        voltage = level + (target - frequency) / slope
        kick = kick_next
    raise spice.SimulationError(f"the whole deck stays {1e6 * error:.0f} ppm off {target / 1e9:.2f} GHz, moving "
                                f"{1e6 * trend_share:.0f} ppm over its reading")


def reference_delay(divider_edge, lock_phase, offset):
    """Delay of the reference source that puts its edges lock_phase plus offset ahead of the divider's. The
    phase error is the divider edge less the reference edge, so the reference moves the other way."""
    return (divider_edge - lock_phase - offset) % REFERENCE_PERIOD


def reference_lag(free, vdd):
    """Time from the start of the reference source's rise to ref's edge: the half of its 20 ps rise and its two
    inverters. The free run's source starts its rises at REFERENCE_PERIOD / 2 and every period after."""
    edges = edges_of(free.wave, "v(ref)", vdd / 2)
    if len(edges) < 2:
        raise spice.SimulationError(f"only {len(edges)} reference edges in the free run {free.name}")
    lags = (edges - REFERENCE_PERIOD / 2) % REFERENCE_PERIOD
    if np.ptp(lags) > 2e-12 or np.max(lags) > REFERENCE_PERIOD / 4:
        raise spice.SimulationError(f"the reference edges of {free.name} do not follow their source")
    return float(np.mean(lags))


def pump_enable(free, vdd):
    """(pump enable, first divider edge after it) of runs that repeat the free run until the enable."""
    divider = edges_of(free.wave, "v(xtop.div)", vdd / 2)
    if len(divider) < START_CYCLES + 2:
        raise spice.SimulationError(f"only {len(divider)} divider edges in the free run {free.name}")
    return divider[START_CYCLES] + REFERENCE_PERIOD / 2, divider[START_CYCLES + 1]


def locked_run(name, title, free, vdd, lock_phase, offset, cycles, ratio_after=None):
    """The free run again with the pump enabled mid-way between two divider edges and the reference offset
    from the lock point, for `cycles` reference cycles after the enable."""
    enable, first = pump_enable(free, vdd)
    stop = enable + (cycles + 0.75) * REFERENCE_PERIOD
    delay = reference_delay(first - reference_lag(free, vdd), lock_phase, offset)
    text, wave = run_whole(name, title, whole_deck(free.pick, free.voltage, delay, enable, stop, free.ratio,
                                                   ratio_after, free.kick))
    level = vdd / 2
    ref_edges = edges_of(wave, "v(ref)", level, after=enable)
    div_edges = edges_of(wave, "v(xtop.div)", level, after=enable)
    ring_edges = edges_of(wave, "v(xtop.tap)", level, after=enable - REFERENCE_PERIOD)
    return text, wave, ref_edges, div_edges, ring_edges


def lead_and_lag(pool, free, vdd, lock_phase):
    """Runs B and C: ten reference cycles with the pump on, the reference leading and then lagging the lock
    point by PHASE_OFFSET. Both start in lock from the same state, so their difference is the loop's own
    correction."""
    return {name: pool.submit(locked_run, f"whole_{name}", f"whole transistor deck in lock, reference {name}s the "
                              f"lock point", free, vdd, lock_phase, offset, LOCK_CYCLES)
            for name, offset in (("lead", PHASE_OFFSET), ("lag", -PHASE_OFFSET))}


def whole_ratio_step(free20, rows, vdd, lock_phase):
    """The whole deck in lock at RATIO_BEFORE in the band picked at RATIO, the ratio bits set to RATIO when
    the pump is enabled, which is mid-way between two reference edges. The run starts at the step, so the
    locked error is the detector table's lock point. The ring's fit starts from the table's voltage moved
    by the offset that the fit at RATIO found."""
    pick = free20.pick
    target = RATIO_BEFORE * REFERENCE_HZ
    offset = free20.voltage - oscillator.vctrl_for(rows, pick.band, RATIO * REFERENCE_HZ)
    voltage = oscillator.vctrl_for(rows, pick.band, target) + offset
    free = lock_in_whole_deck(pick, rows, target, vdd, RATIO_BEFORE, voltage, f"whole_free_n{RATIO_BEFORE}_",
                              free20.kick)
    began = time.monotonic()
    name = "whole_ratio_step"
    text, wave, ref_edges, div_edges, _ = locked_run(name, f"whole transistor deck in lock at ratio {RATIO_BEFORE}: "
                                                     f"ratio step to {RATIO}", free, vdd, lock_phase, 0.0,
                                                     WHOLE_STEP_CYCLES, RATIO)
    enable, _ = pump_enable(free, vdd)
    response = lock_figures.step_response(ref_edges, div_edges, enable, WHOLE_STEP_CYCLES, lock_phase)
    return free, StepRun(name, response, lock_phase, text, time.monotonic() - began)


def low_rate_run(calibration, vdd, lock_phase, free20, rows20):
    """The whole deck locked at LOW_RATIO with the logic's picks there, at the lock point, for power. The
    ring's fit starts from the table's voltage moved by the offset that the fit at RATIO found, since the
    whole deck runs slower than the oscillator bench's at one vctrl by about the same voltage in every band
    (2.5 mV in band 7 and 2.6 mV in band 3 at tt), not by the same share of frequency."""
    pick = pick_of(calibration, LOW_RATIO)
    rows = band_rows(calibration, pick.band)
    if rows is None:
        rows = fine_fit(pick.band, *ring_decks.window())[0]
    offset = free20.voltage - oscillator.vctrl_for(rows20, free20.pick.band, RATIO * REFERENCE_HZ)
    voltage = oscillator.vctrl_for(rows, pick.band, LOW_RATIO * REFERENCE_HZ) + offset
    free = lock_in_whole_deck(pick, rows, LOW_RATIO * REFERENCE_HZ, vdd, LOW_RATIO, voltage,
                              f"whole_free_n{LOW_RATIO}_", free20.kick)
    name = f"whole_lock_n{LOW_RATIO}"
    text, wave, *_ = locked_run(name, f"whole transistor deck locked at ratio {LOW_RATIO}, reference at the lock "
                                f"point", free, vdd, lock_phase, 0.0, LOW_RATE_CYCLES)
    enable, _ = pump_enable(free, vdd)
    return free, name, text, wave, enable


def spur_run(free20, vdd, lock_phase):
    """The whole deck at RATIO with the reference at the lock point, SPUR_RUN_CYCLES after the enable."""
    name = "whole_lock"
    text, wave, *_ = locked_run(name, "whole transistor deck locked at the lock point", free20, vdd, lock_phase, 0.0,
                                SPUR_RUN_CYCLES)
    enable, _ = pump_enable(free20, vdd)
    return name, text, wave, enable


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


def last_cycle_mean(wave, name):
    """Mean of a waveform over the record's last reference period. The pump's pulses through R put tens of
    mV of ripple on vctrl, so its last point alone can show either run the higher: at ff_cold the last
    points read 9 uV the wrong way round while the last cycle's means stood 0.63 mV apart the right way."""
    time = measure.series(wave["time"], "time")
    return float(cycle_means(time, wave[name], [time[-1] - REFERENCE_PERIOD / 2])[0])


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


# BENCH

def report_settling(outcome):
    run = f"settling run, {outcome.max_step * 1e12:.0f} ps step ({outcome.name}.log)"
    for index, (error, count) in enumerate(zip(outcome.errors, outcome.counts)):
        log(f"settling run, reference cycle {index}: phase error {error * 1e12:.2f} ps, {count} divider edge(s)")
    points, analysis = run_statistics(outcome.text)
    simulated = release_time(len(outcome.errors))
    settled = outcome.start is not None
    figure("settling_locked", int(settled), run)
    figure("settling_cycles_run", len(outcome.errors), run)
    if settled:
        figure("settling_lock_time_us", f"{(outcome.start + LOCK_CYCLES) * REFERENCE_PERIOD * 1e6:.3f}", run)
    figure("settling_phase_error_ps", f"{outcome.mean * 1e12:.3f}", run)
    figure("settling_phase_spread_ps", f"{outcome.spread * 1e12:.3f}", run)
    figure("settling_vctrl_span_uv", f"{outcome.vctrl_span * 1e6:.2f}", run)
    figure("settling_vctrl_bound_uv", f"{outcome.vctrl_spread * 1e6:.2f}", run)
    figure("settling_ms_per_point", f"{1e3 * analysis / points:.3f}", run)
    figure("settling_points_per_ns", f"{points / (simulated * 1e9):.1f}", run)
    figure("settling_wall_min", f"{outcome.seconds / 60:.1f}", run)
    figure("settling_reading_s", f"{outcome.reading:.1f}", run)
    if settled:
        figure("static_phase_error_ps", f"{abs(outcome.mean) * 1e12:.3f}", run + ", ten settled cycles")
    return settled


def report_whole(free, results, lock_phase):
    free_run = f"whole deck, pump off ({free.name}.log)"
    runs = "whole deck in lock (whole_lead.log, whole_lag.log)"
    points, analysis = run_statistics(free.text)
    figure("whole_vctrl_v", f"{free.voltage:.5f}", free_run)
    figure("whole_start_kick_mv", f"{free.kick * 1e3:.2f}", free_run + ", vctrl's start below C1")
    figure("whole_ms_per_point", f"{1e3 * analysis / points:.3f}", free_run)
    figure("whole_points_per_ns", f"{points / ((START_CYCLES + 2) * REFERENCE_PERIOD * 1e9):.1f}", free_run)
    log(f"whole runs start {lock_phase * 1e12:.2f} ps plus and minus {PHASE_OFFSET * 1e12:.0f} ps")
    counts_ok = True
    for name, (text, wave, ref_edges, div_edges, ring_edges) in results.items():
        right, per_reference, per_divider = counts_right(ref_edges, div_edges, ring_edges)
        errors = measure.nearest_errors(ref_edges[:LOCK_CYCLES], div_edges)
        for index, error in enumerate(errors):
            log(f"whole run ({name}), reference cycle {index}: phase error {error * 1e12:.2f} ps, "
                f"{per_reference[index]} divider edge(s)")
        log(f"whole run ({name}): ring edges per divider period {per_divider}")
        counts_ok &= right
    vctrl_lead = last_cycle_mean(results["lead"][1], "v(xtop.vctrl)")
    vctrl_lag = last_cycle_mean(results["lag"][1], "v(xtop.vctrl)")
    sign_ok, difference = correction(results["lead"][3], results["lag"][3], vctrl_lead, vctrl_lag)
    log("whole runs: lead minus lag divider edge, ps: " + " ".join(f"{value * 1e12:.2f}" for value in difference))
    figure("whole_counts_ok", int(counts_ok), runs)
    figure("whole_correction_ps", f"{difference[-1] * 1e12:.2f}", runs)
    figure("whole_vctrl_split_mv", f"{(vctrl_lag - vctrl_lead) * 1e3:.3f}", runs)
    figure("whole_sign_ok", int(sign_ok), runs)
    return counts_ok and sign_ok


def run_cost(name, text, seconds=None, before=None):
    """Log one run's time points and CPU, less those of the statistics before when the run continues a
    session, and return its CPU seconds."""
    points, analysis = run_statistics(text)
    if before is not None:
        points, analysis = points - run_statistics(before)[0], analysis - run_statistics(before)[1]
    wall = f", {seconds / 60:.1f} min wall" if seconds is not None else ""
    log(f"{name}: {points} points, {1e3 * analysis / points:.3f} ms per point, {analysis / 60:.2f} CPU min{wall}")
    return analysis


def report_steps(step, settling, whole, calibration, pick, whole_run):
    """Both responses of one step against the model's, and the larger of the two errors as the row figure."""
    for index, value in enumerate(settling.response):
        log(f"{step} step, settling deck, cycle {index}: {value * 1e12:.2f} ps")
    for index, value in enumerate(whole.response):
        log(f"{step} step, whole deck, cycle {index}: {value * 1e12:.2f} ps")
    log(f"{step} step: locked error {settling.locked * 1e12:.2f} ps on the settling deck ({settling.name}.log); "
        f"whole deck ({whole_run}) from the lock point, {whole.locked * 1e12:.2f} ps")
    try:
        model = agreement.model_response(calibration["params_file"], step, SETTLING_STEP_CYCLES, pick.band,
                                         pick.icp_code, pick.tap, spice.work_folder() / f"model_{step}_step.log")
        for index, value in enumerate(model):
            log(f"{step} step, model (model_{step}_step.log), cycle {index}: {value * 1e12:.2f} ps")
        settling_pct = agreement.step_error_pct(settling.response, model[:len(settling.response)])
        whole_pct = agreement.step_error_pct(whole.response, model[:len(whole.response)])
    except agreement.AgreementError as error:
        log(f"{step} step: the model comparison failed: {error}")
        return
    figure(f"{step}_step_settling_pct", f"{settling_pct:.2f}", f"settling deck ({settling.name}.log) against the "
           f"model, {len(settling.response)} cycles")
    figure(f"{step}_step_whole_pct", f"{whole_pct:.2f}", f"whole deck ({whole_run}) against the model, "
           f"{len(whole.response)} cycles")
    figure(f"{step}_step_error_pct", f"{lock_figures.larger(settling_pct, whole_pct):.2f}",
           "the larger of the settling deck's and the whole deck's")

    # LOOP GAIN
    family = agreement.model_family(calibration["params_file"], step, SETTLING_STEP_CYCLES, pick.band, pick.icp_code,
                                    pick.tap, spice.work_folder() / "gain_fit")
    gains = {}
    for deck, response, run in (("settling", settling.response, f"settling deck ({settling.name}.log)"),
                                ("whole", whole.response, f"whole deck ({whole_run})")):
        try:
            gains[deck], misfit, skipped = agreement.fit_gain(response, family)
        except agreement.AgreementError as error:
            log(f"{step} step, {deck} deck: the gain fit failed: {error}")
            continue
        if skipped:
            log(f"{step} step, {deck} deck: the model's response failed at gains "
                + ", ".join(f"x{gain:.2f}" for gain in skipped) + f", skipped ({next(iter(skipped.values()))})")
        figure(f"{step}_step_{deck}_gain_ratio", f"{gains[deck]:.3f}", f"{run}, the model's loop gain fitted to "
               f"{len(response)} cycles, {misfit * 1e12:.2f} ps rms left")
    if len(gains) == 2:
        figure(f"{step}_step_gain_ratio", f"{lock_figures.farther_gain(*gains.values()):.3f}",
               "the settling deck's or the whole deck's, whichever lies farther from 1")


def lead_power(results, enable, vdd):
    """(ring rail, the rest) at RATIO: the mean of the lead and lag runs over their LOCK_CYCLES after the
    enable. The two start 40 ps either side of the lock point, so their pump pulses average out."""
    shares = [supply_powers(results[name][1], enable, LOCK_CYCLES, vdd) for name in ("lead", "lag")]
    return tuple(float(np.mean(values)) for values in zip(*shares))


def supply_powers(wave, start, cycles, vdd):
    ring = lock_figures.supply_power(wave["time"], wave["i(vosc)"], vdd, start, cycles)
    rest = lock_figures.supply_power(wave["time"], wave["i(vdd)"], vdd, start, cycles)
    return ring, rest


def report_power(high, low, low_run):
    runs = {"5g": "whole deck in lock at ratio 20 (whole_lead.log, whole_lag.log, their mean)",
            "2g5": f"whole deck in lock at ratio {LOW_RATIO} ({low_run}.log)"}
    for label, (ring, rest) in (("5g", high), ("2g5", low)):
        figure(f"power_{label}_ring_mw", f"{ring * 1e3:.4f}", runs[label] + ", vdd_osc")
        figure(f"power_{label}_rest_mw", f"{rest * 1e3:.4f}", runs[label] + ", vdd")
        figure(f"power_{label}_mw", f"{(ring + rest) * 1e3:.4f}", runs[label])
    figure("power_ratio_pct", f"{lock_figures.power_ratio_pct(sum(low), sum(high)):.2f}",
           "power at 2.5 GHz over power at 5.0 GHz, whole deck in lock")


def report_spur(name, wave, enable, kvco, vdd):
    """The spur from the output's edges over the last SPUR_CYCLES reference cycles of the run at the lock
    point, with the spur that vctrl's ripple and Kvco give beside it."""
    start = enable + (SPUR_RUN_CYCLES - SPUR_CYCLES) * REFERENCE_PERIOD
    stop = start + SPUR_CYCLES * REFERENCE_PERIOD
    edges = edges_of(wave, "v(clk_out)", vdd / 2, after=start)
    edges = edges[edges < stop]
    run = f"whole deck locked at the lock point ({name}.log), last {SPUR_CYCLES} reference cycles"
    time, vctrl = wave["time"], wave["v(xtop.vctrl)"]
    from_edges = lock_figures.spur_from_edges(edges, RATIO)
    from_vctrl = lock_figures.spur_from_control(time, vctrl, start, SPUR_CYCLES, kvco)
    ripple = lock_figures.control_ripple(time, vctrl, start, SPUR_CYCLES)
    figure("ref_spur_dbc", f"{from_edges:.2f}", run + ", output edges")
    figure("ref_spur_vctrl_dbc", f"{from_vctrl:.2f}", run + f", vctrl ripple times Kvco {kvco / 1e9:.2f} GHz/V")
    figure("spur_vctrl_ripple_uv", f"{ripple * 1e6:.2f}", run)


def main_loop(calibration):
    """The settling run and the whole-deck runs from the calibration's picks at ratio 20, the step responses
    on both decks, and the power and spur at the corners that judge them."""
    began = time.monotonic()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = spice.corner()
    vdd = spice.corner_value("vdd")
    low, high = ring_decks.window()
    target = RATIO * REFERENCE_HZ
    pick = pick_of(calibration, RATIO)
    log(f"corner {corner}, window {low:.3f} to {high:.3f} V, target {target / 1e9:.2f} GHz")
    log(f"picks at ratio {RATIO}: band {pick.band}, icp_code {pick.icp_code}, tap {pick.tap}")

    # FINE FIT
    rows = band_rows(calibration, pick.band)
    if rows is None:
        fit_run = f"band {pick.band} at {OSC_POINTS} points (fine_b{pick.band}.log)"
        rows, coefficients, residual = fine_fit(pick.band, low, high)
    else:
        fit_run = (f"band {pick.band} at {OSC_POINTS} points, calibration's table "
                   f"(osc_b{pick.band}*.log in the calibration folder)")
        coefficients, residual = polynomial(rows, pick.band)
    lock_voltage = oscillator.vctrl_for(rows, pick.band, target)
    figure("osc_fit_residual_pct", f"{100 * residual:.3f}", fit_run)
    figure("osc_lock_vctrl_v", f"{lock_voltage:.4f}", fit_run)
    kvco = oscillator.kvco(rows, pick.band, lock_voltage)
    figure("osc_kvco_ghz_per_v", f"{kvco / 1e9:.3f}", fit_run)
    vctrl_spread = vctrl_tolerance(kvco, target)

    # RUNS
    # The settling run holds one thread throughout. The settling deck's ratio step, which needs only the
    # lock point, fills the third while the whole deck's ring is fitted; the other whole-deck runs queue
    # behind, so no more than JOBS ngspice runs are ever live.
    failures = []
    pool = ThreadPoolExecutor(JOBS)
    try:
        settling = pool.submit(settle, pick, coefficients, low, high, vdd, vctrl_spread)
        ratio_settling = None
        if pick.lock_phase is not None:
            ratio_settling = pool.submit(settling_ratio_step, pick, coefficients, low, high, vdd, pick.lock_phase)
        free = pool.submit(lock_in_whole_deck, pick, rows, target, vdd).result()
        lock_phase = pick.lock_phase if pick.lock_phase is not None else settling.result().mean
        if ratio_settling is None:
            ratio_settling = pool.submit(settling_ratio_step, pick, coefficients, low, high, vdd, lock_phase)
        results = lead_and_lag(pool, free, vdd, lock_phase)
        ratio_whole = pool.submit(whole_ratio_step, free, rows, vdd, lock_phase)
        low_rate = (pool.submit(low_rate_run, calibration, vdd, lock_phase, free, rows) if corner in POWER_CORNERS
                    else None)
        spur = pool.submit(spur_run, free, vdd, lock_phase) if corner in SPUR_CORNERS else None
        results = {name: job.result() for name, job in results.items()}
        outcome = settling.result()

        def finished(job, what):
            try:
                return job.result()
            except (spice.SimulationError, measure.MeasureError, oscillator.OscillatorError) as error:
                log(f"{what} failed: {error}")
                failures.append(what)
                return None

        ratio_settling = finished(ratio_settling, "settling deck's ratio step")
        ratio_whole = finished(ratio_whole, "whole deck's ratio step")
        low_rate = finished(low_rate, "run at 2.5 GHz") if low_rate else None
        spur = finished(spur, "run at the lock point") if spur else None
    except BaseException:
        # Runs still queued or live would only delay the failure.
        spice.stop_runs()
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()

    settled = report_settling(outcome)
    whole_ok = report_whole(free, results, lock_phase)
    figure("locked", int(settled and whole_ok), "settling run and whole deck in lock")
    enable, _ = pump_enable(free, vdd)
    costs = []

    # STEP RESPONSES
    # The lead and lag runs are the phase step: from one state, every reference edge comes PHASE_OFFSET (equal
    # to PHASE_STEP) before or after the lock point from the enable on, and half their difference is the
    # response. The ratio step's run starts at the lock point from its own free run at RATIO_BEFORE.
    try:
        errors = {name: lock_figures.cycle_errors_after(results[name][2], results[name][3], enable, WHOLE_STEP_CYCLES)
                  for name in ("lead", "lag")}
        shared = (errors["lead"] + errors["lag"]) / 2
        log("whole deck, mean of the lead and lag runs less the lock point, ps: "
            + " ".join(f"{(value - lock_phase) * 1e12:.2f}" for value in shared))
        figure("whole_drift_ps", f"{lock_figures.shared_drift(errors['lead'], errors['lag']) * 1e12:.2f}",
               f"whole deck in lock (whole_lead.log, whole_lag.log), change of their mean phase error over "
               f"{WHOLE_STEP_CYCLES} cycles")
        phase_whole = StepRun("whole_lead", lock_figures.paired_step_response(errors["lead"], errors["lag"]),
                              lock_phase, results["lead"][0], 0.0)
        if outcome.phase_step is None:
            log("phase step: the settling run did not settle, so no step was applied")
        else:
            costs.append(run_cost(f"{outcome.name}, phase step", outcome.phase_step.text, outcome.phase_step.seconds,
                                  outcome.text))
            report_steps("phase", outcome.phase_step, phase_whole, calibration, pick,
                         "whole_lead.log less whole_lag.log, halved")
        if ratio_settling and ratio_whole:
            free19, ratio_whole = ratio_whole
            costs.append(run_cost(ratio_settling.name, ratio_settling.text, ratio_settling.seconds))
            run_cost(free19.name, free19.text)
            costs.append(free19.cpu)
            costs.append(run_cost(ratio_whole.name, ratio_whole.text, ratio_whole.seconds))
            report_steps("ratio", ratio_settling, ratio_whole, calibration, pick,
                         f"{ratio_whole.name}.log less the lock point")
    except measure.MeasureError as error:
        log(f"step responses failed: {error}")
        failures.append("step responses")

    # POWER AND SPUR
    try:
        if low_rate:
            free10, low_name, low_text, low_wave, low_enable = low_rate
            run_cost(free10.name, free10.text)
            costs.append(free10.cpu)
            costs.append(run_cost(low_name, low_text))
            report_power(lead_power(results, enable, vdd), supply_powers(low_wave, low_enable, LOW_RATE_CYCLES, vdd),
                         low_name)
        if spur:
            spur_name, spur_text, spur_wave, spur_enable = spur
            costs.append(run_cost(spur_name, spur_text))
            report_spur(spur_name, spur_wave, spur_enable, kvco, vdd)
    except measure.MeasureError as error:
        log(f"power or spur failed: {error}")
        failures.append("power or spur")

    # COST
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime
    figure("loop_wall_min", f"{(time.monotonic() - began) / 60:.1f}", "settling run and whole-deck runs")
    figure("loop_cpu_min", f"{cpu / 60:.1f}", "every ngspice run after the calibration")
    figure("added_runs_cpu_min", f"{sum(costs) / 60:.1f}", "analysis time of the step, power and spur runs")
    if failures:
        log(f"failed: {', '.join(failures)}")
        return 1
    return 0


def main():
    rates = (RATIO * REFERENCE_HZ,)
    if spice.corner() in POWER_CORNERS:
        rates = (LOW_RATIO * REFERENCE_HZ, *rates)
    return main_loop(calibration.calibrate(rates=rates))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except calibration.ERRORS as error:
        sys.exit(f"loop: {error}")
