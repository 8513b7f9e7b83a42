from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import jitter
from model import measure, spice
from model.noise import NoiseError
from model.ring_noise import (NODES, TUNING_NODES, check_gaps, check_tuning_noise, dbc, flicker_corner,
                              isf_from_shifts, noise_sources, periodic, phase_psd, phases, read_noise,
                              ring_devices, time_psd)

STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 6
REFERENCE_NODE = "n1"           # its rising mid-rail crossing is phase zero
READ_NODE = "n3"                # the node whose crossings give each kick's shift

# COUNTS
# The transient runs set the cost, about 1.4 CPU seconds a cycle on an idle machine. Each of the six kicked
# nodes takes KICKS kicks spaced KICK_SPACING cycles apart, so the seven runs (reference, three stage nodes
# and three tuning nodes) come to 7 x 40 cycles. The ring's amplitude settles within a cycle after a kick,
# so the shift is read after READ_CYCLES. At tt the shorter runs, combined by node totals as before, gave
# -89.07 dBc/Hz at 1 MHz against -89.11 from kicks three cycles apart read after 1.5 with 10 noise points a
# decade. The noise runs are operating points, so the snapshot count follows the kick count. Sixteen
# phases a cycle in place of 24 put the free-running ring at -93.64 in place of -93.48 dBc/Hz at 1 MHz and
# random jitter at 1.968 in place of 1.971 ps at tt, for 6.7 in place of 9.4 CPU minutes of ring runs.
KICKS = 16
KICK_SPACING = 2
READ_CYCLES = 1.0
SNAPSHOTS = 16
CHARGE = 1e-15                  # C per kick
KICK_WIDTH = 1e-12
KICK_EDGE = 0.2e-12
LINEARITY_KICKS = 2
LINEARITY_TOLERANCE = 0.05
PERIOD_CYCLES = 4               # after the settling cycles, to measure the period the kicks are placed on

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

    with ThreadPoolExecutor(JOBS) as pool, spice.stop_on_failure():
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
