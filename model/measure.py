from pathlib import Path

import numpy as np

LOCK_TOLERANCE = 10e-12  # phase error span over the lock window, equal to the dead-zone budget


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def series(values, name="values"):
    """A one-dimensional float array with no NaN or infinity."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def edge_list(edges, name="edges"):
    array = series(edges, name)
    if np.any(np.diff(array) < 0):
        raise MeasureError(f"{name} are not in time order")
    return array


def waveform(time, signal):
    time = series(time, "time")
    signal = series(signal, "signal")
    if len(time) != len(signal):
        raise MeasureError(f"time has {len(time)} samples and the signal {len(signal)}")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least 2 samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


# FILES

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, keyed by the header names
    as written and lower-cased."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0]
    if is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: repeated vector names {names} (set wr_singlescale)")

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.empty((len(rows), len(names)))
    for index, fields in enumerate(rows):
        line_number = index + 2
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{line_number}: {len(fields)} fields where the header has {len(names)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: a field is not a number: {' '.join(fields)}") from None
        if not np.all(np.isfinite(table[index])):
            raise MeasureError(f"{path}:{line_number}: NaN or infinity")

    if np.any(np.diff(table[:, 0]) <= 0):
        line_number = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise MeasureError(f"{path}:{line_number}: {names[0]} does not increase (raise numdgt for long runs)")

    columns = {}
    for column, (name, lower) in enumerate(zip(names, lowered)):
        columns[name] = columns[lower] = table[:, column]
    return columns


def column(columns, name):
    """One vector of a run's columns, failing when the run did not write it."""
    if name not in columns:
        raise MeasureError(f"the run wrote no {name}")
    return columns[name]


# EDGES

def crossings(time, signal, level, edge):
    """Times at which the signal passes the level, interpolated linearly. A sample at the level counts as
    above it, so a signal that only touches the level gives one rise and one fall."""
    time, signal = waveform(time, signal)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    above = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) / (s1 - s0) * (t1 - t0)


def periods(edges):
    edges = edge_list(edges)
    if len(edges) < 2:
        raise MeasureError(f"a period needs at least 2 edges, got {len(edges)}")
    return np.diff(edges)


def mean_frequency(edges):
    edges = edge_list(edges)
    if len(edges) < 2:
        raise MeasureError(f"a frequency needs at least 2 edges, got {len(edges)}")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("the edges span no time")
    return (len(edges) - 1) / span


def count_edges(edges, start, stop):
    """Edges with start <= t < stop."""
    edges = edge_list(edges)
    if not stop > start:
        raise MeasureError(f"the window [{start}, {stop}) is empty")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# PHASE

def reference_period(ref_edges):
    return float(np.mean(periods(ref_edges)))


def nearest_errors(ref_edges, div_edges):
    """Nearest divider edge minus each reference edge, the earlier one on a tie."""
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, len(div_edges) - 1)
    before = np.clip(after - 1, 0, len(div_edges) - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    return np.where(np.abs(early) <= np.abs(late), early, late)


def phase_errors(ref_edges, div_edges):
    """Nearest divider edge minus each reference edge. Positive means the divider lags, so the reference
    leads and the detector asserts UP."""
    ref_edges = edge_list(ref_edges, "reference edges")
    div_edges = edge_list(div_edges, "divider edges")
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError(f"{len(ref_edges)} reference and {len(div_edges)} divider edges")
    if len(ref_edges) < 2:
        raise MeasureError("one reference edge gives no reference period")
    half_period = reference_period(ref_edges) / 2
    errors = nearest_errors(ref_edges, div_edges)

    # A divider edge exactly half a period away belongs to either cycle, so its sign is unknown.
    missing = np.flatnonzero(np.abs(errors) >= half_period)
    if len(missing):
        first = missing[0]
        raise MeasureError(f"reference edge {first} at {ref_edges[first]:.6e} s has no divider edge "
                           f"within half a reference period ({len(missing)} such cycles)")
    return errors


def settled_index(errors, tolerance):
    """First index from which every error lies within tolerance of the mean of the last ten."""
    errors = series(errors, "errors")
    if len(errors) < 10:
        raise MeasureError(f"settling needs at least 10 errors, got {len(errors)}")
    if not tolerance >= 0:
        raise MeasureError(f"tolerance must be zero or more, not {tolerance}")
    final = np.mean(errors[-10:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        raise MeasureError("the last error lies outside the tolerance, so the errors have not settled")
    return int(outside[-1] + 1)


def lock_decision(ref_edges, div_edges, cycles=10, tolerance=LOCK_TOLERANCE):
    """(locked, mean phase error, peak-to-peak phase error) over the last cycles reference cycles.
    A reference cycle spans half a reference period either side of its edge, and the last reference
    edge only closes the cycle before it, so that a run ending just after a reference edge is not read
    as a missing divider edge."""
    ref_edges = edge_list(ref_edges, "reference edges")
    div_edges = edge_list(div_edges, "divider edges")
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles}")
    if not tolerance >= 0:
        raise MeasureError(f"tolerance must be zero or more, not {tolerance}")
    if len(ref_edges) - 1 < cycles:
        raise MeasureError(f"{len(ref_edges) - 1} complete reference cycles where {cycles} are needed")
    if len(div_edges) == 0:
        raise MeasureError("no divider edges")
    half_period = reference_period(ref_edges) / 2

    window = ref_edges[-cycles - 1:-1]
    counts = [count_edges(div_edges, edge - half_period, edge + half_period) for edge in window]
    errors = nearest_errors(window, div_edges)

    spread = peak_to_peak(errors)
    locked = all(count == 1 for count in counts) and spread <= tolerance
    return bool(locked), float(np.mean(errors)), spread


# PULSES

def high_intervals(time, signal, level):
    """(start, stop) of every stretch at or above the level. A stretch that is high at either end of the
    record starts or stops there."""
    time, signal = waveform(time, signal)
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if signal[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    if signal[-1] >= level:
        falls = np.concatenate((falls, [time[-1]]))
    return np.column_stack((rises, falls))


def pulse_widths(time, signal, level):
    """Widths of the high pulses that rise and fall within the record."""
    time, signal = waveform(time, signal)
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if signal[0] >= level:
        falls = falls[1:]
    if signal[-1] >= level:
        rises = rises[:-1]
    return falls - rises


def overlap(time, a, b, level):
    """Longest continuous time that a and b are both at or above the level, 0.0 if they never are."""
    time, a = waveform(time, a)
    time, b = waveform(time, b)
    first = high_intervals(time, a, level)
    second = high_intervals(time, b, level)

    # Both lists are sorted and disjoint, so one pass through each is enough.
    longest = 0.0
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i, 0], second[j, 0])
        stop = min(first[i, 1], second[j, 1])
        longest = max(longest, stop - start)
        if first[i, 1] < second[j, 1]:
            i += 1
        else:
            j += 1
    return float(longest)


# CHARGE

def net_charge(time, current, start, stop):
    """Trapezoidal integral of the current from start to stop, with the end points interpolated."""
    time, current = waveform(time, current)
    if not stop > start:
        raise MeasureError(f"the window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window [{start}, {stop}] leaves the record [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


# SUMMARIES

def peak_to_peak(values):
    values = series(values)
    if len(values) == 0:
        raise MeasureError("no values")
    return float(np.max(values) - np.min(values))


def worst(values, key=abs):
    """The value with the largest key (magnitude by default), sign kept. The first one wins a tie."""
    values = series(values)
    if len(values) == 0:
        raise MeasureError("no values")
    scores = [key(value) for value in values]
    return float(values[int(np.argmax(scores))])
