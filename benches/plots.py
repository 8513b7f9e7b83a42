import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from benches import loop as loop_bench
from model import measure

BANDS = range(1, 9)
LOW_GHZ, HIGH_GHZ = 2.5, 5.0
ENVELOPE_BINS = 1500            # vctrl is drawn as its least and greatest value in each of these time bins
DPI = 90


class PlotError(ValueError):
    pass


# TUNING CURVES

def read_tuning(path):
    """{band: (vctrl in V, frequency in GHz)} from the vco_full bench's table, each band in vctrl order."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or not {"band", "vctrl", "frequency"} <= set(table[0]):
        raise PlotError(f"{path}: no rows under a header with band, vctrl and frequency")
    curves = {}
    for index, entry in enumerate(table, start=2):
        try:
            band, vctrl, frequency = int(float(entry["band"])), float(entry["vctrl"]), float(entry["frequency"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}, row {index}: {entry} is not numeric") from None
        if not (np.isfinite(vctrl) and np.isfinite(frequency) and frequency > 0):
            raise PlotError(f"{path}, row {index}: vctrl {vctrl} V and frequency {frequency} Hz")
        curves.setdefault(band, []).append((vctrl, frequency / 1e9))
    if sorted(curves) != list(BANDS):
        raise PlotError(f"{path}: bands {sorted(curves)}, where 1 to 8 are needed")
    return {band: tuple(np.array(column) for column in zip(*sorted(points))) for band, points in curves.items()}


def tuning_tables(folders):
    """Every corner's table in the run folders, of the vco_full bench or of the vco bench."""
    found = []
    for folder in folders:
        tables = sorted(Path(folder).glob("spec/vco_full/*/vco_full.csv")) + sorted(Path(folder).glob("spec/vco/*/vco_points.csv"))
        if not tables:
            raise PlotError(f"{folder}: no vco_full.csv or vco_points.csv under spec/vco_full or spec/vco")
        found += [(Path(folder), table) for table in tables]
    return found


def tuning_plot(folders, out, run=None):
    """One panel a corner, each band's frequency against vctrl."""
    tables = tuning_tables(folders)
    figure = Figure(figsize=(3.6 * len(tables), 3.8))
    axes = figure.subplots(1, len(tables), sharey=True, squeeze=False)
    for axis, (folder, path) in zip(axes[0], tables):
        for band, (vctrl, frequency) in read_tuning(path).items():
            axis.plot(vctrl, frequency, marker=".", markersize=3, linewidth=1, label=f"band {band}")
        for level in (LOW_GHZ, HIGH_GHZ):
            axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{path.parent.name}\n{path.relative_to(folder)}", fontsize=7)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][-1].legend(fontsize=6, ncol=2, loc="best")
    figure.suptitle(f"Tuning curves, {run or ', '.join(map(str, folders))}", fontsize=8)
    save(figure, out)


# LOCK TRANSIENT

def settling_record(folder, corner):
    """The settling run's record at a corner. A run that stalls leaves its record and starts again at the
    next, shorter step, so the record of the shortest step is the one that the bench judged."""
    place = Path(folder) / "spec" / "loop" / corner
    for step in sorted(loop_bench.SETTLING_STEPS):
        path = place / f"settling_{step * 1e12:.0f}ps.dat"
        if path.is_file():
            return path
    raise PlotError(f"{place} holds no settling record")


def envelope(time, value, bins=ENVELOPE_BINS):
    """Bin centres, least and greatest value of each time bin that holds samples."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    filled = np.unique(index)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, index, value)
    np.maximum.at(high, index, value)
    centres = (edges[:-1] + edges[1:]) / 2
    return centres[filled], low[filled], high[filled]


def lock_transient(path):
    """Phase error of every reference cycle after release, and vctrl against time."""
    try:
        wave = measure.read_wrdata(path)
        time = wave["time"]
        level = (np.max(wave["v(ref)"]) + np.min(wave["v(ref)"])) / 2
        ref_edges = measure.crossings(time, wave["v(ref)"], level, "rise")
        div_edges = measure.crossings(time, wave["v(div)"], level, "rise")
        errors, _ = loop_bench.cycle_errors(ref_edges[ref_edges > loop_bench.RELEASE], div_edges,
                                                 time[-1])
    except KeyError as error:
        raise PlotError(f"{path}: no column {error}") from None
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    if len(errors) == 0:
        raise PlotError(f"{path}: no whole reference cycle after release")
    return errors, time, wave["v(vctrl)"]


def lock_plot(folder, corner, out, run=None):
    path = settling_record(folder, corner)
    errors, time, vctrl = lock_transient(path)
    centres, low, high = envelope(time, vctrl)
    figure = Figure(figsize=(6.4, 5.2))
    top, bottom = figure.subplots(2, 1)
    top.plot(np.arange(len(errors)), errors * 1e12, marker=".", markersize=2, linewidth=0.8)
    top.set_xlabel("reference cycle after release")
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.fill_between(centres * 1e9, low * 1e3, high * 1e3, color="C0", alpha=0.4, linewidth=0)
    bottom.plot(centres * 1e9, low * 1e3, color="C0", linewidth=0.6)
    bottom.plot(centres * 1e9, high * 1e3, color="C0", linewidth=0.6)
    bottom.axvline(loop_bench.RELEASE * 1e9, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lock transient, settling run at {corner}, {run or folder}\n{path.relative_to(folder)}",
                    fontsize=8)
    save(figure, out)


# PHASE NOISE

def phase_noise(freqs, sources, out, title):
    """L(f) of each source at the output and of their sum, in dBc/Hz."""
    freqs = np.asarray(freqs, float)
    figure = Figure(figsize=(6.4, 4.2))
    axes = figure.add_subplot()
    for name, psd in sources.items():
        axes.semilogx(freqs, 10 * np.log10(np.asarray(psd) / 2), label=name)
    axes.semilogx(freqs, 10 * np.log10(sum(np.asarray(psd) for psd in sources.values()) / 2), "k", lw=2,
                  label="total")
    axes.axvspan(100e3, 125e6, color="0.9", zorder=0)
    axes.set_xlabel("offset from 5.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.plots")
    commands = parser.add_subparsers(dest="plot", required=True)
    tuning = commands.add_parser("tuning", help="tuning curves from vco or vco_full run folders")
    tuning.add_argument("folders", nargs="+")
    tuning.add_argument("--out", required=True)
    tuning.add_argument("--run", help="name of the runs for the title, in place of the folders")
    lock = commands.add_parser("lock", help="lock transient from a loop run folder")
    lock.add_argument("folder")
    lock.add_argument("--corner", default="tt")
    lock.add_argument("--out", required=True)
    lock.add_argument("--run", help="name of the run for the title, in place of the folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plot == "tuning":
            tuning_plot(arguments.folders, arguments.out, arguments.run)
        else:
            lock_plot(arguments.folder, arguments.corner, arguments.out, arguments.run)
    except PlotError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
