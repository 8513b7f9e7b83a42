import re
from math import pi, sqrt

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

REFERENCE_HZ = 250e6
RATIOS = range(10, 21)
NOMINAL_CODE = 32
CODES = 64

# Reset values of the trim and pump DAC registers, which the logic bench keeps
TRIM_RATIO = 20
TRIM_GAIN = 11.1e9              # Hz/V
DAC_BASE = 17
TAP_SPAN = 0.221               # V, the span field
DETECTOR_CODES = (0, 32, 63)  # codes of the measured charge tables
CHARGE_KEYS = tuple(f"pfd_charge_code{code}" for code in DETECTOR_CODES)
FINE_STEP = 0.25e-12           # reading of the detector's table between measured codes
SLOPE_SPAN = 5e-12             # detector slope read over +-5 ps around the lock point


class AnalysisError(ValueError):
    pass


# LOOP

def open_loop(detector_gain, kvco_hz_per_v, ratio, r, c1, c2):
    """Open-loop gain theta_div / theta_error with detector_gain in A/rad and the oscillator gain in Hz/V. Both
    gains are negative in this loop (UP sinks, and a higher vctrl slows the ring), so their product is not."""
    s = control.tf("s")
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return detector_gain * impedance * 2 * pi * kvco_hz_per_v / s / ratio


def closed_loop(gain):
    """theta_out / (N theta_ref)."""
    return control.feedback(gain, 1)


def bandwidth_hz(gain, points_per_decade=200):
    """-3 dB frequency of the closed loop, past any peaking. control.bandwidth reads its answer off a grid and
    gives 2.056 fn for the textbook 2.058 fn, so the crossing is solved for here."""
    closed = closed_loop(gain)
    poles = closed.poles()
    if not np.all(np.real(poles) < 0):
        raise AnalysisError("the closed loop is unstable")
    level = abs(closed(0)) / sqrt(2)
    corners = np.abs(np.concatenate([poles, closed.zeros()]))
    corners = corners[corners > 0]
    decades = np.log10([corners.min() / 1e3, corners.max() * 1e3])
    grid = np.logspace(*decades, int(points_per_decade * (decades[1] - decades[0])))
    below = np.flatnonzero(np.abs(closed(1j * grid)) < level)
    if len(below) == 0 or below[0] == 0:
        raise AnalysisError("the closed loop has no -3 dB frequency")
    start, stop = grid[below[0] - 1], grid[below[0]]
    omega = brentq(lambda w: abs(closed(1j * w)) - level, start, stop, xtol=1e-12 * stop, rtol=1e-12)
    return omega / (2 * pi)


def margins(gain):
    """(phase margin in degrees, crossover frequency in Hz) of the open loop."""
    _, phase_margin, _, crossover = control.margin(gain)
    if not np.isfinite(phase_margin) or not np.isfinite(crossover) or crossover <= 0:
        raise AnalysisError("the open loop has no unity-gain crossover")
    return float(phase_margin), float(crossover) / (2 * pi)


def second_order_bandwidth(natural_hz, damping):
    """-3 dB frequency of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    spread = 1 + 2 * damping ** 2
    return natural_hz * sqrt(spread + sqrt(spread ** 2 + 1))


# DETECTOR

def downward_crossings(phases, charges):
    """Phase errors where the net charge falls through zero, by linear interpolation, and every inner point of
    exactly zero charge. Only these can hold the loop, because a net charge that falls with the phase error
    pulls the divider back."""
    found = []
    for (p0, q0), (p1, q1) in zip(zip(phases, charges), zip(phases[1:], charges[1:])):
        if q0 > 0 > q1:
            found.append(p0 + q0 / (q0 - q1) * (p1 - p0))
        elif q1 == 0 and p1 < phases[-1]:
            found.append(p1)
    return found


def charge_slope(phases, charges, phase):
    """dQ/d(phase error) in A over +-SLOPE_SPAN around phase, from the table by linear interpolation."""
    if phase - SLOPE_SPAN < phases[0] or phase + SLOPE_SPAN > phases[-1]:
        raise AnalysisError(f"the lock point {phase * 1e12:.1f} ps lies within {SLOPE_SPAN * 1e12:.0f} ps of the "
                            "table's end")
    upper, lower = np.interp([phase + SLOPE_SPAN, phase - SLOPE_SPAN], phases, charges)
    return (upper - lower) / (2 * SLOPE_SPAN)


def lock_point(phases, charges):
    """(phase error, charge slope in A) where the detector and pump rest at lock. Where the table crosses zero
    more than once, the shallowest crossing is kept, since the loop can rest at any of them."""
    phases = np.asarray(phases, float)
    charges = np.asarray(charges, float)
    if len(phases) != len(charges) or len(phases) < 3 or np.any(np.diff(phases) <= 0):
        raise AnalysisError("the charge table needs ascending phase errors and one charge each")
    crossings = downward_crossings(phases, charges)
    if not crossings:
        raise AnalysisError("the net charge never falls through zero, so the loop has no lock point")
    points = [(phase, charge_slope(phases, charges, phase)) for phase in crossings]
    phase, slope = max(points, key=lambda point: (point[1], point[0]))
    if slope >= 0:
        raise AnalysisError(f"the net charge does not fall over +-{SLOPE_SPAN * 1e12:.0f} ps around the lock point "
                            f"at {phase * 1e12:.1f} ps, so the loop has no gain there")
    return phase, slope


def table_crossing(phases, charges):
    """Phase error of the first downward zero crossing of a charge table, scanned from its most negative
    phase error; the real-number detector finds it the same way."""
    for k in range(len(phases) - 1):
        if charges[k] > 0 >= charges[k + 1]:
            return phases[k] + (phases[k + 1] - phases[k]) * charges[k] / (charges[k] - charges[k + 1])
    raise AnalysisError("a charge table never falls through zero")


def table_charge(phases, charges, current, phase):
    """A table read linearly at phase, and beyond its ends along a slope of -current."""
    if phase <= phases[0]:
        return charges[0] - current * (phase - phases[0])
    if phase >= phases[-1]:
        return charges[-1] - current * (phase - phases[-1])
    return float(np.interp(phase, phases, charges))


def detector_table(params, code, at=None):
    """Net charge per reference cycle at one trim code, at the phase errors at (params["pfd_phase"] unless
    given). The two measured tables
    around the code are each divided by Icp at their own code and shifted so that their zero crossings meet
    at the crossing interpolated linearly in code; the two are then interpolated linearly in code and scaled
    by Icp at the code. The turn-on loss moves the crossing with Icp, so the shift keeps each table's shape
    around the lock point. At a measured code this is that code's table."""
    if not DETECTOR_CODES[0] <= code <= DETECTOR_CODES[-1]:
        raise AnalysisError(f"icp_code {code} lies outside the detector's tables ({DETECTOR_CODES[0]} to "
                            f"{DETECTOR_CODES[-1]})")
    currents = params["icp_code"]
    if not 0 <= code < len(currents):
        raise AnalysisError(f"icp_code {code} is outside the pump table")
    phases = np.asarray(params["pfd_phase"], float)
    above = next(index for index, measured in enumerate(DETECTOR_CODES) if measured >= code)
    low, high = DETECTOR_CODES[max(above - 1, 0)], DETECTOR_CODES[max(above, 1)]
    share = (code - low) / (high - low)
    tables, crossings = [], []
    for measured in (low, high):
        charges = np.asarray(params[f"pfd_charge_code{measured}"], float)
        if len(charges) != len(phases) or currents[measured] <= 0:
            raise AnalysisError(f"the charge table at code {measured} does not fit pfd_phase or its Icp")
        tables.append(charges)
        crossings.append(table_crossing(phases, charges))
    crossing = (1 - share) * crossings[0] + share * crossings[1]
    mixed = []
    for phase in phases if at is None else at:
        parts = [table_charge(phases, charges, currents[measured], phase + own - crossing) / currents[measured]
                 for charges, measured, own in zip(tables, (low, high), crossings)]
        mixed.append(currents[code] * ((1 - share) * parts[0] + share * parts[1]))
    return np.array(mixed)


def lock_point_at(params, code):
    """(phase error, charge slope in A) at one trim code, from detector_table() read every FINE_STEP, as the
    real-number detector reads it at any phase error."""
    phases = params["pfd_phase"]
    fine = np.linspace(phases[0], phases[-1], int(round((phases[-1] - phases[0]) / FINE_STEP)) + 1)
    return lock_point(fine, detector_table(params, code, fine))


# OSCILLATOR

def band_curve(params, band):
    return np.asarray(params["osc_vctrl"]), np.asarray(params["osc_band"][band])


def lock_vctrl(params, band, target):
    """Control voltage of one band at the target frequency, on the monotone fit of the table."""
    voltages, frequencies = band_curve(params, band)
    curve = PchipInterpolator(voltages, frequencies)
    if not min(frequencies) <= target <= max(frequencies):
        raise AnalysisError(f"band {band} does not reach {target / 1e9:.3f} GHz over the table")
    return float(brentq(lambda voltage: curve(voltage) - target, voltages[0], voltages[-1], xtol=1e-7))


def kvco(params, band, vctrl):
    voltages, frequencies = band_curve(params, band)
    return float(PchipInterpolator(voltages, frequencies).derivative()(vctrl))


# RATIOS

def analyse_ratio(params, pick):
    """Loop figures of one ratio from the band and code that the logic picked. The detector's lock point and
    charge slope are read at the picked code (lock_point_at)."""
    ratio, band, code = pick["ratio"], pick["band"], pick["icp_code"]
    if not 0 <= code < len(params["icp_code"]):
        raise AnalysisError(f"ratio {ratio}: icp_code {code} is outside the table")
    if band not in params["osc_band"]:
        raise AnalysisError(f"ratio {ratio}: band {band} is not in the table")
    lock_phase, slope = lock_point_at(params, code)
    target = ratio * REFERENCE_HZ
    vctrl = lock_vctrl(params, band, target)
    oscillator_gain = kvco(params, band, vctrl)
    icp = params["icp_code"][code]
    r, c1, c2 = params["filter"]
    gain = open_loop(slope / (2 * pi), oscillator_gain, ratio, r, c1, c2)
    if slope * oscillator_gain <= 0:
        raise AnalysisError(f"ratio {ratio}: detector and oscillator gains of one sign give positive feedback")
    phase_margin, crossover = margins(gain)
    return {
        "ratio": ratio,
        "band": band,
        "icp_code": code,
        "vctrl": vctrl,
        "kvco": oscillator_gain,
        "icp": icp,
        "detector_slope": slope,
        "lock_phase": lock_phase,
        "crossover": crossover,
        "bandwidth": bandwidth_hz(gain),
        "phase_margin": phase_margin,
    }


def worst(rows, key, lowest=True):
    """The row with the lowest (or highest) value of key; equal values go to the row of lower order (its ratio,
    or for a state its ratio and the ratio it came from), so the answer does not depend on the order of rows."""
    if not rows:
        raise AnalysisError("no rows to judge")
    sign = 1 if lowest else -1
    return min(rows, key=lambda row: (sign * row[key], row.get("order", (row["ratio"],))))


# STATES
# Every state the logic leaves the loop in: a cold start at each ratio, each step from a cold start that the
# logic takes in band, without a search, and every write after the supply has moved from one end of its range
# to the other, searched or not. A step that searched at the table's supply ends in the cold-start state of
# its ratio, but one that searched at the other end of the supply ends in a state of its own.

def drift_name(start, ratio, drift):
    how = "searched" if drift["searched"] else "in band"
    return f"step {start} to {ratio} after {drift['vdd_from']:.3f} to {drift['vdd_to']:.3f} V, {how}"


def states(sweep):
    """[{"name", "ratio", "from", "band", "icp_code", "tap", "vctrl", "vdd", "order"}] of every state in a parsed
    sweep that did not set fail, cold starts first. vdd is None at the table's supply."""
    found = []
    for ratio, pick in sorted(sweep["picks"].items()):
        if not pick["fail"]:
            found.append({"name": f"cold start at {ratio}", "ratio": ratio, "from": None, "band": pick["band"],
                          "icp_code": pick["icp_code"], "tap": pick["tap"], "vctrl": pick["vctrl"], "vdd": None,
                          "order": (ratio, 0)})
    for (start, ratio), step in sorted(sweep["steps"].items()):
        if not step.get("searched") and not step["fail"]:
            found.append({"name": f"step {start} to {ratio}", "ratio": ratio, "from": start, "band": step["band"],
                          "icp_code": step["icp_code"], "tap": step["tap"], "vctrl": step["vctrl"], "vdd": None,
                          "order": (ratio, start)})
    for (start, ratio, supply), drift in sorted(sweep["drifts"].items()):
        if not drift["fail"]:
            found.append({"name": drift_name(start, ratio, drift), "ratio": ratio, "from": start,
                          "band": drift["band"], "icp_code": drift["icp_code"], "tap": drift["tap"],
                          "vctrl": drift["vctrl"], "vdd": drift["vdd_to"],
                          "order": (ratio, start, SUPPLY_ENDS.index(supply) + 1)})
    return found


def failed_states(sweep):
    """Names of the cold starts, unsearched steps and writes after a supply move that set fail."""
    names = [f"ratio {ratio}" for ratio, pick in sorted(sweep["picks"].items()) if pick["fail"]]
    names += [f"step {start} to {ratio}" for (start, ratio), step in sorted(sweep["steps"].items())
              if not step.get("searched") and step["fail"]]
    return names + [drift_name(start, ratio, drift) for (start, ratio, _), drift in sorted(sweep["drifts"].items())
                    if drift["fail"]]


def at_supply(params, vdd):
    """The table scaled to the supply vdd as the logic bench's models scale it: every band's frequencies by
    1 + osc_supply_sens (vdd - table vdd) / table vdd at the same control voltage, and every pump current and
    detector charge by vdd / table vdd, since the bias draws its master current from a fraction of vdd."""
    if "vdd" not in params or params["vdd"] <= 0:
        raise AnalysisError("the table has no supply to scale from")
    factor = 1 + params["osc_supply_sens"] * (vdd - params["vdd"]) / params["vdd"]
    if factor <= 0:
        raise AnalysisError(f"a supply of {vdd:.3f} V stops every band in the table")
    pump = vdd / params["vdd"]
    return {**params,
            "osc_band": {band: [factor * frequency for frequency in frequencies]
                         for band, frequencies in params["osc_band"].items()},
            "icp_code": [pump * current for current in params["icp_code"]],
            **{key: [pump * charge for charge in params[key]] for key in CHARGE_KEYS}}


def analyse_state(params, state):
    """analyse_ratio of one state, with its name, the ratio it came from and its order. A state at another
    supply than the table's is judged on the table scaled to it (at_supply); span_scale is its tap span over
    the table's, since the taps follow vdd."""
    supply = state.get("vdd")
    if supply is None:
        row = analyse_ratio(params, state)
        span_scale = 1.0
    else:
        row = analyse_ratio(at_supply(params, supply), state)
        span_scale = supply / params["vdd"]
    return {**row, "name": state["name"], "from": state["from"], "tap": state.get("tap"), "order": state["order"],
            "vdd": supply, "span_scale": span_scale}


def lock_state_front(rows):
    """The rows at the table's supply that no other row outdoes in both a lower or equal code and a higher or
    equal lock voltage, one for each such pair, in code order. The turn-on loss of the DN pulse grows as Icp
    falls and as vctrl rises, so the largest static phase error over the states lies among them."""
    here = [row for row in rows if row.get("vdd") is None]
    if not here:
        raise AnalysisError("no state at the table's supply")
    front = {}
    for row in sorted(here, key=lambda row: (row["icp_code"], -row["vctrl"], row.get("order", (row["ratio"],)))):
        key = (row["icp_code"], row["vctrl"])
        beaten = any(other["icp_code"] <= row["icp_code"] and other["vctrl"] >= row["vctrl"]
                     and (other["icp_code"], other["vctrl"]) != key for other in here)
        if not beaten and key not in front:
            front[key] = row
    return list(front.values())


def code_figures(rows):
    """{"states_judged", "code_lowest", "code_highest", "clamped_picks", "code_headroom"} over the states."""
    if not rows:
        raise AnalysisError("no states to judge")
    codes = [row["icp_code"] for row in rows]
    lowest, highest = min(codes), max(codes)
    return {
        "states_judged": len(rows),
        "code_lowest": lowest,
        "code_highest": highest,
        "clamped_picks": sum(code in (0, CODES - 1) for code in codes),
        "code_headroom": min(lowest, CODES - 1 - highest),
    }


def trim_gain(code, ratio, span=TAP_SPAN, nominal_code=NOMINAL_CODE):
    """|Kvco| in Hz/V that the logic's estimate must have read to pick code at ratio with the end taps span V
    apart. The trim sets (code + base) |Kvco| / N to (nominal code + base) x TRIM_GAIN / TRIM_RATIO with
    |Kvco| taken over TAP_SPAN, so a real span wider than that is read as a higher gain."""
    return TRIM_GAIN * (nominal_code + DAC_BASE) * ratio / (TRIM_RATIO * (code + DAC_BASE)) * TAP_SPAN / span


def estimate_errors(rows, span=TAP_SPAN):
    """{state name: the gain the picked code implies over the table's |Kvco| at the lock point, less one} for
    every state whose code is not clamped, with the end taps span V apart at the table's supply (and
    span x span_scale at a state's own). The code's rounding adds up to half a DAC step."""
    return {row["name"]: trim_gain(row["icp_code"], row["ratio"], span * row.get("span_scale", 1.0))
            / abs(row["kvco"]) - 1 for row in rows if 0 < row["icp_code"] < CODES - 1}


# LOGIC BENCH OUTPUT

FIELD = re.compile(r"(\w+)=(\S+)")
SWEEP_FIELDS = {"ratio": int, "band": int, "icp_code": int, "tap": int, "fail": int, "lock_us": float,
                "search_us": float, "vctrl": float}
STEP_FIELDS = {"from": int, "to": int, "band": int, "icp_code": int, "tap": int, "fail": int, "lock_us": float,
               "vctrl": float}
SEARCHED_FIELDS = {"from": int, "to": int, "searched": int}
DRIFT_FIELDS = {"from": int, "to": int, "vdd_from": float, "vdd_to": float, "held": int, "searched": int,
                "band": int, "icp_code": int, "tap": int, "fail": int, "lock_us": float, "vctrl": float}
SUPPLY_ENDS = (0.665, 0.735)    # V, the ends of the supply's 5% either side of 0.70 V
RELOCK_FIELDS = {"direction": str, "lock_us": float, "search_us": float, "settle_us": float, "fail": int}


class SweepError(ValueError):
    pass


def fields_of(line, kinds):
    found = dict(FIELD.findall(line))
    if set(found) != set(kinds):
        raise SweepError(f"{line!r}: fields {sorted(found)} where {sorted(kinds)} are expected")
    try:
        return {name: kind(found[name]) for name, kind in kinds.items()}
    except ValueError:
        raise SweepError(f"{line!r}: a field is not a number") from None


def step_fields(line):
    """The fields of a step line, of either form."""
    names = set(dict(FIELD.findall(line)))
    fields = fields_of(line, SEARCHED_FIELDS if names == set(SEARCHED_FIELDS) else STEP_FIELDS)
    if fields.get("searched", 1) != 1:
        raise SweepError(f"{line!r}: searched must be 1")
    return fields


def drift_fields(line):
    """The fields of a line for a write after a supply move, which runs from one of SUPPLY_ENDS to the other."""
    fields = fields_of(line, DRIFT_FIELDS)
    if {fields["vdd_from"], fields["vdd_to"]} != set(SUPPLY_ENDS):
        raise SweepError(f"{line!r}: the supply must move from {SUPPLY_ENDS[0]} to {SUPPLY_ENDS[1]} V or back")
    if fields["held"] not in (0, 1) or fields["searched"] not in (0, 1):
        raise SweepError(f"{line!r}: held and searched must be 0 or 1")
    return fields


def parse_sweep(text, moves=True):
    """{"picks": {ratio: fields}, "steps": {(from, to): fields}, "drifts": {(from, to, vdd_from): fields},
    "relock": {"up": fields, "down": fields}} from the logic bench's sweep, run with +moves when moves is set.
    Any error line, a missing or repeated ratio, step, step after a supply move or direction, a step after a
    supply move in a sweep without moves, or a line of another form fails."""
    picks, relock, steps, drifts = {}, {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error":
            raise SweepError(f"the logic bench printed {line.strip()!r}")
        if words[0] == "sweep":
            fields = fields_of(line, SWEEP_FIELDS)
            if fields["ratio"] in picks:
                raise SweepError(f"ratio {fields['ratio']} printed twice")
            picks[fields["ratio"]] = fields
        elif words[0] == "step":
            fields = step_fields(line)
            pair = (fields["from"], fields["to"])
            if pair in steps:
                raise SweepError(f"step from {pair[0]} to {pair[1]} printed twice")
            steps[pair] = fields
        elif words[0] == "drift":
            fields = drift_fields(line)
            key = (fields["from"], fields["to"], fields["vdd_from"])
            if key in drifts:
                raise SweepError(f"step from {key[0]} to {key[1]} after a move from {key[2]} V printed twice")
            drifts[key] = fields
        elif words[0] == "relock":
            fields = fields_of(line, RELOCK_FIELDS)
            if fields["direction"] not in ("up", "down") or fields["direction"] in relock:
                raise SweepError(f"{line.strip()!r}: unknown or repeated direction")
            relock[fields["direction"]] = fields
    missing = sorted(set(RATIOS) - set(picks))
    if missing:
        raise SweepError(f"no sweep line for ratios {missing}")
    extra = sorted(set(picks) - set(RATIOS))
    if extra:
        raise SweepError(f"sweep lines for ratios {extra} outside {RATIOS.start} to {RATIOS.stop - 1}")
    if set(relock) != {"up", "down"}:
        raise SweepError(f"relock lines for {sorted(relock)} where up and down are expected")
    pairs = {(start, ratio) for start in RATIOS for ratio in RATIOS if start != ratio}
    missing, extra = sorted(pairs - set(steps)), sorted(set(steps) - pairs)
    if missing:
        raise SweepError(f"no step line from {missing[0][0]} to {missing[0][1]} ({len(missing)} steps missing)")
    if extra:
        raise SweepError(f"a step line from {extra[0][0]} to {extra[0][1]}, which is not a step between two ratios")
    if not moves:
        if drifts:
            raise SweepError("drift lines in a sweep run without +moves")
        return {"picks": picks, "steps": steps, "drifts": drifts, "relock": relock}
    moved = {(start, ratio, supply) for start, ratio in pairs for supply in SUPPLY_ENDS}
    missing, extra = sorted(moved - set(drifts)), sorted(set(drifts) - moved)
    if missing:
        raise SweepError(f"no drift line from {missing[0][0]} to {missing[0][1]} after a move from "
                         f"{missing[0][2]} V ({len(missing)} missing)")
    if extra:
        raise SweepError(f"a drift line from {extra[0][0]} to {extra[0][1]}, which is not a step between two ratios")
    return {"picks": picks, "steps": steps, "drifts": drifts, "relock": relock}


def relock_us(fields):
    """The relock figure: the later of the lock flag and the output's settling."""
    return max(fields["lock_us"], fields["settle_us"])
