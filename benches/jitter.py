import os
import resource
import sys
import time

import numpy as np

from benches import ring as ring_decks
from model import measure, oscillator, spice

BANDS = list(range(1, 9))
RATIO = 20                      # the divider on the tap, as in lock at 5.0 GHz
SETTLE_CYCLES = 30
MEASURE_CYCLES = 100            # four periods of 200 MHz ripple at 5.0 GHz
STEPS_PER_CYCLE = 200
FREQUENCY_TOLERANCE = 0.01

# Short oscillator runs pick the band and the control voltage, so the whole bench fits its time-out. Band 8
# predicts the others, because frequency scales with slice count, and only the two likeliest bands are measured.
CANDIDATES = 2
FIT_POINTS, FIT_CYCLES, FIT_SETTLE = 5, 10, 5

# M6 from the buffer to the clock tree, in four sections, and the tree's load
WIRE_UM = 20
WIRE_OHM_PER_UM = 11.9
WIRE_FF_PER_UM = 0.176
WIRE_SECTIONS = 4
LOAD_FF = 50
SHUNT_OHM = 1e12                 # from every node to ground, for the first operating point


def log(text):
    print(f"# {text}", flush=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def setting(name, default, unit):
    """A row's condition from signoff, or the specification's value when the bench runs alone."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value:
        log(f"{name} = {value} {unit} from signoff")
        return float(value)
    log(f"{name} = {default} {unit}, the specification's value (SIGNOFF_{name.upper()} not set)")
    return float(default)


# DECK

def static_controls(levels, supply="vdd"):
    """Each control from a DC source through a kit inverter, so the blocks see a real driver."""
    lines = []
    for net, level in levels.items():
        lines.append(f"Vsrc_{net} src_{net} 0 {'0' if level else '{vdd}'}")
        lines.append(f"Xdrv_{net} 0 {supply} src_{net} {net} INVx1_ASAP7_75t_R")
    return lines


def tap_load(shunt_ohm=SHUNT_OHM):
    """Buffer with its wire and load, and the divider on a rail of its own, on nets tap, vdd and 0. The fit and the
    jitter runs share it, so the fitted control voltage holds for the jitter run. shunt_ohm goes from every node
    to ground."""
    section_ohm = WIRE_UM * WIRE_OHM_PER_UM / WIRE_SECTIONS
    section_ff = WIRE_UM * WIRE_FF_PER_UM / WIRE_SECTIONS
    ratio = {f"ratio{bit}": (RATIO >> bit) & 1 for bit in range(5)}
    lines = [
        "* BUFFER ON THE TAP",
        *static_controls({"clk_en": 1}),
        "xbuf vdd 0 tap clk_en clk_out buffer",
        "Cw_tap tap 0 {wire_ff*wire_scale*1f}",
        "",
        "* DIVIDER ON THE TAP",
        "* The divider's rail ramps up from 0 V, because its TSPC loops have no operating point to solve",
        "* with the rail up.",
        "Vdiv vdd_div 0 pwl(0 0 50p {vdd})",
        *static_controls(ratio, "vdd_div"),
        "xdiv vdd_div 0 tap ratio0 ratio1 ratio2 ratio3 ratio4 div divider",
        "Cw_div div 0 {wire_ff*wire_scale*1f}",
        "",
        "* OUTPUT WIRE AND LOAD",
    ]
    previous = "clk_out"
    for index in range(1, WIRE_SECTIONS + 1):
        node = "load" if index == WIRE_SECTIONS else f"wire{index}"
        lines.append(f"Rwire{index} {previous} {node} {section_ohm:g}")
        lines.append(f"Cwire{index} {node} 0 {{{section_ff * 1e-15:g}*wire_scale}}")
        previous = node
    lines.append(f"Cload load 0 {LOAD_FF}f")
    lines += [
        "",
        "* OPERATING POINT",
        "* At ff_cold the first operating point of some bands does not converge with the divider on the tap.",
        "* A shunt from every node to ground solves it: 1 Tohm draws under 1 pA.",
        f".options rshunt={shunt_ohm:g}",
    ]
    return "\n".join(lines) + "\n"


def deck(band, vctrl, ripple_mv, ripple_mhz, cycles, period, wave_file):
    """vco, buffer, divider and filter, with the preset released and the filter started at vctrl."""
    controls = {f"band_en{bit}": int(bit < band) for bit in range(8)}
    controls.update({"preset_en": 0, "preset_sel0": 0, "preset_sel1": 1, "hold_sel0": 0, "hold_sel1": 1})
    step = period / STEPS_PER_CYCLE
    lines = [
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        f"Vosc vdd_osc 0 sin({{vdd}} {ripple_mv:g}m {ripple_mhz:g}Meg)" if ripple_mv else "Vosc vdd_osc 0 {vdd}",
        "",
        "* OSCILLATOR AND FILTER",
        *static_controls(controls),
        "xvco vdd_osc 0 vctrl " + " ".join(f"band_en{bit}" for bit in range(8)) + " tap vco",
        "xfilt vdd vdd_osc 0 vctrl preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 filter",
        "Cw_vctrl vctrl 0 {wire_ff*wire_scale*1f}",
        "",
        tap_load(),
        "* START IN LOCK",
        f".ic v(vctrl)={vctrl:.5f} v(xfilt.c1top)={vctrl:.5f} v(xvco.n1)=0 v(xvco.n2)={{vdd}}",
        "",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tap) v(load) v(vctrl) v(vdd_osc)",
        f"tran {step:.4e} {cycles * period:.4e} 0 {step:.4e}",
        f"wrdata {wave_file} v(tap) v(load) v(vctrl) v(vdd_osc)",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(name, title, band, vctrl, ripple_mv, ripple_mhz, cycles, period):
    spice.run(name, title, deck(band, vctrl, ripple_mv, ripple_mhz, cycles, period, f"{name}.txt"))
    return measure.read_wrdata(spice.work_folder() / f"{name}.txt")


# FIGURES

def figures(wave, vdd, start, kvco):
    time, load = measure.column(wave, "time"), measure.column(wave, "v(load)")
    rises = measure.crossings(time, load, vdd / 2, "rise")
    falls = measure.crossings(time, load, vdd / 2, "fall")
    rises = rises[rises >= start]
    if len(rises) < MEASURE_CYCLES + 1:
        raise measure.MeasureError(f"{len(rises)} rising edges after the settling count, "
                                   f"{MEASURE_CYCLES + 1} needed")
    rises = rises[:MEASURE_CYCLES + 1]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    periods = measure.periods(rises)
    if len(falls) != len(periods):
        raise measure.MeasureError(f"{len(falls)} falling edges in {len(periods)} periods")
    duty = (falls - rises[:-1]) / periods

    rise_start = measure.crossings(time, load, 0.2 * vdd, "rise")
    rise_end = measure.crossings(time, load, 0.8 * vdd, "rise")
    fall_start = measure.crossings(time, load, 0.8 * vdd, "fall")
    fall_end = measure.crossings(time, load, 0.2 * vdd, "fall")
    stop = rises[-1]
    rise_times = [rise_end[rise_end > edge][0] - edge
                  for edge in rise_start[(rise_start >= start) & (rise_start < stop)]]
    fall_times = [fall_end[fall_end > edge][0] - edge
                  for edge in fall_start[(fall_start >= start) & (fall_start < stop)]]

    # The tap's own periods show what the buffer adds. The period against the rail at mid-cycle gives the
    # oscillator's supply sensitivity, (df/f)/(dV/V), with vctrl riding on the filter's capacitors.
    tap_rises = measure.crossings(time, measure.column(wave, "v(tap)"), vdd / 2, "rise")
    tap_rises = tap_rises[tap_rises >= start][:MEASURE_CYCLES + 1]
    rail = np.interp((rises[:-1] + rises[1:]) / 2, time, measure.column(wave, "v(vdd_osc)"))
    if np.ptp(rail) <= 0:
        raise measure.MeasureError("the oscillator rail does not move, so the supply sensitivity is unknown")
    sensitivity = -np.polyfit(rail, periods, 1)[0] / float(np.mean(periods)) * vdd

    # RING ALONE
    # vctrl is averaged over each period, because the tuner kicks it at the ring's own rate. The share of
    # the rail that reaches vctrl, times the tuning gain, is taken back out to give the ring's own figure.
    vctrl_wave = measure.column(wave, "v(vctrl)")
    vctrl_means = np.array([measure.net_charge(time, vctrl_wave, begin, end) / (end - begin)
                            for begin, end in zip(rises[:-1], rises[1:])])
    follow = np.polyfit(rail, vctrl_means, 1)[0]
    frequency = 1 / float(np.mean(periods))
    ring_sensitivity = sensitivity - follow * kvco * vdd / frequency

    vctrl = vctrl_wave[(time >= start) & (time <= stop)]
    return {
        "tap_period_pp_ps": measure.peak_to_peak(measure.periods(tap_rises)) * 1e12,
        "supply_sensitivity": sensitivity,
        "vctrl_follow": follow,
        "ring_supply_sensitivity": ring_sensitivity,
        "period_pp_ps": measure.peak_to_peak(periods) * 1e12,
        "period_mean_ps": float(np.mean(periods)) * 1e12,
        "frequency_ghz": 1e-9 / float(np.mean(periods)),
        "duty_pct": float(np.mean(duty)) * 100,
        "duty_pp_pct": measure.peak_to_peak(duty) * 100,
        "rise_ps": float(np.mean(rise_times)) * 1e12,
        "fall_ps": float(np.mean(fall_times)) * 1e12,
        "vctrl_pp_mv": measure.peak_to_peak(vctrl) * 1e3,
        "cycles": len(periods),
    }


def main():
    started = time.monotonic()
    vdd = spice.corner_value("vdd")
    low, high = 0.25, vdd - 0.2
    target = setting("fout_ghz", 5.0, "GHz") * 1e9
    ripple_mv = setting("ripple_mv", 7, "mV")
    ripple_mhz = setting("ripple_mhz", 200, "MHz")
    log(f"corner {spice.corner()}, window {low:.3f} to {high:.3f} V, target {target / 1e9:.2f} GHz")

    # BAND
    # Band 8's ends predict the others. Its middle points are measured only if it is a candidate, beside the
    # other candidate's whole fit.
    load = tap_load()
    window = list(np.linspace(low, high, FIT_POINTS))
    ends = ring_decks.frequency_table([8], [low, high], load=load, cycles=FIT_CYCLES, settle=FIT_SETTLE, name="band")
    fmin, fmax = oscillator.band_range(ends, 8, low, high)
    predicted = oscillator.margins({band: (fmin * band / 8, fmax * band / 8) for band in BANDS}, target)
    candidates = sorted(BANDS, key=lambda band: -predicted[band])[:CANDIDATES]
    log(f"band 8 spans {fmin / 1e9:.3f} to {fmax / 1e9:.3f} GHz, so bands {candidates} are the likeliest")

    plan = {band: window for band in candidates if band != 8}
    if 8 in candidates:
        plan[8] = window[1:-1]
    rows = ring_decks.sweep(plan, load=load, cycles=FIT_CYCLES, settle=FIT_SETTLE, name="fit")
    if 8 in candidates:
        rows += ends
    ranges = {band: oscillator.band_range(rows, band, low, high) for band in candidates}
    band, margin = oscillator.best_band(ranges, target)
    if margin <= 0:
        raise spice.SimulationError(f"neither band {candidates} holds {target / 1e9:.3f} GHz")
    log(f"band {band} holds the target with {100 * margin:.1f}% margin")

    # CONTROL VOLTAGE
    vctrl = oscillator.vctrl_for(rows, band, target, low, high)
    kvco = oscillator.kvco(rows, band, vctrl)
    log(f"vctrl {vctrl:.4f} V for {target / 1e9:.3f} GHz, kvco {kvco / 1e9:.2f} GHz/V")
    log(f"fits: {cpu_minutes():.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time")
    period = 1 / target
    start = SETTLE_CYCLES * period
    cycles = SETTLE_CYCLES + MEASURE_CYCLES + 2

    # RIPPLE RUN
    ripple = figures(simulate("ripple", f"jitter: band {band}, vctrl {vctrl:.4f} V, {ripple_mv:g} mV at "
                              f"{ripple_mhz:g} MHz on vdd_osc", band, vctrl, ripple_mv, ripple_mhz, cycles,
                              period), vdd, start, kvco)
    if abs(ripple["frequency_ghz"] * 1e9 - target) / target > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"the ripple run runs at {ripple['frequency_ghz']:.4f} GHz, not "
                                    f"{target / 1e9:.3f} GHz")

    print(f"band = {band}")
    print(f"band_margin_pct = {100 * margin:.2f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"ripple_mv = {ripple_mv:g}")
    print(f"ripple_mhz = {ripple_mhz:g}")
    print(f"cycles = {ripple['cycles']}")
    print(f"frequency_ghz = {ripple['frequency_ghz']:.4f}")
    print(f"period_pp_ps = {ripple['period_pp_ps']:.3f}")
    print(f"tap_period_pp_ps = {ripple['tap_period_pp_ps']:.3f}")
    print(f"supply_sensitivity = {ripple['supply_sensitivity']:.3f}")
    print(f"vctrl_follow = {ripple['vctrl_follow']:.3f}")
    print(f"ring_supply_sensitivity = {ripple['ring_supply_sensitivity']:.3f}")
    print(f"duty_pct = {ripple['duty_pct']:.2f}")
    print(f"duty_pp_pct = {ripple['duty_pp_pct']:.2f}")
    print(f"rise_ps = {ripple['rise_ps']:.2f}")
    print(f"fall_ps = {ripple['fall_ps']:.2f}")
    print(f"slew_ps = {max(ripple['rise_ps'], ripple['fall_ps']):.2f}")
    print(f"vctrl_pp_mv = {ripple['vctrl_pp_mv']:.3f}")
    log(f"ngspice: {cpu_minutes():.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, oscillator.OscillatorError) as error:
        sys.exit(f"jitter: {error}")
