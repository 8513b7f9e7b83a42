import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import jitter
from model import measure, spice
from model.noise import NoiseError

NODES = ("n1", "n2", "n3")
TUNING_NODES = ("c1", "c2", "c3")
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 6
REFERENCE_NODE = "n1"           # its rising mid-rail crossing is phase zero
READ_NODE = "n3"                # the node whose crossings give each kick's shift

# COUNTS
# The transient runs set the cost, about 1.4 CPU seconds a cycle on an idle machine. Each of the six kicked
# nodes takes KICKS kicks spaced KICK_SPACING cycles apart, so the seven runs (reference, three stage nodes
# and three tuning nodes) come to 7 x 56 cycles. The ring's amplitude settles within a cycle after a kick,
# so the shift is read after READ_CYCLES. At tt the shorter runs, combined by node totals as before, gave
# -89.07 dBc/Hz at 1 MHz against -89.11 from kicks three cycles apart read after 1.5 with 10 noise points a
# decade. The noise runs are operating points, so the snapshot count follows the kick count.
KICKS = 24
KICK_SPACING = 2
READ_CYCLES = 1.0
SNAPSHOTS = 24
CHARGE = 1e-15                  # C per kick
KICK_WIDTH = 1e-12
KICK_EDGE = 0.2e-12
LINEARITY_KICKS = 2
LINEARITY_TOLERANCE = 0.05
PERIOD_CYCLES = 4               # after the settling cycles, to measure the period the kicks are placed on
MAX_GAP = 2                     # kick spacings that the largest gap between kick phases may span
TUNING_TOLERANCE = 0.02

NOISE_START = 1e5
NOISE_STOP = 5e9
NOISE_POINTS_PER_DECADE = 5
# At tt the noise currents lie within 1% of each other from 100 MHz to 1 GHz at every snapshot, while at
# 10 MHz some snapshots still carry 6% of flicker, so the folded white noise is read at 100 MHz.
WHITE_FREQUENCY = 1e8

# With 1 Tohm the operating point of some snapshots at ff_cold fails every stepping method, singular at the
# devices' thermal nodes, and 1 Gohm solves all of them. A shunt adds no noise and moves no held node.
NOISE_SHUNT_OHM = 1e9

OFFSETS = (1e6, 10e6)
JOBS = 2
SUPPLIES = {"ring": "vosc", "buffer": "vdd", "divider": "vdiv"}  # the buffer's rail feeds the static drivers too


# PURE ANALYSIS

def phases(times, rises):
    """The phase (0 to 1) of each time within the period that starts at the rising edge before it."""
    times = measure.series(times, "times")
    rises = measure.edge_list(rises, "rises")
    if len(rises) < 2:
        raise NoiseError("at least two rising edges are needed to place a phase")
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(rises) - 1):
        raise NoiseError("a time lies outside the rising edges")
    return (times - rises[index]) / (rises[index + 1] - rises[index])


def edge_offsets(reference, kicked, begin, end):
    """Mean of kicked minus reference crossing times over the crossings in [begin, end)."""
    reference = measure.edge_list(reference, "reference edges")
    kicked = measure.edge_list(kicked, "kicked edges")
    chosen = reference[(reference >= begin) & (reference < end)]
    if not len(chosen):
        raise NoiseError(f"no reference crossing between {begin:.4e} and {end:.4e} s")
    nearest = np.searchsorted(kicked, chosen)
    nearest = np.clip(nearest, 1, len(kicked) - 1)
    before, after = kicked[nearest - 1], kicked[nearest]
    matched = np.where(np.abs(before - chosen) < np.abs(after - chosen), before, after)
    spacing = np.median(np.diff(reference))
    if np.any(np.abs(matched - chosen) > spacing / 4):
        raise NoiseError("a kicked crossing lies over a quarter of a crossing interval from its reference")
    return float(np.mean(matched - chosen))


def isf_from_shifts(reference, kicked, kicks, charge, settle):
    """ISF (s/C) at each kick: the step in the kicked run's crossing offset across the kick, read over the
    window from settle after each kick to the next one, divided by the charge. Kicks are in time order, and
    the window before the first kick is read from the kicks' own spacing."""
    kicks = measure.edge_list(kicks, "kick times")
    charge = float(charge)
    if len(kicks) < 2 or charge == 0:
        raise NoiseError("at least two kicks and a nonzero charge are needed")
    spacing = float(np.min(np.diff(kicks)))
    if settle >= spacing:
        raise NoiseError(f"the settling time {settle:.3e} s is not shorter than the kick spacing {spacing:.3e} s")
    bounds = np.concatenate(([kicks[0] - spacing], kicks, [kicks[-1] + spacing]))
    offsets = np.array([edge_offsets(reference, kicked, bounds[index] + settle, bounds[index + 1])
                        for index in range(len(bounds) - 1)])
    return np.diff(offsets) / charge


def periodic(phase_from, values, phase_to):
    """Values on one phase grid carried to another by linear interpolation over one period."""
    return np.interp(np.mod(phase_to, 1), np.mod(phase_from, 1), values, period=1)


def time_psd(freqs, isf, sources, white_frequency):
    """Single-sided PSD of the excess time x (s^2/Hz) from the ISF of each node (s/C, one value a snapshot) and
    independent noise sources. Each source is (weights, spectrum): the share of its current that enters each
    node, and its PSD in A^2/Hz single-sided, snapshots by frequencies. A source sees the weighted sum of the
    ISFs of its nodes. Returns the total, the part each source's ISF mean passes from near DC ('low'), summed
    over sources, the white noise folded from the harmonics ('folded'), the white level alone ('white'), each
    over freqs, and each source's total ('by_source')."""
    freqs = measure.series(freqs, "frequencies")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    if not sources:
        raise NoiseError("no noise source")
    white_index = int(np.argmin(np.abs(np.log(freqs / white_frequency))))
    scale = (2 * np.pi * freqs) ** 2
    low = np.zeros(len(freqs))
    folded = 0.0
    white = 0.0
    by_source = {}
    for name, (weights, spectrum) in sources.items():
        if not weights or set(weights) - set(isf):
            raise NoiseError(f"{name} reaches nodes {sorted(weights)} without an ISF")
        h = sum(weight * measure.series(isf[node], f"ISF of {node}") for node, weight in weights.items())
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != (len(h), len(freqs)):
            raise NoiseError(f"the noise of {name} has shape {spectrum.shape}, not {(len(h), len(freqs))}")
        if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError(f"the noise of {name} is negative or not finite")
        weighted = h[:, None] * np.sqrt(spectrum)
        source_low = np.mean(weighted, axis=0) ** 2
        at_white = weighted[:, white_index]
        source_folded = float(np.mean(at_white ** 2) - np.mean(at_white) ** 2)
        low += source_low
        folded += source_folded
        white += float(np.mean(at_white ** 2))
        by_source[name] = (source_low + source_folded) / scale
    return {"total": (low + folded) / scale, "low": low / scale, "folded": folded / scale,
            "white": white / scale, "white_level": white, "by_source": by_source}


def largest_gap(phases):
    """Largest gap between neighbouring phases (0 to 1) around the circle."""
    phases = np.sort(np.mod(measure.series(phases, "phases"), 1))
    if len(phases) < 2:
        raise NoiseError("at least two phases are needed for a gap")
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))))


def check_gaps(phases, count):
    """The largest circular gap between the kick phases, which must not exceed MAX_GAP kick spacings of a
    cycle split into count."""
    gap = largest_gap(phases)
    if gap > MAX_GAP / count * (1 + 1e-9):
        raise NoiseError(f"the kicks leave a gap of {gap:.3f} of a cycle, over {MAX_GAP} spacings of "
                         f"{1 / count:.3f}")
    return gap


def phase_psd(time_spectrum, frequency):
    """Single-sided phase PSD (rad^2/Hz) of an oscillator at frequency from its excess-time PSD."""
    return (2 * np.pi * frequency) ** 2 * np.asarray(time_spectrum, dtype=float)


def dbc(phase_spectrum):
    return 10 * np.log10(np.asarray(phase_spectrum, dtype=float) / 2)


def flicker_corner(freqs, total, white):
    """Lowest offset above which the phase noise lies within 3 dB of its white part, or None when there is no
    flicker part at the lowest offset."""
    excess = np.log(np.asarray(total) / np.asarray(white))
    above = excess > math.log(2)
    if not above.any():
        # A corner below the grid is extrapolated from the lowest offset, where the flicker part's ratio to
        # the white part is taken to fall as 1/f.
        if excess[0] <= 0:
            return None
        return float(freqs[0] * np.expm1(excess[0]))
    last = int(np.flatnonzero(above)[-1])
    if last == len(freqs) - 1:
        raise NoiseError("the phase noise is over twice its white part at the top frequency")
    fraction = (excess[last] - math.log(2)) / (excess[last] - excess[last + 1])
    return float(np.exp(np.log(freqs[last]) + fraction * np.log(freqs[last + 1] / freqs[last])))


def read_noise(path, devices=()):
    """Frequencies, the single-sided PSD (A^2/Hz) of the total and {device: PSD} of each device's part, from a
    wrdata file of onoise_spectrum and the devices' vectors taken on a 1 ohm transresistance."""
    try:
        columns = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    freqs = measure.column(columns, "frequency")
    if np.any(freqs <= 0):
        raise NoiseError(f"{path}: a frequency is not positive")
    densities = {}
    for name in ("onoise_spectrum", *devices):
        if name not in columns:
            raise NoiseError(f"{path}: no {name} column")
        if np.any(columns[name] < 0):
            raise NoiseError(f"{path}: a negative noise density in {name}")
        densities[name] = columns[name] ** 2
    total = densities.pop("onoise_spectrum")
    return (freqs, total, densities) if devices else (freqs, total)


def ring_devices(text, instance="xvco"):
    """{noise vector: device group} of every transistor of the vco block and its slices, and {noise vector:
    (stage node, tuning node)} of the tuners, which sit between a stage node and a tuning node."""
    blocks = spice.subckt_blocks(text)
    if "vco" not in blocks or "vco_slice" not in blocks:
        raise spice.SimulationError("the netlist has no vco or vco_slice block")
    groups, tuners = {}, {}
    for line in blocks["vco_slice"][1:-1]:
        words = line.split()
        if words[0][:1].lower() == "n":
            name = words[0].lower()
            group = ("inverters" if re.fullmatch(r"n[pn]\d+", name) else
                     "headers and footers" if re.fullmatch(r"n[hf]\d+", name) else "other")
            groups[name] = group
    devices = {}
    for line in blocks["vco"][1:-1]:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and words[-1].lower() == "vco_slice":
            devices.update({f"onoise_n.{instance}.{name}.{device}": group for device, group in groups.items()})
        elif name.startswith("n"):
            drain, source = words[1].lower(), words[3].lower()
            pair = {drain, source}
            stage = pair & set(NODES)
            tuning = pair & set(TUNING_NODES)
            vector = f"onoise_n.{instance}.{name}"
            if stage and tuning:
                devices[vector] = "tuners"
                tuners[vector] = (stage.pop(), tuning.pop())
            else:
                devices[vector] = "other"
    if not any(group == "inverters" for group in devices.values()) or len(tuners) != len(TUNING_NODES):
        raise spice.SimulationError(f"the vco block has {len(tuners)} tuners and no inverter found")
    return devices, tuners


def noise_sources(noise, devices, tuners):
    """Independent sources for time_psd from the noise at each stage node by device ({node: (total, {device:
    PSD})}, snapshots by frequencies). A tuner's current leaves its tuning node as it enters the stage node,
    so it sees the difference of their ISFs. What no listed device accounts for at a node stays there as one
    source. Returns the sources and the group of each."""
    sources, groups = {}, {}
    for node, (total, parts) in noise.items():
        for device, spectrum in parts.items():
            if device not in devices:
                raise NoiseError(f"{device} is not a ring device")
            name = f"{device}@{node}"
            weights = {node: 1.0}
            if device in tuners and tuners[device][0] == node:
                weights = {node: 1.0, tuners[device][1]: -1.0}
            sources[name] = (weights, spectrum)
            groups[name] = devices[device]
        rest = np.clip(total - sum(parts.values()), 0, None)
        sources[f"rest@{node}"] = ({node: 1.0}, rest)
        groups[f"rest@{node}"] = "other"
    return sources, groups


def check_tuning_noise(tuning_total, tuner_noise, tolerance=TUNING_TOLERANCE):
    """A tuning node's noise must be its tuner's alone, the same current seen from the stage node, within
    tolerance of the largest value at each frequency."""
    tuning_total, tuner_noise = np.asarray(tuning_total, float), np.asarray(tuner_noise, float)
    if tuning_total.shape != tuner_noise.shape:
        raise NoiseError(f"shapes {tuning_total.shape} and {tuner_noise.shape} differ")
    scale = np.max(tuning_total, axis=0)
    if np.any(scale <= 0) or np.any(np.abs(tuning_total - tuner_noise) > tolerance * scale):
        raise NoiseError("the tuning node's noise is not its tuner's alone")


# DECKS

def held_vco():
    """The vco block as vco_held, with its stage and tuning nodes brought out as ports."""
    lines = spice.subckt_blocks(spice.merged_netlist().read_text())["vco"]
    head, tail = lines[0].split(), lines[-1].split()
    if head[:2] != [".subckt", "vco"] or tail[0].lower() != ".ends":
        raise spice.SimulationError("the vco block does not open and close as expected")
    ports = " ".join(head[2:] + list(NODES + TUNING_NODES))
    return "\n".join([f".subckt vco_held {ports}", *lines[1:-1], ".ends vco_held"]) + "\n"


def ring(band, shunt_ohm=jitter.SHUNT_OHM):
    """Supplies, band controls, the ring with vctrl from a DC source, and the tap's load."""
    # vctrl is held by a plain source rather than the filter, which would only take up the tuners' kickback.
    controls = {f"band_en{bit}": int(bit < band) for bit in range(8)}
    return "\n".join([
        held_vco(),
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vosc vdd_osc 0 {vdd}",
        "Vctrl vctrl 0 dc {vctrl} ac 1",
        "",
        "* OSCILLATOR",
        *jitter.static_controls(controls),
        "xvco vdd_osc 0 vctrl " + " ".join(f"band_en{bit}" for bit in range(8)) + " tap "
        + " ".join(NODES + TUNING_NODES) + " vco_held",
        "",
        jitter.tap_load(shunt_ohm),
    ])


def kick_source(node, times, charge):
    """A PWL current into node with one trapezoid of the given charge at each time."""
    if not len(times):
        return f"Ikick 0 {node} dc 0"
    level = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        for offset, value in ((0, 0), (KICK_EDGE, level), (KICK_WIDTH - KICK_EDGE, level), (KICK_WIDTH, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    return f"Ikick 0 {node} pwl({' '.join(points)})"


def transient_deck(band, vctrl, period, cycles, node, times, charge, wave_file):
    step = period / STEPS_PER_CYCLE
    saved = " ".join([f"v({name})" for name in NODES + TUNING_NODES] + [f"i({name})" for name in SUPPLIES.values()])
    return "\n".join([
        f".param vctrl={vctrl:.5f}",
        ring(band),
        "* KICKS",
        kick_source(node, times, charge),
        "",
        ".ic v(n1)=0 v(n2)={vdd}",
        "* At ff_cold the band drivers find no operating point at reltol 1e-5, so the kicks' precision rests",
        "* on vntol and abstol.",
        ".options method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {saved}",
        f"tran {step:.4e} {cycles * period:.4e} 0 {step:.4e}",
        f"wrdata {wave_file} {saved}",
        ".endc",
    ])


def noise_deck(band, vctrl, snapshots, prefix, devices):
    """Every stage and tuning node held at each snapshot's voltage, and the noise current into each held node
    read as a voltage on a 1 ohm CCVS, by device at the stage nodes."""
    first = snapshots[0]
    held = NODES + TUNING_NODES
    lines = [f".param vctrl={vctrl:.5f}", ring(band, NOISE_SHUNT_OHM), "* HELD NODES"]
    for name in held:
        lines.append(f"Vhold_{name} {name} 0 dc {first[name]:.6f}")
    for name in held:
        lines.append(f"Hprobe_{name} probe_{name} 0 Vhold_{name} 1")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, snapshot in enumerate(snapshots):
        for name in held:
            lines.append(f"alter vhold_{name} dc = {snapshot[name]:.6f}")
        for name in held:
            vectors = " ".join(devices) if name in NODES else ""
            lines.append(f"noise v(probe_{name}) vctrl dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1")
            lines.append("setplot previous")
            lines.append(f"wrdata {prefix}_{index:02d}_{name}.txt onoise_spectrum {vectors}".rstrip())
            lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


# RUNS

def crossings(wave, node, vdd, edge=None):
    time, signal = measure.column(wave, "time"), measure.column(wave, f"v({node})")
    if edge:
        return measure.crossings(time, signal, vdd / 2, edge)
    both = np.concatenate([measure.crossings(time, signal, vdd / 2, "rise"),
                           measure.crossings(time, signal, vdd / 2, "fall")])
    return np.sort(both)


def run_transients(folder, band, vctrl, period, jobs):
    """Run (name, node, times, charge, cycles) jobs, two at a time, and return their waves by name."""
    def one(job):
        name, node, times, charge, cycles = job
        deck = transient_deck(band, vctrl, period, cycles, node, times, charge, f"{name}.txt")
        spice.run(name, f"ring noise: {name}, band {band}, vctrl {vctrl:.4f} V, {charge * 1e15:g} fC kicks on {node}",
                  deck, folder=folder)
        return name, measure.read_wrdata(Path(folder) / f"{name}.txt")

    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, jobs))


def supply_power(wave, rises, vdd):
    """Mean power by block from the ring's, the buffer's and the divider's supplies over whole periods between
    the first and last of rises. A source's current is positive into its plus node, so the power drawn is
    -V I."""
    time = measure.column(wave, "time")
    if len(rises) < 2:
        raise NoiseError("fewer than two rising edges to average the supply current over")
    power = {}
    for block, source in SUPPLIES.items():
        current = measure.column(wave, f"i({source})")
        power[block] = -vdd * measure.net_charge(time, current, rises[0], rises[-1]) / (rises[-1] - rises[0])
        if not power[block] > 0:
            raise NoiseError(f"the {block} draws {power[block]:g} W in the ring run")
    return power


def snapshot_voltages(wave, rises, count):
    """Stage and tuning node voltages at count phases spread evenly over the last whole period."""
    begin, end = rises[-2], rises[-1]
    times = begin + (end - begin) * np.arange(count) / count
    time = measure.column(wave, "time")
    return [{name: float(np.interp(moment, time, measure.column(wave, f"v({name})")))
             for name in NODES + TUNING_NODES} for moment in times]


def ring_phase_noise(band, vctrl, frequency_hz, folder):
    """Phase noise of the free-running ring near frequency_hz, estimated from its ISF by charge kicks and the
    device noise at snapshots of its cycle. Runs everything in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_value("vdd")
    nominal = 1 / frequency_hz
    kicked_nodes = NODES + TUNING_NODES

    # PERIOD
    first = run_transients(folder, band, vctrl, nominal, [("period", NODES[0], [], 0.0,
                                                           SETTLE_CYCLES + PERIOD_CYCLES)])
    rises = crossings(first["period"], REFERENCE_NODE, vdd, "rise")
    rises = rises[rises > SETTLE_CYCLES * nominal / 2]
    if len(rises) < 3:
        raise NoiseError(f"the period run has {len(rises)} rising edges after settling")
    period = float(np.mean(np.diff(rises)))
    measured = 1 / period
    if abs(measured - frequency_hz) / frequency_hz > 0.01:
        raise NoiseError(f"the ring runs at {measured / 1e9:.4f} GHz, not {frequency_hz / 1e9:.4f} GHz")

    # KICKS
    # Every run carries the same kick times, the reference with zero charge, so all of them break their time
    # steps at the same points and differ only by the kicks.
    cycles = SETTLE_CYCLES + KICKS * KICK_SPACING + 2
    times = [(SETTLE_CYCLES + index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]
    jobs = [("reference", NODES[0], times, 0.0, cycles)]
    jobs += [(f"kick_{node}", node, times, CHARGE, cycles) for node in kicked_nodes]
    waves = run_transients(folder, band, vctrl, period, jobs)
    reference = waves["reference"]
    rises = crossings(reference, REFERENCE_NODE, vdd, "rise")
    rises = rises[rises > SETTLE_CYCLES * period / 2]
    power = supply_power(reference, rises[-2 - KICK_SPACING * 2:], vdd)
    kick_phases = phases(np.array(times) + KICK_WIDTH / 2, rises)
    gap = check_gaps(kick_phases, KICKS)
    settle = READ_CYCLES * period
    reference_edges = crossings(reference, READ_NODE, vdd)
    isf_kicks = {node: isf_from_shifts(reference_edges, crossings(waves[f"kick_{node}"], READ_NODE, vdd), times,
                                       CHARGE, settle) for node in kicked_nodes}

    # LINEARITY
    # The first kicks on n1 again at twice the charge. They fall near n1's rising edge, where its ISF peaks.
    short = times[:LINEARITY_KICKS + 1]
    double = run_transients(folder, band, vctrl, period, [
        ("double_n1", NODES[0], short[:-1], 2 * CHARGE, SETTLE_CYCLES + (LINEARITY_KICKS + 2) * KICK_SPACING)])
    doubled = isf_from_shifts(reference_edges, crossings(double["double_n1"], READ_NODE, vdd), short, 2 * CHARGE,
                              settle)[:-1]
    linearity = doubled / isf_kicks[NODES[0]][:LINEARITY_KICKS]
    if np.any(np.abs(linearity - 1) > LINEARITY_TOLERANCE):
        raise NoiseError(f"twice the charge gives {linearity} times the shift, so the kicks are not small")

    # NOISE AT THE SNAPSHOTS
    devices, tuners = ring_devices(spice.merged_netlist().read_text())
    snapshots = snapshot_voltages(reference, rises, SNAPSHOTS)
    spice.run("noise", f"ring noise: noise currents at {SNAPSHOTS} snapshots, band {band}",
              noise_deck(band, vctrl, snapshots, "noise", devices), folder=folder)
    noise, tuning, freqs = {}, {}, None
    for node in kicked_nodes:
        totals, parts = [], {device: [] for device in devices}
        for index in range(SNAPSHOTS):
            path = folder / f"noise_{index:02d}_{node}.txt"
            if node in NODES:
                found, total, by_device = read_noise(path, devices)
                for device, density in by_device.items():
                    parts[device].append(density)
            else:
                found, total = read_noise(path)
            if freqs is None:
                freqs = found
            elif len(found) != len(freqs) or np.any(found != freqs):
                raise NoiseError(f"{path.name} has other frequencies")
            totals.append(total)
        if node in NODES:
            noise[node] = (np.array(totals), {device: np.array(rows) for device, rows in parts.items()})
        else:
            tuning[node] = np.array(totals)
    for device, (stage, node) in tuners.items():
        check_tuning_noise(tuning[node], noise[stage][1][device])

    # COMBINE
    snapshot_phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    isf = {node: periodic(kick_phases, isf_kicks[node], snapshot_phases) for node in kicked_nodes}
    sources, groups = noise_sources(noise, devices, tuners)
    parts = time_psd(freqs, isf, sources, WHITE_FREQUENCY)
    s_phi = phase_psd(parts["total"], frequency_hz)
    white = phase_psd(parts["white"], frequency_hz)
    by_group = {}
    for name, spectrum in parts["by_source"].items():
        by_group[groups[name]] = by_group.get(groups[name], 0) + phase_psd(spectrum, frequency_hz)
    result = {
        "freqs": freqs,
        "s_phi": s_phi,
        "s_phi_white": white,
        "s_phi_flicker": s_phi - white,
        "s_phi_low": phase_psd(parts["low"], frequency_hz),
        "s_phi_folded": phase_psd(parts["folded"], frequency_hz),
        "s_phi_by_group": by_group,
        "c": parts["white_level"] / 2,
        "flicker_corner_hz": flicker_corner(freqs, s_phi, white),
        "frequency_hz": frequency_hz,
        "ring_frequency_hz": measured,
        "largest_gap": gap,
        "isf_phases": kick_phases,
        "isf": isf_kicks,
        "linearity": linearity,
        "kicks": KICKS,
        "kicks_by_node": {node: KICKS for node in kicked_nodes},
        "charge": CHARGE,
        "snapshots": SNAPSHOTS,
        "power_w": power,
        "cpu_minutes": spice.cpu_seconds(folder) / 60,
    }
    for offset in OFFSETS:
        level = float(np.interp(np.log(offset), np.log(freqs), np.log(s_phi)))
        result[f"l_dbc_{offset / 1e6:g}mhz"] = float(dbc(np.exp(level)))
    return result
