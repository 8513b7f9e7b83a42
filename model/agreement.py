import math
import subprocess
from numbers import Integral
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parents[1]
LOGIC_BENCH = ROOT / "build" / "logic" / "Vtb_isslo"

STEP_RATIOS = {"phase": 20, "ratio": 19}     # ratio the loop is locked at before the step
GAIN_RANGE = (0.4, 2.5)                       # loop gains searched, as ratios to the model's
GAIN_POINTS = 15                              # log-spaced gains of the first pass
GAIN_TOLERANCE = 1e-3                         # of the log of the gain, in the second pass
SCALED_LINES = ("icp_code", "pfd_charge")     # parameter lines whose values set the loop gain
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


# GAIN FIT
# The row's figure is bounded by the transistor response's peak, which for the phase step is the imposed
# step of cycle 0, so a loop gain 30% off either way still reads under 20%. The loop gain that best fits the
# transistor response is printed beside it. The model's family is its own response run again with the pump's
# current and the detector's charge table times one factor, which scales the loop gain and leaves the lock
# point where it was; the logic never reads either, so it keeps its picks.

def scaled_params(params_file, gain, path):
    """A copy of the parameter file at path, with the pump's currents and every charge table times gain."""
    if not gain > 0:
        raise AgreementError(f"a loop gain of {gain!r}")
    source = Path(params_file)
    if not source.is_file():
        raise AgreementError(f"{source}: no parameter file")
    lines, found = [], set()
    for line in source.read_text().splitlines():
        words = line.split()
        key = next((name for name in SCALED_LINES if words and words[0].startswith(name)), None)
        if key is not None:
            try:
                values = [float(word) * gain for word in words[1:]]
            except ValueError:
                raise AgreementError(f"{source}: {words[0]} holds a value that is not a number") from None
            if not values:
                raise AgreementError(f"{source}: {words[0]} holds no values")
            line = " ".join([words[0], *(f"{value:.9e}" for value in values)])
            found.add(key)
        lines.append(line)
    missing = sorted(set(SCALED_LINES) - found)
    if missing:
        raise AgreementError(f"{source}: no {' or '.join(missing)} line to scale")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def model_family(params_file, step, cycles, band, icp_code, tap, folder):
    """A function of the loop gain, as a ratio to the model's, that returns the model's response at that gain.
    Each run leaves its parameter file and log in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def response(gain):
        name = f"{step}_gain{gain:.5f}"
        path = scaled_params(params_file, gain, folder / f"params_{name}.txt")
        return model_response(path, step, cycles, band, icp_code, tap, folder / f"model_{name}.log")

    return response


def fit_gain(transistor, family, low=GAIN_RANGE[0], high=GAIN_RANGE[1], points=GAIN_POINTS):
    """(loop gain, rms misfit in s, {gain: reason} of the grid gains skipped) of the family's response that
    fits the transistor response best in the least-squares sense, over the transistor's cycles. The gains
    are searched on a log scale from low to high, first on a grid and then between the grid points beside
    the best. At low gains the model's ratio step runs over half a period and its logic leaves lock, so a
    grid gain whose response fails is skipped; the best must lie inside the grid with both neighbours
    run."""
    transistor = response_of(transistor, "transistor")
    if not np.any(transistor):
        raise AgreementError("the transistor response is zero at every cycle")
    if not 0 < low < 1 < high or points < 3:
        raise AgreementError(f"gains {low!r} to {high!r} in {points!r} points do not hold 1 inside")

    def misfit(log_gain):
        model = response_of(family(math.exp(log_gain)), "model")
        if model.size < transistor.size:
            raise AgreementError(f"{transistor.size} transistor cycles against {model.size} model cycles")
        return float(np.mean((transistor - model[:transistor.size]) ** 2))

    grid = np.linspace(math.log(low), math.log(high), points)
    costs, skipped = [], {}
    for value in grid:
        try:
            costs.append(misfit(value))
        except AgreementError as error:
            costs.append(math.inf)
            skipped[math.exp(value)] = str(error)
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise AgreementError(f"no gain gave a response: {next(iter(skipped.values()))}")
    if best in (0, points - 1):
        raise AgreementError(f"the best fit lies at x{math.exp(grid[best]):.2f}, an end of the gains searched")
    if not math.isfinite(costs[best - 1]) or not math.isfinite(costs[best + 1]):
        raise AgreementError(f"the best fit at x{math.exp(grid[best]):.2f} lies beside a gain whose response "
                             f"failed: {next(iter(skipped.values()))}")
    found = minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": GAIN_TOLERANCE})
    if not found.success:
        raise AgreementError(f"the gain fit did not converge: {found.message}")
    return float(math.exp(found.x)), float(math.sqrt(found.fun)), skipped
