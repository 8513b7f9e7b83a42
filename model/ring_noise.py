import math
import re

import numpy as np

from model import measure, spice
from model.noise import NoiseError

NODES = ("n1", "n2", "n3")
TUNING_NODES = ("c1", "c2", "c3")
MAX_GAP = 2                     # kick spacings that the largest gap between kick phases may span
TUNING_TOLERANCE = 0.02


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
