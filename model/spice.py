import contextlib
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open input file|^undefined parameter|too (few|many) parameters for subcircuit|"
    r"could not find a valid|failed!",
    re.IGNORECASE | re.MULTILINE,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    """A path that signoff hands a command bench, which must exist."""
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"{name} is not set to a file: run this bench through signoff")
    return Path(value)


def work_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value or not Path(value).is_dir():
        raise SimulationError("SIGNOFF_DIR is not set to a folder: run this bench through signoff")
    return Path(value)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "")


def corner_value(name):
    """A corner parameter that signoff sets, such as VDD, TEMP or WIRE_FF."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def preamble(top=False):
    """Models, corner parameters and the blocks, then the top if asked for. The netlist comes first so its
    definitions win."""
    lines = [f'.include "{environment_file("SIGNOFF_HEADER")}"', f'.include "{merged_netlist()}"']
    if top:
        lines.append(f'.include "{ROOT / "spice" / "isslo.sp"}"')
    return "\n".join(lines) + "\n"


# PARALLEL UNITS
# The pump and bias match their groups with up to 100 unit devices on the same four nets. For a run without
# mismatch such a group is one device of multiplicity m, which the kit's BSIM-CMG model scales exactly, so the
# decks include the signed-off netlist with each group merged and run about three times faster. Runs with
# mismatch draw an offset for every unit and build their own cells from the signed-off netlist.

MERGED_NAME = "cells_merged.spice"
_merge_lock = threading.Lock()


def merge_parallel(text):
    """The netlist with the devices of each block that share their nets, model and parameters merged into the
    first of them, with m their total multiplicity. Only plain one-line devices (name, four nets, model and
    key=value settings, no comment) take part."""
    lines = text.splitlines()
    out, entries, block = [], [], {}
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".subckt", ".ends"):
            block = {}
        following = lines[index + 1].lstrip()[:1] if index + 1 < len(lines) else ""
        settings = words[6:]
        plain = (keyword[:1] == "n" and len(words) >= 6 and following != "+" and not any(mark in line for mark in ";$")
                 and all(word.count("=") == 1 for word in settings)
                 and all(word.split("=")[1].isdigit() for word in settings if word.lower().startswith("m=")))
        if not plain:
            out.append(line)
            continue
        count, kept = 1, []
        for word in settings:
            name, value = word.split("=")
            if name.lower() == "m":
                count = int(value)
            else:
                kept.append(word)
        key = (tuple(word.lower() for word in words[1:6]), tuple(word.lower() for word in kept))
        if key in block:
            block[key]["count"] += count
            continue
        block[key] = {"line": len(out), "count": count, "words": words[:6] + kept}
        entries.append(block[key])
        out.append(line)
    for entry in entries:
        if entry["count"] > 1:
            out[entry["line"]] = " ".join(entry["words"] + [f"m={entry['count']}"])
    return "\n".join(out) + "\n"


def merged_netlist():
    """The path of the signed-off netlist with its parallel units merged, in a file beside it that is
    rewritten only when its text would change."""
    source = environment_file("SIGNOFF_NETLIST")
    path = source.with_name(MERGED_NAME)
    with _merge_lock:
        text = merge_parallel(source.read_text())
        if not path.is_file() or path.read_text() != text:
            partial = path.with_name(MERGED_NAME + f".{os.getpid()}")
            partial.write_text(text)
            partial.rename(path)
    return path


# JOBS AND CPU TIME
# A bench that runs two estimates side by side caps its ngspice runs with limit_jobs, and reads the CPU time
# of the runs in one folder and below it with cpu_seconds.

_slots = None
_cpu = {}
_cpu_lock = threading.Lock()

# FAILING FAST
# A failure that leaves a bench's pool kills every live run and refuses new ones, so that no run goes on
# only for its bench to fail once it ends.
_live = set()
_stopped = threading.Event()


def stop_runs():
    _stopped.set()
    with _cpu_lock:
        for process in _live:
            process.kill()


@contextlib.contextmanager
def stop_on_failure():
    try:
        yield
    except BaseException:
        stop_runs()
        raise


def limit_jobs(count):
    global _slots
    _slots = threading.BoundedSemaphore(count) if count else None


def cpu_seconds(folder):
    folder = Path(folder).resolve()
    with _cpu_lock:
        return sum(seconds for path, seconds in _cpu.items() if path == folder or folder in path.parents)


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def run(name, title, body, top=False, folder=None):
    """Write NAME.sp in the bench folder, run it in batch mode and return its log. Any error line raises, because
    an aborted ngspice run still exits 0."""
    folder = Path(folder) if folder else work_folder()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"{title}\n{preamble(top)}{body}\n.end\n")
    with _slots or contextlib.nullcontext(), open(log, "w") as stream:
        if _stopped.is_set():
            raise SimulationError(f"{deck.name}: not started, since another run of the bench failed")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        with _cpu_lock:
            _live.add(process)
            if _stopped.is_set():
                process.kill()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            with _cpu_lock:
                _live.discard(process)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    with _cpu_lock:
        _cpu[folder.resolve()] = _cpu.get(folder.resolve(), 0.0) + usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    found = errors(text)
    if code != 0 or found:
        shown = "; ".join(found[:3]) or f"exit code {code}"
        raise SimulationError(f"{deck.name}: {shown} (see {log})")
    return text


def values(log):
    """{name: last value} of the 'name = number' lines that a run printed."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def subckt_blocks(text):
    """{name: the lines of its .subckt block, comments and blank lines left out}, names in lower case."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise SimulationError(f"a .subckt line inside another block or without a name: {stripped}")
            name, lines = words[1].lower(), []
        if name is not None:
            lines.append(stripped)
        if keyword == ".ends":
            if name is None:
                raise SimulationError(f"an .ends line outside a block: {stripped}")
            blocks[name] = lines
            name = None
    if name is not None:
        raise SimulationError(f"the block {name} has no .ends")
    return blocks
