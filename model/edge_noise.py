from pathlib import Path

import numpy as np

from model import spice

REFERENCE_HZ = 250e6


class EdgeNoiseError(ValueError):
    pass


# EDGE VARIANCE

def edge_variance(times, sensitivity, density):
    """Variance in s^2 of one edge from one node: the integral of h(t)^2 S(t) / 2 over the samples, with h the
    edge shift per injected charge in s/C and S the single-sided white noise current PSD in A^2/Hz."""
    times, sensitivity, density = (np.asarray(values, float) for values in (times, sensitivity, density))
    if times.ndim != 1 or len(times) < 2:
        raise EdgeNoiseError(f"{times.size} sample times, at least 2 needed")
    if sensitivity.shape != times.shape or density.shape != times.shape:
        raise EdgeNoiseError(f"{times.size} times, {sensitivity.size} sensitivities and {density.size} densities")
    if not all(np.all(np.isfinite(values)) for values in (times, sensitivity, density)):
        raise EdgeNoiseError("a sample is not finite")
    if np.any(np.diff(times) <= 0):
        raise EdgeNoiseError("the sample times do not rise")
    if np.any(density < 0):
        raise EdgeNoiseError("a noise density is negative")
    return float(np.trapezoid(sensitivity ** 2 * density / 2, times))


def time_psd(variances, reference_hz=REFERENCE_HZ):
    """Single-sided white PSD in s^2/Hz of edge errors that repeat once a reference cycle, independent from cycle
    to cycle, each with the given variance."""
    variances = np.asarray(variances, float)
    if variances.ndim != 1 or not len(variances):
        raise EdgeNoiseError("no edge variance")
    if not np.all(np.isfinite(variances)) or np.any(variances < 0):
        raise EdgeNoiseError("an edge variance is negative or not finite")
    if not reference_hz > 0:
        raise EdgeNoiseError(f"reference frequency {reference_hz} must be positive")
    return float(2 * np.sum(variances) / reference_hz)


def onoise_to_psd(onoise):
    """ngspice prints onoise_spectrum as a density in V/sqrt(Hz); through a 1 ohm sense it is A/sqrt(Hz)."""
    onoise = float(onoise)
    if not np.isfinite(onoise) or onoise < 0:
        raise EdgeNoiseError(f"noise density {onoise} is negative or not finite")
    return onoise ** 2


# RAW FILES

def read_raw(path):
    """{vector name: values} of an ASCII ngspice raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is not an ASCII raw file: {error}") from None
    if len(values) != count * points or points < 1:
        raise spice.SimulationError(f"{path} holds {len(values)} values, not {count} x {points}")
    table = np.array(values).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def circuit_nodes(vectors):
    """Node voltages of a raw file by node name. Device-internal nodes (#) and the kit cells' parasitic
    networks (%) are left to the solver."""
    return {name[2:-1]: values for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name and "%" not in name}
