import sys
from pathlib import Path

import numpy as np

from model import measure, spice

TAPS = {"fast": 0, "slow": 1, "close": 2}  # preset_sel and hold_sel codes
START = {"fast": "slow", "slow": "fast", "close": "fast"}  # the farthest tap, preset before the count
ICP_CODE = 32
BANDS = 8

RAMP = 30e-9
RAMP_STEPS = 60
EDGE = 20e-12
PRESET = 80e-9  # C1 from 0 V onto the starting tap, within 1 mV at ss_hot
COUNT = 64e-9  # 16 reference cycles at 250 MHz
READ_AFTER = 20e-9
STOP_AFTER = 21e-9
SETTLE_TOLERANCE = 1e-3

LEAK_RUN = 3e-6
LEAK_SPAN = 200e-9  # the leakage must have settled over this span before the end
LEAK_FLOOR = 0.05e-9


# MEASUREMENT

def value_at(time, signal, at):
    time, signal = measure.waveform(time, signal)
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"{at:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(at, time, signal))


def release_error(time, vctrl, release, tap, delay=READ_AFTER):
    """|vctrl - tap| at delay after release."""
    if not np.isfinite(tap):
        raise measure.MeasureError(f"the tap voltage {tap} is not finite")
    return abs(value_at(time, vctrl, release + delay) - tap)


def worst(values):
    """(name, value) of the largest of {name: value}."""
    if not values:
        raise measure.MeasureError("nothing to compare")
    checked = {}
    for name, value in values.items():
        try:
            checked[name] = float(value)
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{name}: {value!r} is not a number") from None
        if not np.isfinite(checked[name]):
            raise measure.MeasureError(f"{name} is not finite")
    name = max(checked, key=checked.get)
    return name, checked[name]


def settle_time(time, signal, target, start, stop, tolerance):
    """Time after start from which the signal stays within tolerance of target until stop, or None if it is
    still outside at stop."""
    time, signal = measure.waveform(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the window {start:.6g} to {stop:.6g} s does not lie inside the record")
    if not tolerance > 0 or not np.isfinite(target):
        raise measure.MeasureError(f"tolerance {tolerance} or target {target} is unusable")

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    error = np.abs(np.interp(window, time, signal) - target)
    outside = np.flatnonzero(error > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(error) - 1:
        return None
    # the crossing of the tolerance, interpolated
    early, late = error[last], error[last + 1]
    crossing = window[last] + (early - tolerance) / (early - late) * (window[last + 1] - window[last])
    return float(crossing - start)


def settled_value(time, signal, at, span, floor, relative=0.0):
    """The signal at time at, which must have moved no more than floor (or relative of itself) over the
    preceding span."""
    now = value_at(time, signal, at)
    before = value_at(time, signal, at - span)
    if abs(now - before) > max(relative * abs(now), floor):
        raise measure.MeasureError(f"not settled at {at:.6g} s ({before:.6g} then {now:.6g})")
    return now


def settled_mean(time, signal, stop, span, floor, relative=0.0):
    """Mean of the signal over the last span before stop, which must lie within floor (or relative of itself)
    of the mean over the span before that. Trap integration makes a source's current into a capacitor
    alternate from step to step, and the mean removes it."""
    time, signal = measure.waveform(time, signal)
    if not time[0] <= stop - 2 * span < stop <= time[-1]:
        raise measure.MeasureError(f"two spans of {span:.6g} s before {stop:.6g} s do not lie inside the record")
    last = measure.net_charge(time, signal, stop - span, stop) / span
    before = measure.net_charge(time, signal, stop - 2 * span, stop - span) / span
    if abs(last - before) > max(relative * abs(last), floor):
        raise measure.MeasureError(f"not settled at {stop:.6g} s ({before:.6g} then {last:.6g})")
    return last


# DRIVE
# Every control reaches the filter through an inverter, so each source carries the inverse level. The kit's
# cells carry sub-ohm resistors on attofarad nodes, which stall the run at the release edge, so the drivers
# are plain inverters of the same size as INVx1.

DRIVER = """.subckt driver vdd vss in out
Np out in vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as INVx1
Nn out in vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as INVx1
Cw out vss {wire_ff*wire_scale*1f}
.ends driver"""


def driver(net, level):
    """An inverter driving net; level is True, False or a list of (seconds, logic level)."""
    if level is True or level is False:
        source = "0" if level else "{vdd}"
    else:
        points = " ".join(f"{time:g} {{{'0' if high else 'vdd'}}}" for time, high in level)
        source = f"pwl({points})"
    return [f"V{net} {net}_in 0 {source}", f"X{net} vdd 0 {net}_in {net} driver"]


def switched(before, after, at):
    if before == after:
        return before
    return [(0, before), (at - EDGE, before), (at, after)]


def bits(prefix, code, width):
    return {f"{prefix}{bit}": bool(code >> bit & 1) for bit in range(width)}


def pump(name, out):
    """The pump with pump_en low and its bias. The shared controls come from constants()."""
    codes = " ".join(f"icp_code{bit}" for bit in range(6))
    return [f"X{name}_bias vdd 0 pd {codes} {name}_iref bias",
            f"X{name}_pump vdd 0 up dn {name}_iref pump_en {out} pump",
            f"Cw_{name}_iref {name}_iref 0 {{wire_ff*wire_scale*1f}}"]


def oscillator(name, vctrl):
    """The oscillator with every band off, so its tuner gates load vctrl."""
    bands = " ".join(f"band_en{band}" for band in range(BANDS))
    return [f"X{name}_vco vdd 0 {vctrl} {bands} {name}_tap vco", f"Cw_{name}_tap {name}_tap 0 {{wire_ff*wire_scale*1f}}"]


def constants(bands=True):
    levels = {"pd": False, "up": False, "dn": False, "pump_en": False, **bits("icp_code", ICP_CODE, 6)}
    if bands:
        levels.update({f"band_en{band}": False for band in range(BANDS)})
    lines = ["* SHARED CONTROLS"]
    for net, level in levels.items():
        lines += driver(net, level)
    return lines + [""]


# POWER-UP
# The supply ramps from 0 V in short straight pieces. Every point of the PWL is a breakpoint, so ngspice never
# takes a long step up the ramp, which stalled it in the bias start-up ("timestep too small") at tt and ff_cold.

RAMP_POINTS = " ".join(f"{RAMP * step / RAMP_STEPS:g} {{vdd*{step / RAMP_STEPS:.6g}}}" for step in range(RAMP_STEPS + 1))
# Every deck here starts with uic, so the filter's rail takes an .ic as well, or C1 and C2 would start
# charged to their nodes less 0 V and jump by vdd on the first step.
SUPPLY = [DRIVER, "", f"Vdd vdd 0 pwl({RAMP_POINTS})", "Vosc vdd_osc 0 {vdd}", ".ic v(vdd_osc)={vdd}", ""]


def transient(name, title, body, stop, probes, max_step, folder=None):
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
               f"tran 5p {stop:g} 0 {max_step:g} uic", "rusage all", f"wrdata {name}.txt {' '.join(probes)}", ".endc"]
    spice.run(name, title, "\n".join(body + control), folder=folder)
    path = (spice.work_folder() if folder is None else folder) / f"{name}.txt"
    return measure.read_wrdata(path)


# RELEASE
# Each tap has its own copy of filter and neighbours. C1 and C2 start on the farthest tap, then preset_sel and
# hold_sel move to the chosen tap for one count, and preset_en falls.

COUNT_START = RAMP + PRESET
RELEASE = COUNT_START + COUNT


def release_copy(tap):
    start, code = TAPS[START[tap]], TAPS[tap]
    lines = [f"* {tap.upper()} TAP"]
    for bit in range(2):
        level = switched(bool(start >> bit & 1), bool(code >> bit & 1), COUNT_START)
        lines += driver(f"{tap}_preset_sel{bit}", level) + driver(f"{tap}_hold_sel{bit}", level)
    lines += driver(f"{tap}_preset_en", switched(True, False, RELEASE))
    lines += [f"X{tap}_filter vdd vdd_osc 0 {tap}_vctrl {tap}_preset_en {tap}_preset_sel0 {tap}_preset_sel1 "
              f"{tap}_hold_sel0 {tap}_hold_sel1 filter",
              f"Cw_{tap}_vctrl {tap}_vctrl 0 {{wire_ff*wire_scale*1f}}"]
    return lines + pump(tap, f"{tap}_vctrl") + oscillator(tap, f"{tap}_vctrl") + [""]


def release():
    body = SUPPLY + constants() + ["* CONTROL WINDOW", "Vwindow_low window_low 0 {window_lo}",
                                   "Vwindow_high window_high 0 {window_hi}", ""]
    probes = ["v(window_low)", "v(window_high)"]
    for tap in TAPS:
        body += release_copy(tap)
        probes += [f"v({tap}_vctrl)", f"v(x{tap}_filter.c1top)", f"v(x{tap}_filter.t{tap})",
                   f"v(x{tap}_filter.hold_t{tap})"]
    columns = transient("release", "filter release: vctrl after a count on each tap", body,
                        RELEASE + STOP_AFTER, probes, max_step=100e-12)
    return release_figures(columns)


def release_figures(columns):
    """Figures of the release run from its columns: each tap's vctrl, C1 and string taps."""
    time = measure.column(columns, "time")
    before = RELEASE - EDGE
    figures, errors, settles, offsets, counts, steps = {}, {}, {}, {}, {}, {}
    for tap in TAPS:
        vctrl = measure.column(columns, f"v({tap}_vctrl)")
        voltage = value_at(time, measure.column(columns, f"v(x{tap}_filter.t{tap})"), before)
        hold = value_at(time, measure.column(columns, f"v(x{tap}_filter.hold_t{tap})"), before)
        settle = settle_time(time, measure.column(columns, f"v(x{tap}_filter.c1top)"), hold, COUNT_START, before,
                             SETTLE_TOLERANCE)
        step = settle_time(time, vctrl, voltage, COUNT_START, before, SETTLE_TOLERANCE)

        errors[tap] = release_error(time, vctrl, RELEASE, voltage)
        counts[tap] = abs(value_at(time, vctrl, before) - voltage)
        offsets[tap] = abs(hold - voltage)
        settles[tap] = COUNT if settle is None else settle
        steps[tap] = COUNT if step is None else step
        figures[f"tap_{tap}_v"] = voltage
        figures[f"release_error_{tap}_mv"] = errors[tap] * 1e3
        figures[f"c1_settle_{tap}_ns"] = settles[tap] * 1e9

    figures["release_error_max_mv"] = worst(errors)[1] * 1e3
    figures["count_error_max_mv"] = worst(counts)[1] * 1e3
    figures["hold_offset_max_mv"] = worst(offsets)[1] * 1e3
    # an unsettled capacitor reads as the whole count, and c1_settled says so for C1
    figures["c1_settle_ns"] = worst(settles)[1] * 1e9
    figures["c1_settled"] = int(all(settles[tap] < COUNT for tap in TAPS))
    figures["c2_settle_ns"] = worst(steps)[1] * 1e9
    window_low = value_at(time, measure.column(columns, "v(window_low)"), before)
    window_high = value_at(time, measure.column(columns, "v(window_high)"), before)
    figures["tap_window_margin_mv"] = 1e3 * min(figures["tap_fast_v"] - window_low,
                                                window_high - figures["tap_slow_v"])
    return figures


# LEAKAGE
# vctrl is held at the window's ends and middle with preset_en low, and the filter's and pump's currents into
# it are read once C1 and the pump have settled. The oscillator is left out, because the nodes of a stopped
# ring drift for microseconds and say nothing of its load in lock.

LEVELS = {"low": "{window_lo}", "middle": "{(window_lo + window_hi)/2}", "high": "{window_hi}"}
BLOCKS = ("filter", "pump")


def leakage():
    body = SUPPLY + constants(bands=False) + ["* HELD STRING CONTROLS"]
    body += driver("preset_en", False) + driver("preset_sel0", False) + driver("preset_sel1", True)
    body += driver("hold_sel0", False) + driver("hold_sel1", True) + [""]
    probes = []
    for level, value in LEVELS.items():
        body += [f"* VCTRL AT THE WINDOW'S {level.upper()}", f"Vheld_{level} {level}_held 0 pwl(0 0 {RAMP:g} {value})"]
        for block in BLOCKS:
            body.append(f"Vm_{level}_{block} {level}_held {level}_{block} 0")
            probes.append(f"i(vm_{level}_{block})")
        body += [f"X{level}_filter vdd vdd_osc 0 {level}_filter preset_en preset_sel0 preset_sel1 hold_sel0 "
                 "hold_sel1 filter",
                 *pump(level, f"{level}_pump"),
                 f".ic v(x{level}_filter.c1top)={value} v(x{level}_filter.zero)={value}", ""]
    columns = transient("leakage", "filter leakage: current into vctrl with preset_en low", body, LEAK_RUN,
                        probes, max_step=10e-9)
    return leakage_figures(columns)


def leakage_figures(columns):
    """Each block's current into vctrl at each held level, nA, and the worst totals. The meter's current flows
    from the held node into the block, so the current into vctrl is its negative."""
    time = measure.column(columns, "time")
    figures, totals = {}, {}
    magnitudes = {block: {} for block in BLOCKS}
    for level in LEVELS:
        currents = {block: -settled_mean(time, measure.column(columns, f"i(vm_{level}_{block})"), LEAK_RUN, LEAK_SPAN,
                                         LEAK_FLOOR, relative=0.01) for block in BLOCKS}
        for block, current in currents.items():
            figures[f"{block}_leakage_{level}_na"] = current * 1e9
            magnitudes[block][level] = abs(current)
        totals[level] = abs(sum(currents.values()))
    for block in BLOCKS:
        figures[f"{block}_leakage_na"] = worst(magnitudes[block])[1] * 1e9
    figures["leakage_na"] = worst(totals)[1] * 1e9
    return figures


# TAPS FOR THE MODEL

def tap_voltages(folder):
    """{"fast": V, "slow": V, "close": V}: vctrl preset to each tap, from a deck run in folder."""
    folder = Path(folder)
    stop = RAMP + 60e-9
    body = list(SUPPLY)
    for tap, code in TAPS.items():
        body += [f"* {tap.upper()} TAP"]
        for net, level in {"preset_en": True, **bits("preset_sel", code, 2), **bits("hold_sel", code, 2)}.items():
            body += driver(f"{tap}_{net}", level)
        body += [f"X{tap}_filter vdd vdd_osc 0 {tap}_vctrl {tap}_preset_en {tap}_preset_sel0 {tap}_preset_sel1 "
                 f"{tap}_hold_sel0 {tap}_hold_sel1 filter",
                 f"Cw_{tap}_vctrl {tap}_vctrl 0 {{wire_ff*wire_scale*1f}}", ""]
    columns = transient("filter_taps", "filter taps: vctrl preset to each tap", body, stop,
                        [f"v({tap}_vctrl)" for tap in TAPS], max_step=200e-12, folder=folder)
    return {tap: settled_value(columns["time"], columns[f"v({tap}_vctrl)"], stop, 10e-9, 1e-4) for tap in TAPS}


# MAIN

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    show(release())
    show(leakage())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
