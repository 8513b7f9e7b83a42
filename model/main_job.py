import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from model import study

CONFIG = "signoff/isslo.toml"
SIZES = ("area_um2", "width_um", "height_um")
EXITED = re.compile(r"^signoff sim exited with (\d+)$")
FIGURE = r"[^\s=,]+=[^\s,]+(?:\(sigma [^)]*\))?"
FIGURES = re.compile(rf"{FIGURE}(?:, {FIGURE})*(?: and \d+ more)?")
ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")


class MainJobError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def judges(self, corner):
        return not self.corners or corner in self.corners


@dataclass(frozen=True)
class Result:
    row: Row
    status: str
    text: str
    line: str


# CONFIGURATION

def read_config(path, root="."):
    """[[spec]] rows and [[corner]] names of the configuration, included files first, as signoff merges them."""
    settings = study.load_toml(Path(root) / path)
    includes = settings.get("include", [])
    rows, corners = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_config(include, root)
        rows += more_rows
        corners += more_corners
    corners += [entry["name"] for entry in settings.get("corner", []) if entry.get("name") not in corners]
    for entry in settings.get("spec", []):
        if not entry.get("name") or "." not in entry.get("figure", ""):
            raise MainJobError(f"{path}: the row {entry.get('name') or entry} has no figure of the form bench.name")
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), tuple(entry.get("corners", ())),
                        bool(entry.get("stretch", False))))
    return rows, corners


# RUN OUTPUT

def read_output(folder):
    """Lines that signoff sim printed, which the make target writes beside the run folder, and its exit code."""
    path = Path(f"{folder}.out")
    if not path.is_file():
        raise MainJobError(f"{path} is missing")
    lines = path.read_text().splitlines()
    codes = [int(match[1]) for match in map(EXITED.match, lines) if match]
    if len(codes) != 1 or not EXITED.match(lines[-1]):
        raise MainJobError(f"{path} does not end with the exit code of signoff sim")
    return lines[:-1], codes[0]


def run_problems(lines, code, benches, corner, corners):
    """[(bench or "", reason)] of the runs themselves: signoff stopped early, or a bench crashed, timed out or
    printed nothing. A missed row is not among them."""
    problems = []
    if code not in (0, 1):
        said = [line for line in lines if line.startswith("SIGNOFF ERROR")]
        problems.append(("", f"signoff sim exited with {code}" + "".join(f": {line}" for line in said[:1])))
    if not any(line.startswith("Not a sign-off.") for line in lines):
        problems.append(("", "signoff sim did not reach its last line"))
    seen = set()
    for line in lines:
        label, _, summary = line.partition(": ")
        words = label.split()
        if len(words) < 2 or words[0] not in benches or words[1] not in corners:
            continue
        seen.add(words[0])
        if words[1] != corner:
            problems.append((words[0], f"{label}: a run at {words[1]}, not {corner}"))
        elif not FIGURES.fullmatch(summary):
            problems.append((words[0], f"{label}: {summary}"))
    problems += [(bench, f"no run of bench {bench} is reported") for bench in benches if bench not in seen]
    return problems


def read_table(folder):
    """Header and body lines of the run's spec/table.md."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise MainJobError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |") or not lines[1].startswith("|---"):
        raise MainJobError(f"{path} has no table header")
    return lines[:2], lines[2:]


def results(lines, table, rows, benches):
    """A Result for each row that the run judged. signoff prints its row lines in the order of the table."""
    chosen = [row for row in rows if row.bench in benches and row.figure.rpartition(".")[2].lower() not in SIZES]
    found = []
    for line in lines:
        if line.startswith("row "):
            found.append(ROW_LINE.match(line))
            if not found[-1]:
                raise MainJobError(f"the row line {line!r} is not understood")
    by_name = {row.name: row for row in chosen}
    names = [match[1] for match in found]
    if sorted(names) != sorted(by_name) or len(table) != len(names):
        raise MainJobError(f"the run judged {len(names)} rows in its output and {len(table)} in its table, "
                           f"against {len(chosen)} rows of the benches {' '.join(benches)}")
    judged = []
    for match, line in zip(found, table):
        row = by_name[match[1]]
        label = (row.about or row.name).replace("|", r"\|")
        if not line.startswith(f"| {label} |"):
            raise MainJobError(f"the table line {line!r} is not the row {row.name}")
        judged.append(Result(row, match[2], match[4], line))
    return judged


# VERDICT

def judge(folder, corner, benches, rows, corners):
    """(table lines of the rows that judge the corner, verdict lines, problems). Problems make the job fail."""
    if corner not in corners:
        raise MainJobError(f"there is no corner {corner}")
    lines, code = read_output(folder)
    broken = run_problems(lines, code, benches, corner, corners)
    problems = [text for _, text in broken]
    header, table = read_table(folder)
    judged = results(lines, table, rows, benches)
    kept = [result for result in judged if result.row.judges(corner)]
    # A row of a bench that failed already has its reason.
    failed = {bench for bench, _ in broken}
    problems += [f"row {result.row.name}, not measured at {corner}: {result.text}"
                 for result in kept if result.status == "not measured" and result.row.bench not in failed]

    def names(chosen):
        return ", ".join(result.row.name for result in chosen)

    binding = [result for result in kept if not result.row.stretch]
    met = [result for result in binding if result.status in ("met", "measured")]
    missed = [result for result in binding if result.status == "missed"]
    verdict = [f"{corner}: {len(met)} of {len(binding)} rows met" + f", missed: {names(missed)}" * bool(missed)]
    stretch = [result for result in kept if result.row.stretch]
    if stretch:
        verdict.append("stretch rows (gating nothing): " + "; ".join(f"{result.row.name} {result.status}"
                                                                      for result in stretch))
    others = {}
    for result in judged:
        if not result.row.judges(corner):
            others.setdefault(", ".join(result.row.corners), []).append(result.row.name)
    for where, chosen in others.items():
        verdict.append(f"judged at {where} only, so not shown: {', '.join(chosen)}")
    verdict.append("every bench ran and printed its figures" if not problems else f"failed: {len(problems)} runs or rows")
    return header + [result.line for result in kept], verdict, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="The main job's table at one corner, failing only on runs that failed.")
    parser.add_argument("folder", help="run folder of signoff sim; its printed lines are in FOLDER.out")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--benches", required=True, help="the benches run, with spaces between them")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        rows, corners = read_config(args.config)
        table, verdict, problems = judge(args.folder, args.corner, args.benches.split(), rows, corners)
    except (MainJobError, study.StudyError) as error:
        print(f"main job: {error}", file=sys.stderr)
        return 1
    text = "\n".join(table) + "\n"
    (Path(args.folder) / f"table_{args.corner}.md").write_text(text)
    print(text + "\n" + "\n".join(verdict))
    for problem in problems:
        print(f"main job: {problem}", file=sys.stderr)
    return int(bool(problems))


if __name__ == "__main__":
    sys.exit(main())
