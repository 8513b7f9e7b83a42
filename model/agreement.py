import math
import subprocess
from numbers import Integral
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LOGIC_BENCH = ROOT / "build" / "logic" / "Vtb_isslo"

STEP_RATIOS = {"phase": 20, "ratio": 19}     # ratio the loop is locked at before the step
CYCLES_BEFORE = 10
HEADER_FIELDS = {"name": str, "ratio": int, "band": int, "icp_code": int, "tap": int, "start_count": int,
                 "settle_cycles": int}


class AgreementError(ValueError):
    """A step response that cannot be produced, read or compared."""


# LOGIC BENCH

def build_bench():
    """Brings the logic bench up to date. tb/build.sh lets one build run at a time, and Verilator rebuilds
    only what changed, so a bench that is up to date costs a fraction of a second."""
    done = subprocess.run(["sh", "tb/build.sh", "isslo"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not LOGIC_BENCH.exists():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise AgreementError(f"the logic bench does not build:\n{tail}")


# PARSING

def header_of(line):
    fields = {}
    for word in line.split()[1:]:
        name, equals, value = word.partition("=")
        if not equals or name not in HEADER_FIELDS or name in fields:
            raise AgreementError(f"{line.strip()!r}: unknown, repeated or bare field {word!r}")
        try:
            fields[name] = HEADER_FIELDS[name](value)
        except ValueError:
            raise AgreementError(f"{line.strip()!r}: {name} is not a number") from None
    missing = sorted(set(HEADER_FIELDS) - set(fields))
    if missing:
        raise AgreementError(f"{line.strip()!r}: no {', '.join(missing)}")
    return fields


def cycle_of(line):
    words = line.split()
    if len(words) != 2 or not words[0].startswith("cycle=") or not words[1].startswith("phase_error="):
        raise AgreementError(f"{line.strip()!r}: not a cycle line")
    try:
        cycle = int(words[0].removeprefix("cycle="))
        error = float(words[1].removeprefix("phase_error="))
    except ValueError:
        raise AgreementError(f"{line.strip()!r}: a field is not a number") from None
    if not math.isfinite(error):
        raise AgreementError(f"{line.strip()!r}: the phase error is not finite")
    return cycle, error


def parse_response(text, step, cycles):
    """The header fields of a step case, the phase errors of the ten cycles before the step ("before") and
    the response over the given number of cycles after it ("response", less the mean of "before"). An error
    line, a line of another form, a missing, repeated or extra cycle, or a header of another step fails."""
    header = None
    errors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("parameters of corner "):
            continue
        if words[0] == "error":
            raise AgreementError(f"the logic bench printed {line.strip()!r}")
        if words[0] == "step":
            if header is not None:
                raise AgreementError("two step lines")
            header = header_of(line)
        elif words[0].startswith("cycle="):
            if header is None:
                raise AgreementError(f"{line.strip()!r} comes before the step line")
            cycle, error = cycle_of(line)
            if cycle in errors:
                raise AgreementError(f"cycle {cycle} printed twice")
            errors[cycle] = error
        else:
            raise AgreementError(f"{line.strip()!r}: not a line of a step case")

    if header is None:
        raise AgreementError("no step line")
    if header["name"] != step or header["ratio"] != STEP_RATIOS[step]:
        raise AgreementError(f"a {header['name']} step at ratio {header['ratio']} where a {step} step at ratio "
                             f"{STEP_RATIOS[step]} is expected")
    expected = set(range(-CYCLES_BEFORE, cycles))
    if set(errors) != expected:
        missing = sorted(expected - set(errors))
        extra = sorted(set(errors) - expected)
        raise AgreementError(f"cycles {missing} missing and {extra} not expected")

    before = np.array([errors[k] for k in range(-CYCLES_BEFORE, 0)])
    after = np.array([errors[k] for k in range(cycles)])
    return {**header, "before": before, "response": after - before.mean()}


# RESPONSES

def model_response(params_file, step, cycles, band, icp_code, tap, log_file=None):
    """The real-number model's response to a phase step (locked at ratio 20) or a ratio step (19 to 20), in
    s per reference cycle from the first reference edge after the step, less the locked phase error. The
    logic must lock at ratio 20 with the given band, pump code and tap, which it keeps through the step, or
    the response belongs to another loop. The whole output of the run goes to log_file when one is given."""
    if step not in STEP_RATIOS:
        raise AgreementError(f"step {step!r} is neither phase nor ratio")
    if not isinstance(cycles, Integral) or cycles < 1:
        raise AgreementError(f"{cycles!r} cycles: a response needs a whole number of at least one")
    if not all(isinstance(value, Integral) for value in (band, icp_code, tap)):
        raise AgreementError(f"band {band!r}, icp_code {icp_code!r} and tap {tap!r} must be whole numbers")
    cycles, band, icp_code, tap = int(cycles), int(band), int(icp_code), int(tap)
    path = Path(params_file).resolve()
    if not path.is_file():
        raise AgreementError(f"{path}: no parameter file")

    build_bench()
    arguments = [f"+params={path}", f"+case={step}_step", f"+cycles={cycles}", f"+band={band}",
                 f"+icp_code={icp_code}", f"+tap={tap}"]
    done = subprocess.run([str(LOGIC_BENCH), *arguments], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if log_file is not None:
        Path(log_file).write_text(output)
    if done.returncode != 0:
        reasons = [line.strip() for line in output.splitlines() if line.startswith("error")]
        raise AgreementError(f"the {step} step case exited with {done.returncode}: "
                             f"{'; '.join(reasons) or output.strip()[-500:]}")

    run = parse_response(done.stdout, step, cycles)
    held = (run["band"], run["icp_code"], run["tap"])
    if held != (band, icp_code, tap):
        raise AgreementError(f"the logic holds band {held[0]}, icp_code {held[1]} and tap {held[2]}, where band "
                             f"{band}, icp_code {icp_code} and tap {tap} were given")
    return run["response"]


# FIGURE

def response_of(values, name):
    if values is None:
        raise AgreementError(f"no {name} response")
    try:
        response = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"the {name} response holds a value that is not a number") from None
    if response.ndim != 1 or response.size == 0:
        raise AgreementError(f"the {name} response is not a list of at least one phase error")
    if not np.all(np.isfinite(response)):
        raise AgreementError(f"the {name} response holds a value that is not finite")
    return response


def step_error_pct(transistor, model):
    """Largest difference of the two responses over the cycles, as a percentage of the transistor
    response's peak."""
    transistor = response_of(transistor, "transistor")
    model = response_of(model, "model")
    if transistor.size != model.size:
        raise AgreementError(f"{transistor.size} transistor cycles against {model.size} model cycles")
    peak = np.max(np.abs(transistor))
    if peak == 0.0:
        raise AgreementError("the transistor response is zero at every cycle")
    return float(100.0 * np.max(np.abs(transistor - model)) / peak)
