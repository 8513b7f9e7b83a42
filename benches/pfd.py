import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, spice

PS = 1e-12
PERIOD = 4e-9  # reference period of the product
CODE_BITS = 6
NOMINAL_CODE = 32
CODES = (0, NOMINAL_CODE, 63)  # the DAC's ends and middle
SLOPE_RANGE = (75, 100)  # % of Icp

# PHASE ERRORS
# t_div - t_ref, positive when the reference leads. The 5 ps grid from -100 to -40 ps holds the lock point
# that the offset sink sets, -90 to -50 ps over the codes and corners, with room for the slope's span.
SWEEP_PS = (-50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50)
LOCK_REGION_PS = (-100, -95, -90, -85, -80, -75, -70, -65, -60, -55, -45, -40)
HOLD = 400e-12  # UP or DN held this long to read the pump current
SLOPE_SPAN = 5e-12
LABELS = {value: (f"m{-value}" if value < 0 else f"p{value}" if value > 0 else "0")
          for value in SWEEP_PS + LOCK_REGION_PS}

# DECKS
# Each deck is short and the decks run side by side. A deck settles for one cycle at its first phase error,
# so that every measured cycle follows a pulse as it does in lock, and then steps through its own phase
# errors, one a cycle. The bench cycle is shorter than the reference period,
# so each cycle's charge is read as the pulse's charge above the quiet current plus the quiet current
# over a whole reference period.
CYCLE = 1.5e-9
FIRST_EDGE = 0.5e-9
QUIET = (0.35e-9, 0.7e-9)  # after the first edge, where the pump carries only its offset
JOBS = int(os.environ.get("PFD_JOBS", 3))  # decks at once at each code; PFD_JOBS lowers it on a busy machine
EDGE = 20e-12
CELLS = ("pfd", "pump", "bias", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R")  # what the decks instantiate


def groups(errors_ps=SWEEP_PS + LOCK_REGION_PS, hold=True):
    """Phase errors of each deck, the held cycles last, since a long hold moves the idle node for a while."""
    errors = sorted(errors_ps)
    decks = [errors[index::3] for index in range(3)]
    decks = [[value * PS for value in deck] for deck in decks]
    if hold:
        decks[0] += [HOLD, -HOLD]
    return decks


# DRIVE

def drivers(code):
    """Static controls through kit inverters, so each source carries the inverse level."""
    lines = ["Vset_high high_in 0 0", "Vset_low low_in 0 {vdd}",
             "Xpd_drive 0 vdd low_in pd INVx1_ASAP7_75t_R",
             "Xen_drive 0 vdd high_in pump_en INVx1_ASAP7_75t_R"]
    for bit in range(CODE_BITS):
        level = "high_in" if code >> bit & 1 else "low_in"
        lines.append(f"Xcode{bit}_drive 0 vdd {level} icp_code{bit} INVx1_ASAP7_75t_R")
    return lines


def clocks(errors):
    """Reference edges at FIRST_EDGE + k CYCLE; the divider's edge k + 1 lags the reference by errors[k], and
    edge 0 by errors[0]. The divider's pulse is a quarter cycle wide, so a held cycle never runs into the next
    edge."""
    high = CYCLE / 2 - EDGE
    reference = f"Vref ref_in 0 pulse({{vdd}} 0 {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {high:g} {CYCLE:g})"
    points = [(0.0, 1)]
    for cycle, error in enumerate([errors[0]] + list(errors)):
        fall = FIRST_EDGE + cycle * CYCLE + error
        points += [(fall, 1), (fall + EDGE, 0), (fall + CYCLE / 4, 0), (fall + CYCLE / 4 + EDGE, 1)]
    shape = " ".join(f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in points)
    return [reference, f"Vdiv div_in 0 pwl({shape})",
            "Xref_drive 0 vdd ref_in ref INVx2_ASAP7_75t_R",
            "Xdiv_drive 0 vdd div_in div INVx2_ASAP7_75t_R"]


def stop_time(errors):
    return FIRST_EDGE + len(errors) * CYCLE + CYCLE / 2 + 20e-12


def state_loads(vctrl, tap):
    """The filter on the held node with its controls as in lock (preset off, the state's tap selected), and
    the divider's output buffer on div with the logic's pin at the end of its wire, as the top wires them.
    The held node then also carries the filter's leakage."""
    levels = {"preset_en": 0, "preset_sel0": tap & 1, "preset_sel1": tap >> 1 & 1,
              "hold_sel0": tap & 1, "hold_sel1": tap >> 1 & 1}
    lines = [f"X{net}_drive 0 vdd {'high_in' if level else 'low_in'} {net} INVx1_ASAP7_75t_R"
             for net, level in levels.items()]
    return lines + [
        "Xfilt vdd vdd 0 out preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 filter",
        "Xdivbuf vdd 0 div div_out div_buffer",
        "Cdiv_wire div_out 0 {9.45f*wire_scale}",
        "Xlogic_div 0 vdd div_out logic_div INVx1_ASAP7_75t_R",
        "Cw_out out 0 {wire_ff*wire_scale*1f}",
        f"Vhold out 0 {vctrl:.6g}",
    ]


def deck(errors, code, shunt=1e12, state=None):
    """A deck of phase errors at one code, its node out held at mid-rail, or with state = (vctrl, tap) held
    at vctrl with the loads of state_loads."""
    stop = stop_time(errors)
    held = ["Vhold out 0 {vdd/2}"] if state is None else state_loads(*state)
    body = [
        "* A shunt on every node keeps a FinFET's internal node from floating while gmin stepping finds the",
        "* operating point.",
        f".options rshunt={shunt:g} itl1={OP_ITERATIONS}",
        "Vsup vdd 0 {vdd}",
        *clocks(errors),
        *drivers(code),
        "Xpfd vdd 0 ref div up dn pfd",
        f"Xbias vdd 0 pd {' '.join(f'icp_code{bit}' for bit in range(CODE_BITS))} iref bias",
        "Xpump vdd 0 up dn iref pump_en out pump",
        "Cw_ref ref 0 {wire_ff*wire_scale*1f}",
        "Cw_div div 0 {wire_ff*wire_scale*1f}",
        "Cw_up up 0 {wire_ff*wire_scale*1f}",
        "Cw_dn dn 0 {wire_ff*wire_scale*1f}",
        "Cw_iref iref 0 {wire_ff*wire_scale*1f}",
        *held,
        "",
        "* A fixed 1 ps step makes the trapezoidal ringing in the held node's current alternate from one point",
        "* to the next, so it cancels in the integral. A 5 ps step once put 1.4 fC of error into one cycle.",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(up) v(dn) i(vhold)",
        f"tran 1p {stop:g} 0 1p",
        "wrdata {name}.txt v(up) v(dn) i(vhold)",
        ".endc",
    ]
    return stop, body


# OPERATING POINT
# At ss devices and -40 C gmin and source stepping found no operating point with 1 Tohm shunts, though the
# detector has one there. Each deck is therefore solved first with 10 Gohm shunts, and the node voltages of
# that solution seed the operating point of the unchanged deck as .nodeset lines. The devices' internal nodes
# take no nodeset, so Newton needs more than the default 100 iterations to finish from that start there.

START_SHUNT = 1e10
OP_ITERATIONS = 2000
OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def node_voltages(text):
    """{node: V} from ngspice's 'print all' of an operating point. Branch currents and device-internal nodes
    (names with #) are left out."""
    found = {}
    for line in text.splitlines():
        match = OP_LINE.match(line)
        if not match or "#" in match.group(1):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise spice.SimulationError(f"operating point line {line.strip()!r} holds no number") from None
        if not np.isfinite(value):
            raise spice.SimulationError(f"operating point line {line.strip()!r} is not finite")
        found[match.group(1).lower()] = value
    if not found:
        raise spice.SimulationError("the operating point printed no node voltage")
    return found


def nodesets(voltages):
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())]


def with_control(body, control):
    start, end = body.index(".control"), body.index(".endc")
    return body[:start] + control + body[end + 1:]


def start_point(folder, name, errors, code, state=None):
    """Node voltages of the deck solved with START_SHUNT on every node."""
    _, body = deck(errors, code, START_SHUNT, state)
    body = with_control(body, [".control", "op", f"print all > {name}_op.txt", ".endc"])
    spice.run(f"{name}_op", f"pfd: operating point of deck {name} with {START_SHUNT:g} ohm shunts", "\n".join(body),
              folder=folder)
    path = Path(folder) / f"{name}_op.txt"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    return node_voltages(path.read_text(errors="replace"))


def run_decks(folder, code, decks=None, state=None, first=0):
    """Run every deck at one code in folder, those of groups() unless others are given, and return
    [(errors, columns)] in deck order. The decks are numbered from first; state is as for deck()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(index, errors):
        name = f"pfd_code{code}_deck{index}"
        seeds = nodesets(start_point(folder, name, errors, code, state))
        stop, body = deck(errors, code, state=state)
        end = body.index(".control")
        text = "\n".join(body[:end] + seeds + body[end:]).replace("{name}", name)
        spice.run(name, f"pfd: charge against phase error at code {code}, deck {index}", text, folder=folder)
        columns = measure.read_wrdata(folder / f"{name}.txt")
        if columns["time"][-1] < stop - 1e-12:
            raise spice.SimulationError(f"{name} stopped at {columns['time'][-1]:g} s")
        return errors, columns

    with ThreadPoolExecutor(max_workers=JOBS) as pool, spice.stop_on_failure():
        return list(pool.map(lambda item: one(*item), enumerate(decks or groups(), start=first)))


# MEASURES

def cycle_charges(time, current, errors):
    """Charge into the held node for each phase-error cycle, scaled to one reference period, and the quiet
    current."""
    quiet = measure.net_charge(time, current, FIRST_EDGE + QUIET[0], FIRST_EDGE + QUIET[1]) / (QUIET[1] - QUIET[0])
    charges = []
    for cycle in range(1, len(errors) + 1):
        start = FIRST_EDGE + cycle * CYCLE - CYCLE / 2
        pulse = measure.net_charge(time, current, start, start + CYCLE) - quiet * CYCLE
        charges.append(pulse + quiet * PERIOD)
    return np.array(charges), quiet


def held_current(time, current, cycle, error, quiet):
    """Mean current over the last half of a held pulse, above the quiet current."""
    edge = FIRST_EDGE + cycle * CYCLE
    start, stop = (edge + HOLD / 2, edge + HOLD - 50e-12) if error > 0 else (edge - HOLD / 2, edge - 50e-12)
    return measure.net_charge(time, current, start, stop) / (stop - start) - quiet


def lock_point(phases, charges):
    """Phase error at which the charge per cycle crosses zero from positive to negative, interpolated. The
    loop settles only there, since a later divider edge must give less charge."""
    phases = measure.edge_list(phases, "phases")
    charges = measure.series(charges, "charges")
    if len(phases) != len(charges) or len(phases) < 2:
        raise measure.MeasureError(f"{len(phases)} phases and {len(charges)} charges")
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("the phases repeat")
    index = np.flatnonzero((charges[:-1] > 0) & (charges[1:] <= 0))
    if len(index) != 1:
        raise measure.MeasureError(f"the charge falls through zero {len(index)} times, so the lock point is not unique")
    k = index[0]
    return float(phases[k] + (phases[k + 1] - phases[k]) * charges[k] / (charges[k] - charges[k + 1]))


def slope(phases, charges, at, span=SLOPE_SPAN):
    """Charge lost per second of phase error over at +- span, from the table read linearly."""
    phases = measure.edge_list(phases, "phases")
    charges = measure.series(charges, "charges")
    if len(phases) != len(charges):
        raise measure.MeasureError(f"{len(phases)} phases and {len(charges)} charges")
    if at - span < phases[0] or at + span > phases[-1]:
        raise measure.MeasureError(f"{at:g} +- {span:g} s leaves the table [{phases[0]:g}, {phases[-1]:g}]")
    low, high = np.interp([at - span, at + span], phases, charges)
    return float((low - high) / (2 * span))


def dead_zone(phases, charges, icp):
    """Span, summed over both sides, within which the charge counted from zero error has the wrong sign or
    less than half of Icp |error|. Each side ends where this first holds for every larger error."""
    phases = measure.edge_list(phases, "phases")
    charges = measure.series(charges, "charges")
    zero = np.flatnonzero(phases == 0)
    if len(zero) != 1:
        raise measure.MeasureError("the table has no zero phase error")
    shortfall = -np.sign(phases) * (charges - charges[zero[0]]) - 0.5 * icp * np.abs(phases)
    total = 0.0
    for side in (phases < 0, phases > 0):
        order = np.argsort(np.abs(phases[side]))
        errors, short = np.abs(phases[side])[order], shortfall[side][order]
        failing = np.flatnonzero(short < 0)
        if not len(failing):
            continue
        last = failing[-1]
        if last == len(errors) - 1:
            total += errors[last]
        else:
            inner, outer = errors[last], errors[last + 1]
            total += inner + (outer - inner) * short[last] / (short[last] - short[last + 1])
    return float(total)


# LOCK STATES
# The lock point at a lock state's own code and control voltage (state_loads). The grid starts with four
# points 10 ps apart around a guess taken from the tables at mid-rail, two below it, since the turn-on loss
# grows with vctrl. It grows by STATE_GROWTH points toward the crossing until the charge changes sign inside
# it. Points 10 ps apart read the crossing within 0.1 ps, since the slope moves by under 1% of Icp a
# picosecond there. The idle node carries a cycle's pulse into the next ones: the first cycles of a deck
# read up to 1.6 ps of lock point off at the low codes of ss_hot, so each deck settles for three cycles. A
# cycle that follows a DN pulse 10 ps longer reads less charge than one repeated at its own error, worth
# about 0.5 ps of lock point. Every deck runs its errors upward, so that error moves the lock point away
# from zero.

STATE_STEP = 10e-12
STATE_BELOW = 2  # grid points below the guess, and one above
STATE_GROWTH = 2
STATE_REACH = 200e-12  # no lock point lies farther from zero
STATE_SETTLE = 2  # cycles at the first error, after the deck's own settling cycle


def state_grid(guess, step=STATE_STEP):
    """Lattice indices of the first grid: phase error = index x step."""
    centre = round(guess / step)
    return list(range(centre - STATE_BELOW, centre + 2))


def search_lock_point(charges_at, guess, step=STATE_STEP, growth=STATE_GROWTH, reach=STATE_REACH):
    """(lock point, phases, charges) from charges_at(phases), which returns the net charge per reference cycle
    at each phase error asked for. The grid starts at state_grid(guess) and grows toward the crossing; a
    charge that never changes sign within +-reach fails."""
    def read(indices):
        phases = [index * step for index in indices]
        charges = measure.series(charges_at(phases), "charges")
        if len(charges) != len(phases):
            raise measure.MeasureError(f"{len(charges)} charges for {len(phases)} phase errors")
        return dict(zip(indices, charges))

    found = read(state_grid(guess, step))
    while True:
        order = sorted(found)
        charges = np.array([found[index] for index in order])
        phases = [index * step for index in order]
        if np.any(charges > 0) and np.any(charges <= 0):
            return lock_point(phases, charges), phases, charges
        upward = bool(np.all(charges > 0))
        more = sorted(order[-1] + index if upward else order[0] - index for index in range(1, growth + 1))
        more = [index for index in more if abs(index) * step <= reach * (1 + 1e-9)]
        if not more:
            raise measure.MeasureError(f"the charge keeps one sign from {phases[0] / PS:.0f} to "
                                       f"{phases[-1] / PS:.0f} ps")
        found.update(read(more))


def state_lock_point(folder, code, vctrl, tap, guess):
    """(lock point, phases, charges) at one code with out held at vctrl and the loads of state_loads, from
    decks run in folder, one for each step of the search. Each deck first repeats its first phase error for
    STATE_SETTLE cycles, which are not read."""
    decks_run = []

    def charges_at(phases):
        errors = [phases[0]] * STATE_SETTLE + list(phases)
        [(errors, columns)] = run_decks(folder, code, [errors], state=(vctrl, tap), first=len(decks_run))
        decks_run.append(errors)
        charges, _ = cycle_charges(columns["time"], columns["i(vhold)"], errors)
        return list(charges[STATE_SETTLE:])

    return search_lock_point(charges_at, guess)


# MAIN

def measured(folder, code=NOMINAL_CODE, decks=None):
    """Phase errors, charges per reference cycle, quiet current, UP and DN current and longest overlap at one
    code, from decks run in folder."""
    phases, charges, overlaps, peaks = [], [], [], []
    icp_up = icp_dn = quiet_current = None  # from the deck that holds UP and DN
    for errors, columns in run_decks(folder, code, decks):
        time, current = columns["time"], columns["i(vhold)"]
        sweep = [error for error in errors if abs(error) < HOLD]
        found, quiet = cycle_charges(time, current, errors)
        phases += sweep
        charges += list(found[:len(sweep)])
        for cycle, error in enumerate(errors, start=1):
            if error >= HOLD:
                icp_up = -held_current(time, current, cycle, error, quiet)
            elif error <= -HOLD:
                icp_dn = held_current(time, current, cycle, error, quiet)
                quiet_current = quiet
        after = time >= FIRST_EDGE + CYCLE / 2
        half = spice.corner_value("vdd") / 2
        overlaps.append(measure.overlap(time[after], columns["v(up)"][after], columns["v(dn)"][after], half))
        lowest = np.minimum(columns["v(up)"][after], columns["v(dn)"][after])
        peaks.append(float(np.max(lowest)))
    order = np.argsort(phases)
    return {"phases": np.array(phases)[order], "charges": np.array(charges)[order], "quiet": quiet_current,
            "icp_up": icp_up, "icp_dn": icp_dn, "overlap": max(overlaps), "overlap_peak": max(peaks)}


def charge_table(folder, code=NOMINAL_CODE, decks=None):
    """(phase errors in s, t_div - t_ref; net charge per reference cycle into vctrl in C, offset included)
    at the given trim code, from the bench's own decks, or the decks given, run in folder."""
    found = measured(folder, code, decks)
    return found["phases"], found["charges"]


def figures(found):
    """Figures of one code and the reason the lock point and slope are missing, or None."""
    phases, charges = found["phases"], found["charges"]
    icp = (found["icp_up"] + found["icp_dn"]) / 2
    if min(found["icp_up"], found["icp_dn"]) <= 0:
        raise measure.MeasureError("a held UP or DN pulse moved the wrong charge: check the pump's polarity")
    result = {"icp_up_ua": found["icp_up"] * 1e6, "icp_dn_ua": found["icp_dn"] * 1e6,
              "offset_na": found["quiet"] * 1e9, "offset_ps": -found["quiet"] * PERIOD / icp / PS}
    for phase, charge in zip(phases, charges):
        result[f"charge_{LABELS[round(phase / PS)]}_fc"] = charge * 1e15

    # MONOTONIC
    # Runt pulses inside the dead zone couple a little charge of either sign through the switch gates, so
    # a rise below Icp x 0.01 ps counts as flat.
    steps = np.diff(charges)
    result["charge_monotonic"] = int(np.all(steps <= 0.01 * icp * PS))
    result["charge_step_max_fc"] = float(np.max(steps)) * 1e15

    sweep = np.isin(np.round(phases / PS), SWEEP_PS)
    result["dead_zone_ps"] = dead_zone(phases[sweep], charges[sweep], icp) / PS
    result["overlap_peak_mv"] = found["overlap_peak"] * 1e3
    result["overlap_ps"] = found["overlap"] / PS
    # A detector with no single zero crossing inside the grid has no lock point and no slope there. Those two
    # lines are then left out, so their rows fail for want of a value, while the overlap and the rest still
    # print.
    missing = None
    try:
        lock = lock_point(phases, charges)
        result["lock_point_ps"] = lock / PS
        result["slope_pct"] = 100 * slope(phases, charges, lock) / icp
    except measure.MeasureError as error:
        missing = f"no lock point or slope: {error}"
    return result, missing


def slope_margin(value):
    """Distance of a slope in % of Icp inside SLOPE_RANGE, negative outside it."""
    return min(value - SLOPE_RANGE[0], SLOPE_RANGE[1] - value)


def worst_slope(slopes):
    """(code, slope) of {code: slope in %} that lies farthest outside SLOPE_RANGE or nearest its edges; a tie
    goes to the lower code."""
    if not slopes:
        raise measure.MeasureError("no code has a slope")
    code = min(slopes, key=lambda code: (slope_margin(slopes[code]), code))
    return code, slopes[code]


UNITS = ("pct", "ps", "ua", "na", "mv", "fc")


def coded(name, code):
    """A figure's name with its code placed before the unit: slope_pct at code 0 is slope_code0_pct."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_code{code}_{unit}" if unit in UNITS else f"{name}_code{code}"


def combined(results):
    """The bench's figures over {code: (figures, missing)}: each code's figures with its code in the name,
    then the worst over the codes. The slope and lock point are left out if any code lacks them."""
    shown, notes = {}, []
    for code, (result, missing) in results.items():
        shown.update({coded(name, code): value for name, value in result.items()})
        if missing:
            notes.append(f"code {code}: {missing}")
    shown["overlap_ps"] = max(result["overlap_ps"] for result, _ in results.values())
    shown["dead_zone_ps"] = max(result["dead_zone_ps"] for result, _ in results.values())
    if not notes:
        code, value = worst_slope({code: result["slope_pct"] for code, (result, _) in results.items()})
        shown["slope_pct"] = value
        shown["slope_worst_code"] = code
        locks = {code: result["lock_point_ps"] for code, (result, _) in results.items()}
        shown["lock_point_ps"] = min(locks.values())
    return shown, notes


def main():
    folder = spice.work_folder()
    with ThreadPoolExecutor(len(CODES)) as pool, spice.stop_on_failure():
        found = list(pool.map(lambda code: measured(folder / f"code{code}", code), CODES))
    results = {code: figures(one) for code, one in zip(CODES, found)}
    shown, notes = combined(results)
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"# {note}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
