import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "bringup"
PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"

C_SOURCES = ["sw/isslo.c", "sw/bringup_main.c", "tb/bringup_dpi.c"]
C_FLAGS = ["-std=c11", "-D_POSIX_C_SOURCE=200809L", "-O2", "-Wall", "-Wextra", "-Wpedantic", "-Werror",
           "-pthread", "-Isw", "-Isw/include"]
MODELS = ["model/rnm/rnm_parameters.sv", "model/rnm/rnm_oscillator.sv", "model/rnm/rnm_divider.sv",
          "model/rnm/rnm_detector_pump.sv", "model/rnm/rnm_filter.sv"]

# The same Verilator options as the logic bench, on two jobs. The C++ of the models builds at -O0 because
# the run takes seconds and the build would take minutes.
VERILATOR_FLAGS = ["--binary", "--timing", "--unroll-count", "1", "-CFLAGS", "-O0", "-j", "2",
                   "--timescale", "1ps/1fs", "--x-assign", "unique", "--x-initial", "unique",
                   "-Wall", "-Wno-fatal", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM",
                   "-Wno-BLKSEQ", "-Wno-SYNCASYNCNET", "-Wno-ZERODLY"]

RATIO_MIN, RATIO_MAX = 10, 20
WALK = list(range(RATIO_MIN, RATIO_MAX + 1)) + list(range(RATIO_MAX - 1, RATIO_MIN - 1, -1))
FIGURES = ("ratios_locked", "ref_loss_recovered")
STEP_FIELDS = ("index", "ratio", "result", "polls", "band", "icp_code", "cause", "ring_mhz", "pass")


class BringupError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


# BUILD
def run_logged(command, log_path, what):
    with open(log_path, "w") as output:
        finished = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        sys.stdout.write(Path(log_path).read_text())
        raise BringupError(f"{what} does not build (log {log_path})")


def build():
    """The driver and program with gcc, then the bench around them with Verilator."""
    BUILD.mkdir(parents=True, exist_ok=True)
    objects = []
    for source in C_SOURCES:
        target = BUILD / (Path(source).stem + ".o")
        run_logged(["gcc", *C_FLAGS, "-c", source, "-o", str(target)], BUILD / f"{target.stem}.log", source)
        objects.append(str(target))
    # Verilator's make does not track the objects handed to the link, so the program is always linked anew.
    program = BUILD / "Vtb_bringup"
    program.unlink(missing_ok=True)
    verilog = MODELS + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    run_logged(["verilator", *VERILATOR_FLAGS, "--top-module", "tb_bringup", "--Mdir", str(BUILD / "obj"),
                "-o", "../Vtb_bringup", *verilog, "tb/tb_bringup.sv", *objects, "-LDFLAGS", "-pthread"],
               BUILD / "verilator.log", "the bring-up bench")
    if not program.exists():
        raise BringupError(f"Verilator left no {program}")
    return program


# LOG
def fields(line):
    found = {}
    for word in line.split()[1:]:
        key, separator, value = word.partition("=")
        if not separator or not key or not value or key in found:
            raise BringupError(f"unreadable field {word!r} in: {line}")
        found[key] = value
    return found


def integer(text, line):
    if not re.fullmatch(r"\d+", text):
        raise BringupError(f"{text!r} is not a count in: {line}")
    return int(text)


def flag(text, line):
    value = integer(text, line)
    if value not in (0, 1):
        raise BringupError(f"{text!r} is not 0 or 1 in: {line}")
    return value


def parse(text):
    """Steps, recovery and figures of a bring-up run; the figures must match the lines they count."""
    steps, recoveries, figures = [], [], {}
    for line in text.splitlines():
        if line.startswith("error") or "%Error" in line or "%Fatal" in line:
            raise BringupError(line)
        if line.startswith("step "):
            step = fields(line)
            missing = [name for name in STEP_FIELDS if name not in step]
            if missing:
                raise BringupError(f"step line without {', '.join(missing)}: {line}")
            step["index"] = integer(step["index"], line)
            step["ratio"] = integer(step["ratio"], line)
            step["pass"] = flag(step["pass"], line)
            steps.append(step)
        elif line.startswith("recover "):
            recovery = fields(line)
            if "pass" not in recovery:
                raise BringupError(f"recovery line without pass: {line}")
            recovery["pass"] = flag(recovery["pass"], line)
            recoveries.append(recovery)
        else:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match and match.group(1) in FIGURES:
                if match.group(1) in figures:
                    raise BringupError(f"{match.group(1)} printed twice")
                figures[match.group(1)] = integer(match.group(2), line)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BringupError(f"the run printed no {', '.join(missing)}")
    if [step["index"] for step in steps] != list(range(1, len(WALK) + 1)):
        raise BringupError(f"{len(steps)} numbered steps where the walk has {len(WALK)}")
    if [step["ratio"] for step in steps] != WALK:
        raise BringupError("the steps do not walk the ratios from 10 to 20 and back by one")
    if len(recoveries) != 1:
        raise BringupError(f"{len(recoveries)} recovery lines where one is expected")

    locked = sum(all(step["pass"] for step in steps if step["ratio"] == ratio)
                 for ratio in range(RATIO_MIN, RATIO_MAX + 1))
    if figures["ratios_locked"] != locked:
        raise BringupError(f"ratios_locked = {figures['ratios_locked']} where the steps show {locked}")
    if figures["ref_loss_recovered"] != recoveries[0]["pass"]:
        raise BringupError("ref_loss_recovered does not match the recovery line")
    return steps, recoveries[0], figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", BUILD / "run"))
    work.mkdir(parents=True, exist_ok=True)
    binary = build()

    run_log = work / "bringup.log"
    with open(run_log, "w") as output:
        finished = subprocess.run([str(binary), f"+params={PARAMS}"], cwd=work, stdout=output,
                                  stderr=subprocess.STDOUT)
    text = run_log.read_text()
    if finished.returncode != 0:
        sys.stdout.write(text)
        raise BringupError(f"the bring-up run ended with code {finished.returncode} (log {run_log})")

    steps, recovery, figures = parse(text)
    for step in steps:
        log(f"step {step['index']}: ratio {step['ratio']} {step['result']} after {step['polls']} polls, "
            f"band {step['band']}, icp_code {step['icp_code']}, cause {step['cause']}, "
            f"ring {step['ring_mhz']} MHz, {'pass' if step['pass'] else 'miss'}")
    log(f"recovery after the reference gap: {recovery.get('result')} at ratio {recovery.get('ratio')}, "
        f"ring {recovery.get('ring_mhz')} MHz, {'pass' if recovery['pass'] else 'miss'}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BringupError as error:
        sys.exit(f"bringup: {error}")
