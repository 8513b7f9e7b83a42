import math
from pathlib import Path

BANDS = 8
CODES = 64
OSC_POINTS = 9
DETECTOR_CODES = (0, 32, 63)  # codes of the detector's charge tables
CHARGE_KEYS = tuple(f"pfd_charge_code{code}" for code in DETECTOR_CODES)

# Keys in file order, each with the count of values it takes (None: one or more).
KEYS = ("corner", "vdd", "window", "taps", "osc_vctrl", "osc_band", "osc_supply_sens", "icp_code", "pfd_phase",
        *CHARGE_KEYS, "filter")
COUNTS = {"corner": 1, "vdd": 1, "window": 2, "taps": 3, "osc_vctrl": OSC_POINTS, "osc_band": OSC_POINTS + 1,
          "osc_supply_sens": 1, "icp_code": CODES, "pfd_phase": None, **{key: None for key in CHARGE_KEYS},
          "filter": 3}


class ParamsError(ValueError):
    pass


# WRITE

def number(value):
    return f"{float(value):.6e}"


def check(params):
    """Raise ParamsError unless params holds every key with the right counts and finite, ordered values."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParamsError(f"missing keys: {' '.join(missing)}")
    if not str(params["corner"]).strip() or len(str(params["corner"]).split()) != 1:
        raise ParamsError(f"corner name {params['corner']!r} must be one word")
    for key in KEYS[1:]:
        if key == "osc_band":
            continue
        values = params[key] if isinstance(params[key], (list, tuple)) else [params[key]]
        if COUNTS[key] is not None and len(values) != COUNTS[key]:
            raise ParamsError(f"{key} has {len(values)} values where {COUNTS[key]} are needed")
        if not all(math.isfinite(float(value)) for value in values):
            raise ParamsError(f"{key} holds a value that is not finite")
    if sorted(params["osc_band"]) != list(range(1, BANDS + 1)):
        raise ParamsError(f"osc_band must hold bands 1 to {BANDS}, not {sorted(params['osc_band'])}")
    for band, frequencies in params["osc_band"].items():
        if len(frequencies) != OSC_POINTS or not all(math.isfinite(f) and f > 0 for f in frequencies):
            raise ParamsError(f"band {band} needs {OSC_POINTS} positive frequencies")
    if any(b <= a for a, b in zip(params["osc_vctrl"], params["osc_vctrl"][1:])):
        raise ParamsError("osc_vctrl must ascend")
    low, high = params["window"]
    if not low < high:
        raise ParamsError("window must run from low to high")
    if len(params["pfd_phase"]) < 2:
        raise ParamsError("pfd_phase needs at least 2 points")
    for key in CHARGE_KEYS:
        if len(params[key]) != len(params["pfd_phase"]):
            raise ParamsError(f"{key} has {len(params[key])} values where pfd_phase has {len(params['pfd_phase'])}")
    if any(b <= a for a, b in zip(params["pfd_phase"], params["pfd_phase"][1:])):
        raise ParamsError("pfd_phase must ascend")
    if min(params["filter"]) <= 0 or min(params["icp_code"]) < 0:
        raise ParamsError("filter values must be positive and pump currents not negative")


def write(path, params, comments):
    """Write params in the model's format. comments are lines for the head of the file; the first names the
    generator and the corner."""
    check(params)
    if not comments:
        raise ParamsError("the first line must name the generator and the corner")
    lines = [f"# {line}" for line in comments]
    lines.append(f"corner {params['corner']}")
    lines.append(f"vdd {number(params['vdd'])}")
    for key in ("window", "taps", "osc_vctrl"):
        lines.append(f"{key} " + " ".join(number(value) for value in params[key]))
    for band in range(1, BANDS + 1):
        lines.append(f"osc_band {band} " + " ".join(number(value) for value in params["osc_band"][band]))
    lines.append(f"osc_supply_sens {number(params['osc_supply_sens'])}")
    for key in ("icp_code", "pfd_phase", *CHARGE_KEYS, "filter"):
        lines.append(f"{key} " + " ".join(number(value) for value in params[key]))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# READ

def read(path):
    """The params dict of a parameter file. A missing key, a key out of order, a repeated key or a value that
    is not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ParamsError(f"{path}: the first line must be a comment naming the generator and the corner")
    params = {"osc_band": {}}
    order = []
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, values = fields[0], fields[1:]
        where = f"{path}:{line_number}"
        if key not in COUNTS:
            raise ParamsError(f"{where}: unknown key {key}")
        if key != "osc_band" and key in order:
            raise ParamsError(f"{where}: {key} repeated")
        if not order or order[-1] != key:
            order.append(key)
        if COUNTS[key] is not None and len(values) != COUNTS[key]:
            raise ParamsError(f"{where}: {key} has {len(values)} values where {COUNTS[key]} are needed")
        if key == "corner":
            params["corner"] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ParamsError(f"{where}: {key} holds a value that is not a number") from None
        if key == "osc_band":
            band = numbers[0]
            if band != int(band) or int(band) in params["osc_band"]:
                raise ParamsError(f"{where}: band {values[0]} is not a new whole number")
            params["osc_band"][int(band)] = numbers[1:]
        elif COUNTS[key] == 1:
            params[key] = numbers[0]
        else:
            params[key] = numbers
    if order != list(KEYS):
        raise ParamsError(f"{path}: keys run {' '.join(order)}, not {' '.join(KEYS)}")
    try:
        check(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
    params["window"] = tuple(params["window"])
    params["taps"] = tuple(params["taps"])
    params["filter"] = tuple(params["filter"])
    return params
