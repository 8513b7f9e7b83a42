import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import calibration, edge_noise, plots, ring_noise
from benches import jitter as jitter_bench
from benches import pfd as pfd_bench
from model import analysis, measure, noise, spice
from model.edge_noise import EdgeNoiseError, time_psd as edge_time_psd

RATIO = 20
OUTPUT_HZ = RATIO * analysis.REFERENCE_HZ
PERIOD = 1 / analysis.REFERENCE_HZ
FREQS = np.logspace(5, 9.5, 46)  # 10 points a decade, past the band so the white floor of each source shows
WHITE_HZ = 1e9                   # above every flicker corner of the pump and filter, below their poles
PULSE_CYCLES = 4                 # reference cycles at the lock point to read the UP and DN widths
CODE_BITS = 6
JOBS = 2                         # ngspice runs at once while the edge estimate runs beside the others
LOCK_BLOCKS = ("pfd", "pump", "bias")


def log(text):
    print(f"# {text}", flush=True)


def show(name, value, note=""):
    print(f"{name} = {value:.4g}" + (f"  # {note}" if note else ""), flush=True)


def on_grid(freqs, psd):
    """A PSD carried to the bench's grid, interpolated in log-log."""
    return np.exp(np.interp(np.log(FREQS), np.log(freqs), np.log(psd)))


# PULSE WIDTHS AT THE LOCK POINT

def pulse_widths(time_s, up, dn, vdd, cycles):
    """Mean widths of UP and DN above half the supply over the last `cycles` whole pulses of each. A signal that
    stays low throughout has width 0; at least one of the two must pulse in every one of those cycles."""
    widths = []
    for name, wave in (("UP", up), ("DN", dn)):
        found = measure.pulse_widths(time_s, wave, vdd / 2)
        if len(found) == 0 and np.max(wave) < vdd / 2:
            widths.append(0.0)
        elif len(found) < cycles:
            raise measure.MeasureError(f"{name} pulsed {len(found)} times, fewer than {cycles}")
        else:
            widths.append(float(np.mean(found[-cycles:])))
    if max(widths) == 0:
        raise measure.MeasureError("neither UP nor DN pulsed")
    return tuple(widths)


def split_supplies(body, blocks):
    """The pfd bench's deck with each of blocks on a supply of its own, saved beside the pulses."""
    lines, sources = [], []
    for line in body:
        words = line.split()
        if words[:3] in ([f"X{block}", "vdd", "0"] for block in blocks):
            block = words[0][1:]
            line = " ".join([words[0], f"vdd_{block}", *words[2:]])
            sources.append(f"Vsup_{block} vdd_{block} 0 {{vdd}}")
        lines.append(line)
    if len(sources) != len(blocks):
        raise spice.SimulationError(f"the pfd deck has {len(sources)} of the blocks {', '.join(blocks)} on vdd")
    currents = " ".join(f"i(vsup_{block})" for block in blocks)
    lines = [line.replace("i(vhold)", f"i(vhold) {currents}") if line.startswith(("save ", "wrdata ")) else line
             for line in lines]
    end = lines.index(".control")
    return lines[:end] + sources + lines[end:]


def lock_run(folder, code, lock_phase, vdd):
    """UP and DN widths of the detector and pump at the lock point and the picked code, and the mean power of
    the detector, pump and bias over the same cycles, from the pfd bench's deck with the pump's output held at
    half the supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    errors = [lock_phase] * (PULSE_CYCLES + 1)
    name = "lock"
    seeds = pfd_bench.nodesets(pfd_bench.start_point(folder, name, errors, code))
    stop, body = pfd_bench.deck(errors, code)
    body = split_supplies(body, LOCK_BLOCKS)
    end = body.index(".control")
    text = "\n".join(body[:end] + seeds + body[end:]).replace("{name}", name)
    spice.run(name, f"noise: detector, pump and bias in lock at code {code}", text, folder=folder)
    columns = measure.read_wrdata(folder / f"{name}.txt")
    time_s = columns["time"]
    if time_s[-1] < stop - 1e-12:
        raise spice.SimulationError(f"{name} stopped at {time_s[-1]:g} s")
    widths = pulse_widths(time_s, columns["v(up)"], columns["v(dn)"], vdd, PULSE_CYCLES)

    # The last PULSE_CYCLES whole reference cycles, as the widths.
    end_s = pfd_bench.FIRST_EDGE + len(errors) * pfd_bench.CYCLE
    begin_s = end_s - PULSE_CYCLES * pfd_bench.CYCLE
    power = {}
    for block in LOCK_BLOCKS:
        charge = measure.net_charge(time_s, measure.column(columns, f"i(vsup_{block})"), begin_s, end_s)
        power[block] = -vdd * charge / (end_s - begin_s)
        if not power[block] > 0:
            raise spice.SimulationError(f"the {block} draws {power[block]:g} W in lock")
    return widths, power


# PUMP AND BIAS

DEVICE = re.compile(r"^([NR]\w*)\s", re.IGNORECASE)


def device_names(netlist, subckt, instance):
    """ngspice's noise vector names of the transistors and resistors of one subcircuit instance."""
    match = re.search(rf"^\.subckt {subckt} .*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spice.SimulationError(f"no subcircuit {subckt} in the netlist")
    names = [DEVICE.match(line) for line in match.group(0).splitlines()]
    names = [name.group(1).lower() for name in names if name]
    if not names:
        raise spice.SimulationError(f"subcircuit {subckt} has no noisy device")
    return [f"onoise_{name[0]}.{instance}.{name}" for name in names]


def pump_deck(code, vctrl, up, dn, name, vectors):
    """Pump and bias at one code with UP and DN held, the output held at vctrl, and the current into that hold
    as the noise output."""
    lines = [
        ".options rshunt=1e12",
        "Vsup vdd 0 {vdd} ac 1",
        *pfd_bench.drivers(code),
        f"Vup_in up_in 0 {'0' if up else '{vdd}'}",
        f"Vdn_in dn_in 0 {'0' if dn else '{vdd}'}",
        "Xup_drive 0 vdd up_in up INVx2_ASAP7_75t_R",
        "Xdn_drive 0 vdd dn_in dn INVx2_ASAP7_75t_R",
        f"Xbias vdd 0 pd {' '.join(f'icp_code{bit}' for bit in range(CODE_BITS))} iref bias",
        "Xpump vdd 0 up dn iref pump_en out pump",
        "Cw_iref iref 0 {wire_ff*wire_scale*1f}",
        f"Vhold out 0 {vctrl:.5f}",
        "Hsense sense 0 Vhold 1",
        ".control",
        f"noise v(sense) Vsup dec 10 {FREQS[0]:g} {FREQS[-1]:g} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt onoise_spectrum {' '.join(vectors)}",
        ".endc",
    ]
    return "\n".join(lines)


def pump_noise(folder, code, vctrl, widths):
    """Mean current noise of the pump and bias in lock, A^2/Hz, split into the two blocks. The three states of a
    reference cycle (both switches off with the offset current flowing, both on for the shorter pulse, one on for
    the rest of the longer) are each run at their bias point and weighted by their share of the cycle."""
    netlist = spice.merged_netlist().read_text()
    pump_vectors = device_names(netlist, "pump", "xpump")
    bias_vectors = device_names(netlist, "bias", "xbias")
    up_width, dn_width = widths
    both = min(up_width, dn_width) / PERIOD
    one = abs(up_width - dn_width) / PERIOD
    states = {"idle": ((0, 0), 1 - both - one), "both": ((1, 1), both),
              "up" if up_width > dn_width else "dn": ((1, 0) if up_width > dn_width else (0, 1), one)}
    states = {state: entry for state, entry in states.items() if entry[1] > 0}
    totals = {"pump": 0.0, "bias": 0.0, "drivers": 0.0}
    for state, ((up, dn), duty) in states.items():
        name = f"pump_{state}"
        spice.run(name, f"noise: pump and bias at code {code}, {state}", pump_deck(code, vctrl, up, dn, name,
                                                                                   pump_vectors + bias_vectors),
                  folder=folder)
        columns = measure.read_wrdata(Path(folder) / f"{name}.txt")
        freqs = columns["frequency"]
        if len(freqs) != len(FREQS) or not np.allclose(freqs, FREQS, rtol=1e-6):
            raise spice.SimulationError(f"{name}: the noise run's frequencies are not the bench's grid")
        parts = {"pump": sum(columns[vector] ** 2 for vector in pump_vectors),
                 "bias": sum(columns[vector] ** 2 for vector in bias_vectors)}
        parts["drivers"] = np.clip(columns["onoise_spectrum"] ** 2 - parts["pump"] - parts["bias"], 0, None)
        white = np.argmin(abs(FREQS - WHITE_HZ))
        for block, psd in parts.items():
            totals[block] = totals[block] + noise.switched_psd(psd, psd[white], duty)
        log(f"pump {state}: duty {duty:.4f}, current noise at 1 MHz {np.sqrt(np.interp(1e6, FREQS, parts['pump'])) * 1e12:.3f} "
            f"pA/rtHz (pump), {np.sqrt(np.interp(1e6, FREQS, parts['bias'])) * 1e12:.3f} pA/rtHz (bias)")
    return totals


# FILTER

def filter_deck(vctrl, name):
    """The filter released at the closing tap with vctrl set by 1 Tohm from a source at the lock voltage, and
    its own noise at vctrl as the output."""
    controls = {"preset_en": 0, "preset_sel0": 0, "preset_sel1": 1, "hold_sel0": 0, "hold_sel1": 1}
    lines = [
        "Vsup vdd 0 {vdd} ac 1",
        "Vosc vdd_osc 0 {vdd}",
        *jitter_bench.static_controls(controls),
        "xfilt vdd vdd_osc 0 vctrl preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 filter",
        "Cw_vctrl vctrl 0 {wire_ff*wire_scale*1f}",
        "* Sets vctrl's operating point only. Its 4kT/R is 1.7e-32 A^2/Hz, which the filter's capacitors",
        "* turn into under 1e-22 V^2/Hz at 100 kHz.",
        f"Vset set 0 {vctrl:.5f}",
        "Rset set vctrl 1e12",
        ".control",
        "op",
        f"let filter_power = -(vsup#branch + vosc#branch) * {spice.corner_value('vdd'):g}",
        "print filter_power",
        f"noise v(vctrl) Vsup dec 10 {FREQS[0]:g} {FREQS[-1]:g} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt onoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def filter_noise(folder, vctrl):
    """The filter's own noise voltage at vctrl (V^2/Hz) and the power it draws at its operating point."""
    log_text = spice.run("filter", "noise: the filter's own noise at vctrl", filter_deck(vctrl, "filter"),
                         folder=folder)
    power = spice.values(log_text).get("filter_power")
    if power is None or power < 0:
        raise spice.SimulationError(f"filter: the operating point printed a power of {power}")
    columns = measure.read_wrdata(Path(folder) / "filter.txt")
    if len(columns["frequency"]) != len(FREQS):
        raise spice.SimulationError("filter: the noise run's frequencies are not the bench's grid")
    return columns["onoise_spectrum"] ** 2, power


# MAIN

def main():
    started = time.monotonic()
    folder = spice.work_folder()
    vdd = spice.corner_value("vdd")
    corner = spice.corner()
    log(f"corner {corner}, output {OUTPUT_HZ / 1e9:.2f} GHz at ratio {RATIO}")

    # LOOP AT THE PICKED CODE
    result = calibration.calibrate(ratios=(RATIO,), rates=(OUTPUT_HZ,))
    params, pick = result["params"], dict(result["picks"][RATIO], ratio=RATIO)
    row = analysis.analyse_ratio(params, pick)
    r, c1, c2 = params["filter"]
    detector_gain = row["detector_slope"] / (2 * np.pi)
    gain = analysis.open_loop(detector_gain, row["kvco"], RATIO, r, c1, c2)
    loop = noise.loop_gain_at(gain, FREQS)
    log(f"band {row['band']}, icp_code {row['icp_code']}, Icp {row['icp'] * 1e6:.2f} uA, vctrl {row['vctrl']:.4f} V, "
        f"Kvco {row['kvco'] / 1e9:.2f} GHz/V, lock point {row['lock_phase'] * 1e12:.1f} ps, detector gain "
        f"{detector_gain * 1e6:.3f} uA/rad from the charge slope there, bandwidth {row['bandwidth'] / 1e6:.2f} MHz")

    # SOURCES
    # The edge estimate needs only the code and the lock point, so it runs beside the other sources, with
    # ngspice capped at JOBS runs for both.
    spice.limit_jobs(JOBS)
    with ThreadPoolExecutor(1) as pool, spice.stop_on_failure():
        edges = pool.submit(edge_noise.edge_noise, folder / "edge", row["icp_code"], row["lock_phase"])
        widths, lock_power = lock_run(folder / "pulses", row["icp_code"], row["lock_phase"], vdd)
        log(f"UP {widths[0] * 1e12:.1f} ps and DN {widths[1] * 1e12:.1f} ps wide at the lock point")
        pump = pump_noise(folder, row["icp_code"], row["vctrl"], widths)
        control, filter_power = filter_noise(folder, row["vctrl"])
        ring = ring_noise.ring_phase_noise(row["band"], row["vctrl"], OUTPUT_HZ, folder / "ring")
        edges = edges.result()
    ring_phi = on_grid(ring["freqs"], ring["s_phi"])
    for name, block in edges.items():
        nodes = ", ".join(f"{node} {sigma * 1e15:.0f}" for node, sigma in
                          sorted(block["nodes"].items(), key=lambda item: -item[1])[:4])
        log(f"{name} edge: {block['sigma_s'] * 1e15:.1f} fs rms a reference cycle from {block['kicks']} kicks, "
            f"largest nodes (fs) {nodes}")
        show(f"edge_{name}_fs", block["sigma_s"] * 1e15, "rms a reference cycle, white, estimate")

    # RING
    log(f"ring at {ring['ring_frequency_hz'] / 1e9:.4f} GHz, kicks on the measured period, largest gap "
        f"{ring['largest_gap']:.3f} of a cycle against a spacing of {1 / ring['kicks']:.3f}")
    show("ring_frequency_ghz", ring["ring_frequency_hz"] / 1e9, "free-running, reference run")
    show("ring_largest_gap", ring["largest_gap"], "of a cycle, between kick phases")
    corner_hz, lowest_hz = ring["flicker_corner_hz"], ring["freqs"][0]
    if corner_hz is None:
        log(f"the ring's phase noise has no flicker part at {lowest_hz / 1e3:g} kHz")
    else:
        note = "per-device sum, estimate" + (f", extrapolated below {lowest_hz / 1e3:g} kHz"
                                             if corner_hz < lowest_hz else "")
        show("ring_flicker_corner_mhz", corner_hz / 1e6, note)

    # AT THE OUTPUT
    sources = {
        "ring": noise.from_oscillator(ring_phi, loop),
        "pump": noise.from_pump(pump["pump"], loop, RATIO, detector_gain),
        "bias": noise.from_pump(pump["bias"], loop, RATIO, detector_gain),
        "pump drivers": noise.from_pump(pump["drivers"], loop, RATIO, detector_gain),
        "filter": noise.from_control(control, loop, FREQS, row["kvco"]),
    }
    for name in ("detector", "divider"):
        s_time = np.full(len(FREQS), edge_time_psd([edges[name]["variance"]], analysis.REFERENCE_HZ))
        sources[name] = noise.from_edge_time(s_time, loop, OUTPUT_HZ)
    total = sum(sources.values())
    jitter = noise.rms_jitter(FREQS, total, OUTPUT_HZ)
    log("estimate from device noise (.noise at bias points, and the ring's and edges' impulse sensitivity); "
        "ngspice has no periodic noise analysis")
    for name, psd in sources.items():
        share = noise.integrate(FREQS, psd) / noise.integrate(FREQS, total)
        log(f"{name}: {noise.rms_jitter(FREQS, psd, OUTPUT_HZ) * 1e12:.3f} ps rms alone, {100 * share:.1f}% of the "
            f"variance, L(1 MHz) {noise.single_sideband_dbc(np.interp(1e6, FREQS, psd)):.1f} dBc/Hz")
        print(f"share_{name.replace(' ', '_')}_pct = {100 * share:.2f}", flush=True)
    ring_total = noise.integrate(FREQS, sources["ring"])
    for group, s_phi in sorted(ring["s_phi_by_group"].items()):
        share = noise.integrate(FREQS, noise.from_oscillator(on_grid(ring["freqs"], s_phi), loop)) / ring_total
        log(f"ring, {group}: {100 * share:.1f}% of the ring's variance")
        print(f"share_ring_{group.replace(' ', '_')}_pct = {100 * share:.2f}", flush=True)
    show("rj_rms_ps", jitter * 1e12, f"estimate, 100 kHz to 125 MHz at 5.0 GHz, {corner}")
    show("ring_free_l1m_dbc", ring["l_dbc_1mhz"], "free-running ring at 1 MHz offset, estimate")
    show("closed_l1m_dbc", float(noise.single_sideband_dbc(np.interp(1e6, FREQS, total))), "estimate")

    # POWER
    power = {**ring["power_w"], **{("detector" if block == "pfd" else block): watts
                                   for block, watts in lock_power.items()}, "filter": filter_power}
    for block, watts in power.items():
        show(f"power_{block}_mw", watts * 1e3, "ring run" if block in ring["power_w"] else
             "operating point" if block == "filter" else "lock run")
    whole = sum(power.values())
    show("power_total_mw", whole * 1e3, "every block of the generator")
    show("fom_db", noise.figure_of_merit(jitter, whole), "estimate, with the whole generator's power")

    # CPU
    show("ring_cpu_min", ring["cpu_minutes"], "CPU time of the ring runs")
    show("edge_cpu_min", spice.cpu_seconds(folder / "edge") / 60, "CPU time of the edge runs")
    show("spice_cpu_min", spice.cpu_seconds(folder) / 60, "CPU time of every ngspice run, calibration included")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("children_cpu_min", (children.ru_utime + children.ru_stime) / 60, "ngspice and the logic bench")
    plots.phase_noise(FREQS, sources, folder / "phase_noise.png",
                      f"{corner}, band {row['band']}, code {row['icp_code']}, {jitter * 1e12:.2f} ps rms (estimate)")
    log(f"{(time.monotonic() - started) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (*calibration.ERRORS, noise.NoiseError, EdgeNoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
