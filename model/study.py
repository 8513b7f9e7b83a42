import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/isslo.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
SCALES = (1, 2)
BENCHES = ("vco", "divider", "pump", "pfd", "filter", "jitter")
RIPPLES_MV = (3.5, 7, 14)
RIPPLE_FIGURES = ("supply_sensitivity", "ring_supply_sensitivity", "period_pp_ps")
BLOCKS = {"vco": "vco", "jitter": "buffer", "divider": "divider", "pfd": "pfd", "pump": "pump and bias",
          "filter": "filter"}

# Each crossing is a corner with some of its conditions moved to the other end of the specification's range.
CROSSINGS = {
    "ss_cold": ("ss_hot", (("temp", "-40"),), "ss devices at -40 C"),
    "ff_hot_low": ("ff_cold", (("temp", "125"), ("vdd", "0.665")), "ff devices at 125 C and 0.665 V"),
    "ss_passives_low": ("ss_hot", (("rscale", "0.8"), ("cscale", "0.8")), "ss devices, passives at 0.8"),
    "ff_passives_high": ("ff_cold", (("rscale", "1.2"), ("cscale", "1.2")), "ff devices, passives at 1.2"),
}


class StudyError(ValueError):
    pass


# LIMITS

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def limits(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def margin(self, value):
        """Distance to the nearer limit in the row's unit, negative when the value lies outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise StudyError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def read_rows(config, root="."):
    """Every [[spec]] row of the configuration and the files it includes, by name."""
    root = Path(root)
    settings = load_toml(root / config)
    includes = settings.get("include", [])
    entries = []
    for include in [includes] if isinstance(includes, str) else includes:
        entries += load_toml(root / include).get("spec", [])
    entries += settings.get("spec", [])
    rows = {}
    for entry in entries:
        name, figure = entry.get("name"), entry.get("figure")
        if not name or not figure or "." not in figure:
            raise StudyError(f"the row {name or entry} needs a figure of the form bench.name")
        if "min" not in entry and "max" not in entry:
            raise StudyError(f"the row {name} has no limit")
        if name in rows:
            raise StudyError(f"the row {name} is given twice")
        rows[name] = Row(name, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                         bool(entry.get("stretch", False)))
    return rows


# RUN FOLDERS

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


def number(text, context):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{context}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{context}: {text!r} is not a finite number")
    return value


def read_values(folder, allow_empty=False):
    """The rows that a signoff sim run judged, from its spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise StudyError(f"{path} is missing: the run did not finish")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise StudyError(f"{path}: the header is not row,where,value,unit,netlist")
    values, seen = [], set()
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise StudyError(f"{path}, line {index}: {','.join(fields)!r} is not a judged row")
        if (fields[0], fields[1]) in seen:
            raise StudyError(f"{path}, line {index}: {fields[0]} at {fields[1]} is given twice")
        seen.add((fields[0], fields[1]))
        values.append(Value(fields[0], fields[1], number(fields[2], f"{path}, line {index}"), fields[3]))
    if not values and not allow_empty:
        raise StudyError(f"{path} holds no judged row")
    return values


def bench_values(folder, bench, rows):
    """The values of the run's rows, each checked to belong to the bench; every row of the bench must be there."""
    values = read_values(folder)
    for value in values:
        if value.row not in rows:
            raise StudyError(f"{folder}: the row {value.row} is not in the configuration")
        if rows[value.row].bench != bench:
            raise StudyError(f"{folder}: the row {value.row} belongs to the bench {rows[value.row].bench}, "
                             f"not {bench}")
    missing = sorted({row.name for row in rows.values() if row.bench == bench} - {value.row for value in values})
    if missing:
        raise StudyError(f"{folder}: no value for {', '.join(missing)}")
    return values


def unmeasured_rows(folder):
    """{row: (where, reason)} of the rows that signoff sim reported as not measured in the run's output, which
    the run's command writes beside its folder."""
    path = Path(f"{folder}.out")
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = {}
    for name, text in re.findall(r"(?m)^row (\S+), not measured: (.*)$", path.read_text()):
        place = re.match(r"(?:\d+ of \d+ runs gave no value: )?at (.+?), (.*)", text)
        where, reason = (place.group(1), place.group(2)) if place else ("", text)
        reason = re.sub(r"^the command of bench \S+ exited with \d+: ", "", reason)
        found[name] = (where, reason.split(" (see ")[0].split("; ")[0])
    return found


def crossing_values(folder, bench, rows):
    """The run's values, and the rows of the bench that it could not measure, each with its reason. A row
    that is neither must be missing."""
    values = read_values(folder, allow_empty=True)
    for value in values:
        if value.row not in rows or rows[value.row].bench != bench:
            raise StudyError(f"{folder}: the row {value.row} is not a row of the bench {bench}")
    lacking = sorted({row.name for row in rows.values() if row.bench == bench} - {value.row for value in values})
    unmeasured = unmeasured_rows(folder) if lacking else {}
    if missing := [name for name in lacking if name not in unmeasured]:
        raise StudyError(f"{folder}: no value for {', '.join(missing)}, and the run does not report why")
    return values, {name: unmeasured[name] for name in lacking}


def run_log(folder, bench, where):
    """The log of one point of a run: signoff names its folder after the corner and conditions."""
    return Path(folder) / "spec" / bench / re.sub(r"[ =]", "_", where) / "command.log"


def printed_figure(folder, bench, where, name):
    """A figure that the bench prints as 'name = number' but that no row judges."""
    path = run_log(folder, bench, where)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)(?:\s+#.*)?\s*$", path.read_text())
    if len(found) != 1:
        raise StudyError(f"{path}: '{name} = number' is printed {len(found)} times, not once")
    return number(found[0], f"{path}, {name}")


def condition(where, name):
    found = re.search(rf"(?:^| ){re.escape(name)}=(\S+)", where)
    if not found:
        raise StudyError(f"the point {where!r} has no {name}")
    return number(found.group(1), f"{name} of {where!r}")


# RUN PLAN

@dataclass(frozen=True)
class Run:
    name: str
    tree: str
    bench: str
    corner: str
    at: tuple = ()

    def command(self, study):
        setting = "PFD_JOBS=1 " if self.bench == "pfd" else ""
        conditions = "".join(f" --at {name}={value}" for name, value in self.at)
        # The points of a swept condition run side by side, so a ripple sweep takes the time of one point.
        jobs = max(len(value.split(",")) for _, value in self.at) if self.at else 1
        return (f"cd {study}/{self.tree} && {setting}signoff sim {CONFIG} {self.bench} --corner {self.corner}"
                f"{conditions} -j {jobs} --out ../runs/{self.name} > ../runs/{self.name}.out 2>&1")


def ripple_runs(benches):
    ripple = (("ripple_mv", ",".join(f"{value:g}" for value in RIPPLES_MV)),)
    return [Run(f"ws{scale}_{bench}_{corner}", f"wire{scale}", bench, corner, ripple if bench == "jitter" else ())
            for scale in SCALES for bench in benches for corner in CORNERS]


def crossing_runs(benches):
    return [Run(f"cross_{bench}_{crossing}", "cross", bench, corner, at)
            for bench in benches for crossing, (corner, at, _) in CROSSINGS.items()]


def snapshot(study, tree):
    """Commit of a copy of the tree and the files that differ from it."""
    folder = Path(study) / tree
    try:
        commit = subprocess.run(["git", "-C", folder, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", folder, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"{folder} is not a copy of the work tree: {error}") from None
    return commit, sorted(line[3:] for line in changed if line.strip())


# TABLES

def show(value):
    return f"{value:.5g}"


def show_margin(row, value):
    margin = row.margin(value)
    return show(margin) + (" (missed)" if margin < 0 else "")


def corner_order(where):
    corner = where.split()[0]
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def ripple_pairs(study, runs, rows):
    """(row, where, value at scale 1, value at scale 2) of every judged point, in the order of the rows."""
    by_scale = {scale: {} for scale in SCALES}
    for run in runs:
        scale = int(run.tree.removeprefix("wire"))
        for value in bench_values(Path(study) / "runs" / run.name, run.bench, rows):
            by_scale[scale][value.row, value.where] = value.value
    if by_scale[1].keys() != by_scale[2].keys():
        odd = sorted(by_scale[1].keys() ^ by_scale[2].keys())
        raise StudyError(f"the two scales judged different points: {', '.join(' at '.join(key) for key in odd)}")
    keys = sorted(by_scale[2], key=lambda key: (list(rows).index(key[0]), corner_order(key[1]), key[1]))
    return [(rows[name], where, by_scale[1][name, where], by_scale[2][name, where]) for name, where in keys]


def ripple_table(study, runs, rows):
    """Every row at both scales, paired by its corner and conditions."""
    lines = ["| Row | Corner and conditions | Limit | Value, scale 1 | Margin, scale 1 | Value, scale 2 | "
             "Margin, scale 2 | Margin moved |",
             "|---|---|---|---|---|---|---|---|"]
    for row, where, one, two in ripple_pairs(study, runs, rows):
        unit = f" {row.unit}" if row.unit else ""
        moved = row.margin(two) - row.margin(one)
        lines.append(f"| {row.name} | {where} | {row.limits}{unit} | {show(one)} | {show_margin(row, one)} | "
                     f"{show(two)} | {show_margin(row, two)} | {moved:+.4g} |".replace("| +0 |", "| 0 |"))
    return lines


def ripple_summary(study, runs, rows):
    pairs = ripple_pairs(study, runs, rows)
    missed = [f"{row.name} at {where}" for row, where, _, two in pairs if row.margin(two) < 0]
    if not missed:
        return f"Every one of the {len(pairs)} points is met at wire_scale 2."
    return f"At wire_scale 2, {len(missed)} of the {len(pairs)} points are missed: {', '.join(missed)}."


def jitter_table(study, runs, rows):
    """Supply sensitivity, with the filter and of the ring alone, and period jitter of every ripple amplitude at
    both scales."""
    found = {}
    for run in runs:
        if run.bench != "jitter":
            continue
        folder = Path(study) / "runs" / run.name
        for value in bench_values(folder, "jitter", rows):
            if rows[value.row].quantity != "period_pp_ps":
                continue
            ripple = condition(value.where, "ripple_mv")
            figures = [printed_figure(folder, "jitter", value.where, name) for name in RIPPLE_FIGURES]
            found[run.corner, ripple, run.tree] = figures
    row = next(row for row in rows.values() if row.figure == "jitter.period_pp_ps")
    lines = ["| Corner | Ripple (mV) | Supply sensitivity, scale 1 | Supply sensitivity, scale 2 | "
             "Ring alone, scale 1 | Ring alone, scale 2 | "
             "Period jitter, scale 1 (ps) | Period jitter, scale 2 (ps) | Margin, scale 2 (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for ripple in RIPPLES_MV:
            try:
                (sensitivity_1, ring_1, jitter_1), (sensitivity_2, ring_2, jitter_2) = (
                    found[corner, ripple, f"wire{scale}"] for scale in SCALES)
            except KeyError:
                raise StudyError(f"no jitter point at {corner}, {ripple:g} mV") from None
            lines.append(f"| {corner} | {ripple:g} | {show(sensitivity_1)} | {show(sensitivity_2)} | "
                         f"{show(ring_1)} | {show(ring_2)} | {show(jitter_1)} | {show(jitter_2)} | "
                         f"{show_margin(row, jitter_2)} |")
    return lines


def crossing_results(study, runs, rows):
    """(run, row, where, value or None, reason) of every point, the reason only where the run measured none."""
    results = []
    for run in runs:
        values, unmeasured = crossing_values(Path(study) / "runs" / run.name, run.bench, rows)
        results += [(run, rows[value.row], value.where, value.value, "") for value in values]
        results += [(run, rows[name], where, None, reason) for name, (where, reason) in unmeasured.items()]
    return results


def crossing_table(study, runs, rows):
    lines = ["| Block | Crossing | Row | Corner and conditions | Value | Limit | Margin | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for run, row, where, value, reason in crossing_results(study, runs, rows):
        crossing = run.name.removeprefix(f"cross_{run.bench}_")
        unit = f" {row.unit}" if row.unit else ""
        shown = (show(value), show_margin(row, value)) if value is not None else ("not measured", reason)
        lines.append(f"| {BLOCKS[run.bench]} | {CROSSINGS[crossing][2]} | {row.name} | {where} | {shown[0]} | "
                     f"{row.limits}{unit} | {shown[1]} | {run.name} |")
    return lines


def crossing_summary(study, runs, rows):
    results = crossing_results(study, runs, rows)
    missed = [f"{row.name} at {where}" for _, row, where, value, _ in results
              if value is not None and row.margin(value) < 0]
    unmeasured = [f"{row.name} at {where}" for _, row, where, value, _ in results if value is None]
    text = [f"Of the {len(results)} points, {len(results) - len(missed) - len(unmeasured)} are met."]
    if missed:
        text.append(f"Missed: {', '.join(missed)}.")
    if unmeasured:
        text.append(f"Not measured, because the run failed: {', '.join(unmeasured)}.")
    return " ".join(text), bool(missed or unmeasured)


def command_table(study, runs):
    lines = ["| Run folder | Command |", "|---|---|"]
    lines += [f"| {study}/runs/{run.name} | `{run.command(study)}` |" for run in runs]
    return lines


# DOCUMENTS

def benches_note(benches):
    text = f"Blocks and benches: {', '.join(f'{BLOCKS[bench]} ({bench})' for bench in benches)}."
    left = [bench for bench in BENCHES if bench not in benches]
    if not left:
        return text
    names = left[0] if len(left) == 1 else f"{', '.join(left[:-1])} and {left[-1]}"
    return text + f" The {names} {'bench is' if len(left) == 1 else 'benches are'} not in this table yet."


def tree_note(study, trees):
    notes = []
    for tree in trees:
        commit, changed = snapshot(study, tree)
        notes.append(f"{study}/{tree} is a copy of commit {commit}"
                     + (f" with {', '.join(changed)} changed." if changed else " without changes."))
    return " ".join(notes)


def ripple_document(study, benches, rows, trees=True):
    runs = ripple_runs(benches)
    text = [
        "# Supply-ripple study",
        "",
        f"Generated by `python -m model.study ripple {study} --benches \"{' '.join(benches)}\"` (make study-doc, "
        "the last step of make study) from the run folders below, which the commands below made.",
        "",
        "The layout stand-in doubles the capacitance of every wire (`.param wire_scale = 2` in spice/common.sp). "
        "This study runs the block benches at wire_scale 1 and 2 at every corner and shows how far each row's "
        "margin moved. The margin is the distance to the nearer limit in the row's unit, negative when the row "
        "is missed.",
        "",
        benches_note(benches),
        "",
        "## Margins",
        "",
        ripple_summary(study, runs, rows),
        "",
        *ripple_table(study, runs, rows),
    ]
    if "jitter" in benches:
        text += [
            "",
            "## Ripple",
            "",
            "The jitter bench runs at 3.5, 7 and 14 mV of 200 MHz ripple on the oscillator rail. The row "
            "period_jitter is judged at 7 mV, and the other two amplitudes show how far its margin reaches. "
            "The supply sensitivity is that of the oscillator with vctrl on the filter, whose capacitors return "
            "to the oscillator rail. The ring alone is the same run with the share of the ripple that reaches "
            "vctrl, times the tuning gain, taken back out.",
            "",
            *jitter_table(study, runs, rows),
        ]
    text += ["", "## Runs", ""]
    if trees:
        text += ["Both scales ran on copies of the work tree made together. " + tree_note(study, ("wire1", "wire2")),
                 ""]
    text += command_table(study, runs)
    return "\n".join(text) + "\n"


def crossings_document(study, benches, rows, trees=True):
    runs = crossing_runs(benches)
    text = [
        "# Corner crossings",
        "",
        f"Generated by `python -m model.study crossings {study} --benches \"{' '.join(benches)}\"` (make "
        "crossings-doc, the last step of make crossings) from the run folders below, which the commands below made.",
        "",
        "The sign-off corners move process, temperature, supply and passives together. The specification's "
        "ranges also allow a corner with one of them at the other end, so each block's shortest bench runs "
        "once at these crossings. A row that names its own conditions (the crossing rows of the pump and "
        "detector) keeps those that the command line does not set.",
        "",
        "| Crossing | Command line |",
        "|---|---|",
        *(f"| {label} | `--corner {corner}{''.join(f' --at {name}={value}' for name, value in at)}` |"
          for corner, at, label in CROSSINGS.values()),
        "",
        benches_note(benches),
        "",
        "## Figures",
        "",
        crossing_summary(study, runs, rows)[0],
        "",
        *crossing_table(study, runs, rows),
        "",
        "## Runs",
        "",
    ]
    if trees:
        text += ["The runs use a copy of the work tree. " + tree_note(study, ("cross",)), ""]
    text += command_table(study, runs)
    return "\n".join(text) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.study")
    parser.add_argument("action", choices=("commands", "ripple", "crossings"))
    parser.add_argument("study", help="folder holding wire1, wire2 and runs, as seen from the project root")
    parser.add_argument("--kind", choices=("ripple", "crossings"), default="ripple", help="plan for commands")
    parser.add_argument("--benches", default=" ".join(BENCHES), help="benches, with spaces between them")
    parser.add_argument("--out", help="document to write; it is written only when every run is complete")
    arguments = parser.parse_args(argv)
    benches = arguments.benches.split()
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown or not benches:
        parser.error(f"benches must come from {', '.join(BENCHES)}")
    try:
        if arguments.action == "commands":
            runs = ripple_runs(benches) if arguments.kind == "ripple" else crossing_runs(benches)
            print("\n".join(run.command(arguments.study) for run in runs))
            return 0
        rows = read_rows(CONFIG)
        make = ripple_document if arguments.action == "ripple" else crossings_document
        text = make(arguments.study, benches, rows)
        unmet = arguments.action == "crossings" and crossing_summary(arguments.study, crossing_runs(benches), rows)[1]
    except StudyError as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        print(text, end="")
    # The crossings document is written even when a point is missed or could not be measured, so that it
    # shows which, but the command still fails.
    if unmet:
        print("study: a crossing point is missed or not measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
