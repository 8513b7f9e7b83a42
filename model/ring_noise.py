import math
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
# The transient runs set the cost, about 1.4 CPU seconds a cycle at band 7 with the tap's load. Each node
# takes KICKS kicks spaced KICK_SPACING cycles apart, so the four runs (reference and three nodes) come to
# 4 x 80 cycles, and the whole estimate to about 8.5 CPU minutes at tt. The ring's amplitude settles within
# a cycle after a kick, so the shift is read after READ_CYCLES. The noise runs are operating points and
# cost under a minute, so the snapshot count follows the kick count rather than the time.
KICKS = 24
KICK_SPACING = 3
READ_CYCLES = 1.5
SNAPSHOTS = 24
CHARGE = 1e-15                  # C per kick
KICK_WIDTH = 1e-12
KICK_EDGE = 0.2e-12
LINEARITY_KICKS = 2
LINEARITY_TOLERANCE = 0.05

NOISE_START = 1e4
NOISE_STOP = 5e9
NOISE_POINTS_PER_DECADE = 10
# At tt the noise currents lie within 1% of each other from 100 MHz to 1 GHz at every snapshot, while at
# 10 MHz some snapshots still carry 6% of flicker, so the folded white noise is read at 100 MHz.
WHITE_FREQUENCY = 1e8

OFFSETS = (1e6, 10e6)
JOBS = 2
SUPPLIES = ("vosc", "vdd", "vdiv")  # ring, buffer and drivers, divider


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


def time_psd(freqs, isf, noise, white_frequency):
    """Single-sided PSD of the excess time x (s^2/Hz) from the ISF of each node (s/C, one value a snapshot) and
    the noise current into it (A^2/Hz single-sided, snapshots by frequencies). Returns the total, the part the
    ISF's mean passes from near DC ('low') and the white noise folded from the harmonics ('folded'), and the
    white level alone ('white'), each over freqs."""
    freqs = measure.series(freqs, "frequencies")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    if not isf or set(isf) != set(noise):
        raise NoiseError("the ISF and the noise must cover the same nodes")
    white_index = int(np.argmin(np.abs(np.log(freqs / white_frequency))))
    low = np.zeros(len(freqs))
    folded = 0.0
    white = 0.0
    for node in isf:
        h = measure.series(isf[node], f"ISF of {node}")
        spectrum = np.asarray(noise[node], dtype=float)
        if spectrum.shape != (len(h), len(freqs)):
            raise NoiseError(f"the noise of {node} has shape {spectrum.shape}, not {(len(h), len(freqs))}")
        if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError(f"the noise of {node} is negative or not finite")
        weighted = h[:, None] * np.sqrt(spectrum)
        low += np.mean(weighted, axis=0) ** 2
        at_white = weighted[:, white_index]
        folded += float(np.mean(at_white ** 2) - np.mean(at_white) ** 2)
        white += float(np.mean(at_white ** 2))
    scale = (2 * np.pi * freqs) ** 2
    return {"total": (low + folded) / scale, "low": low / scale, "folded": folded / scale,
            "white": white / scale, "white_level": white}


def phase_psd(time_spectrum, frequency):
    """Single-sided phase PSD (rad^2/Hz) of an oscillator at frequency from its excess-time PSD."""
    return (2 * np.pi * frequency) ** 2 * np.asarray(time_spectrum, dtype=float)


def dbc(phase_spectrum):
    return 10 * np.log10(np.asarray(phase_spectrum, dtype=float) / 2)


def flicker_corner(freqs, total, white):
    """Lowest offset above which the phase noise lies within 3 dB of its white part, or None when it does
    everywhere."""
    excess = np.log(np.asarray(total) / np.asarray(white))
    above = excess > math.log(2)
    if not above.any():
        return None
    last = int(np.flatnonzero(above)[-1])
    if last == len(freqs) - 1:
        raise NoiseError("the phase noise is over twice its white part at the top frequency")
    fraction = (excess[last] - math.log(2)) / (excess[last] - excess[last + 1])
    return float(np.exp(np.log(freqs[last]) + fraction * np.log(freqs[last + 1] / freqs[last])))


def read_noise(path):
    """Frequencies and the single-sided PSD (A^2/Hz) of a wrdata file of onoise_spectrum taken on a 1 ohm
    transresistance."""
    try:
        columns = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    freqs = measure.column(columns, "frequency")
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no onoise_spectrum column")
    density = columns["onoise_spectrum"]
    if np.any(freqs <= 0):
        raise NoiseError(f"{path}: a frequency is not positive")
    if np.any(density < 0):
        raise NoiseError(f"{path}: a negative noise density")
    return freqs, density ** 2


# DECKS

def held_vco():
    """The vco block as vco_held, with its stage and tuning nodes brought out as ports."""
    lines = spice.subckt_blocks(spice.merged_netlist().read_text())["vco"]
    head, tail = lines[0].split(), lines[-1].split()
    if head[:2] != [".subckt", "vco"] or tail[0].lower() != ".ends":
        raise spice.SimulationError("the vco block does not open and close as expected")
    ports = " ".join(head[2:] + list(NODES + TUNING_NODES))
    return "\n".join([f".subckt vco_held {ports}", *lines[1:-1], ".ends vco_held"]) + "\n"


def ring(band):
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
        jitter.tap_load(),
    ])


def kick_source(node, times, charge):
    """A PWL current into node with one trapezoid of the given charge at each time."""
    level = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        for offset, value in ((0, 0), (KICK_EDGE, level), (KICK_WIDTH - KICK_EDGE, level), (KICK_WIDTH, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    return f"Ikick 0 {node} pwl({' '.join(points)})"


def transient_deck(band, vctrl, period, cycles, node, times, charge, wave_file):
    step = period / STEPS_PER_CYCLE
    saved = " ".join([f"v({name})" for name in NODES + TUNING_NODES] + [f"i({name})" for name in SUPPLIES])
    return "\n".join([
        f".param vctrl={vctrl:.5f}",
        ring(band),
        "* KICKS",
        kick_source(node, times, charge),
        "",
        ".ic v(n1)=0 v(n2)={vdd}",
        ".options method=trap reltol=1e-5 vntol=1e-7 abstol=1e-13",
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


def noise_deck(band, vctrl, snapshots, prefix):
    """Every stage and tuning node held at each snapshot's voltage, and the noise current into each stage
    node read as a voltage on a 1 ohm CCVS."""
    first = snapshots[0]
    lines = [f".param vctrl={vctrl:.5f}", ring(band), "* HELD NODES"]
    for name in NODES + TUNING_NODES:
        lines.append(f"Vhold_{name} {name} 0 dc {first[name]:.6f}")
    for name in NODES:
        lines.append(f"Hprobe_{name} probe_{name} 0 Vhold_{name} 1")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, snapshot in enumerate(snapshots):
        for name in NODES + TUNING_NODES:
            lines.append(f"alter vhold_{name} dc = {snapshot[name]:.6f}")
        for name in NODES:
            lines.append(f"noise v(probe_{name}) vctrl dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}")
            lines.append("setplot previous")
            lines.append(f"wrdata {prefix}_{index:02d}_{name}.txt onoise_spectrum")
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
    """Mean power from the ring's, the buffer's and the divider's supplies over whole periods between the first
    and last of rises. A source's current is positive into its plus node, so the power drawn is -V I."""
    time = measure.column(wave, "time")
    if len(rises) < 2:
        raise NoiseError("fewer than two rising edges to average the supply current over")
    total = 0.0
    for name in SUPPLIES:
        current = measure.column(wave, f"i({name})")
        total += -vdd * measure.net_charge(time, current, rises[0], rises[-1]) / (rises[-1] - rises[0])
    if not total > 0:
        raise NoiseError(f"the ring run draws {total:g} W")
    return float(total)


def snapshot_voltages(wave, rises, count):
    """Stage and tuning node voltages at count phases spread evenly over the last whole period."""
    begin, end = rises[-2], rises[-1]
    times = begin + (end - begin) * np.arange(count) / count
    time = measure.column(wave, "time")
    return [{name: float(np.interp(moment, time, measure.column(wave, f"v({name})")))
             for name in NODES + TUNING_NODES} for moment in times]


def ring_phase_noise(band, vctrl, frequency_hz, folder):
    """Phase noise of the free-running ring at frequency_hz, estimated from its ISF by charge kicks and the
    device noise at snapshots of its cycle. Runs everything in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_value("vdd")
    period = 1 / frequency_hz

    # KICKS
    # Every run carries the same kick times, the reference with zero charge, so all four break their time
    # steps at the same points and differ only by the kicks.
    cycles = SETTLE_CYCLES + KICKS * KICK_SPACING + 2
    times = [(SETTLE_CYCLES + index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]
    jobs = [("reference", NODES[0], times, 0.0, cycles)]
    jobs += [(f"kick_{node}", node, times, CHARGE, cycles) for node in NODES]
    waves = run_transients(folder, band, vctrl, period, jobs)
    reference = waves["reference"]
    rises = crossings(reference, REFERENCE_NODE, vdd, "rise")
    rises = rises[rises > SETTLE_CYCLES * period / 2]
    measured = 1 / float(np.mean(np.diff(rises)))
    if abs(measured - frequency_hz) / frequency_hz > 0.01:
        raise NoiseError(f"the ring runs at {measured / 1e9:.4f} GHz, not {frequency_hz / 1e9:.4f} GHz")
    power = supply_power(reference, rises[-2 - KICK_SPACING * 2:], vdd)
    kick_phases = phases(np.array(times) + KICK_WIDTH / 2, rises)
    settle = READ_CYCLES * period
    reference_edges = crossings(reference, READ_NODE, vdd)
    isf_kicks = {node: isf_from_shifts(reference_edges, crossings(waves[f"kick_{node}"], READ_NODE, vdd), times,
                                       CHARGE, settle) for node in NODES}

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
    snapshots = snapshot_voltages(reference, rises, SNAPSHOTS)
    spice.run("noise", f"ring noise: noise currents at {SNAPSHOTS} snapshots, band {band}",
              noise_deck(band, vctrl, snapshots, "noise"), folder=folder)
    noise, freqs = {}, None
    for node in NODES:
        rows = []
        for index in range(SNAPSHOTS):
            found, density = read_noise(folder / f"noise_{index:02d}_{node}.txt")
            if freqs is None:
                freqs = found
            elif len(found) != len(freqs) or np.any(found != freqs):
                raise NoiseError(f"noise_{index:02d}_{node}.txt has other frequencies")
            rows.append(density)
        noise[node] = np.array(rows)

    # COMBINE
    snapshot_phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    isf = {node: periodic(kick_phases, isf_kicks[node], snapshot_phases) for node in NODES}
    parts = time_psd(freqs, isf, noise, WHITE_FREQUENCY)
    s_phi = phase_psd(parts["total"], frequency_hz)
    white = phase_psd(parts["white"], frequency_hz)
    by_node = {node: phase_psd(time_psd(freqs, {node: isf[node]}, {node: noise[node]}, WHITE_FREQUENCY)["total"],
                               frequency_hz) for node in NODES}
    result = {
        "freqs": freqs,
        "s_phi": s_phi,
        "s_phi_white": white,
        "s_phi_flicker": s_phi - white,
        "s_phi_low": phase_psd(parts["low"], frequency_hz),
        "s_phi_folded": phase_psd(parts["folded"], frequency_hz),
        "s_phi_by_node": by_node,
        "c": parts["white_level"] / 2,
        "flicker_corner_hz": flicker_corner(freqs, s_phi, white),
        "frequency_hz": frequency_hz,
        "ring_frequency_hz": measured,
        "isf_phases": kick_phases,
        "isf": isf_kicks,
        "linearity": linearity,
        "kicks": KICKS,
        "kicks_by_node": {node: KICKS for node in NODES},
        "charge": CHARGE,
        "snapshots": SNAPSHOTS,
        "power_w": power,
        "cpu_minutes": spice.cpu_seconds(folder) / 60,
    }
    for offset in OFFSETS:
        level = float(np.interp(np.log(offset), np.log(freqs), np.log(s_phi)))
        result[f"l_dbc_{offset / 1e6:g}mhz"] = float(dbc(np.exp(level)))
    return result
