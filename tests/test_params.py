from pathlib import Path

import pytest

from model import params as parameter_file

CASES = Path(__file__).parent / "cases"


def example():
    voltages = [0.25 + 0.03125 * k for k in range(9)]
    return {
        "corner": "tt",
        "vdd": 0.7,
        "window": (0.25, 0.5),
        "taps": (0.25, 0.5, 0.375),
        "osc_vctrl": voltages,
        "osc_band": {band: [band * (1e9 - 1.5e9 * (v - 0.25)) for v in voltages] for band in range(1, 9)},
        "osc_supply_sens": 2.25,
        "icp_code": [20e-6 * (17 + code) / 49 for code in range(64)],
        "pfd_phase": [-50e-12, 0.0, 40e-12, 50e-12],
        "pfd_charge_code0": [0.9e-15, 0.3e-15, 0.0, -0.1e-15],
        "pfd_charge_code32": [1.8e-15, 0.8e-15, 0.0, -0.2e-15],
        "pfd_charge_code63": [2.9e-15, 1.3e-15, 0.1e-15, -0.3e-15],
        "filter": (3.3e3, 30e-12, 1.9e-12),
    }


def written(tmp_path, params=None):
    return parameter_file.write(tmp_path / "params.txt", params or example(), ["test generator, corner tt"])


# ROUND TRIP

def test_round_trip(tmp_path):
    params = example()
    back = parameter_file.read(written(tmp_path, params))
    assert back["corner"] == "tt"
    for key in ("vdd", "osc_supply_sens"):
        assert back[key] == pytest.approx(params[key], rel=1e-6)
    for key in ("window", "taps", "osc_vctrl", "icp_code", "pfd_phase", *parameter_file.CHARGE_KEYS, "filter"):
        assert back[key] == pytest.approx(params[key], rel=1e-6, abs=1e-30)
    for band in range(1, 9):
        assert back["osc_band"][band] == pytest.approx(params["osc_band"][band], rel=1e-6)


def test_file_layout(tmp_path):
    lines = written(tmp_path).read_text().splitlines()
    assert lines[0] == "# test generator, corner tt"
    keys = [line.split()[0] for line in lines[1:]]
    assert keys == ["corner", "vdd", "window", "taps", "osc_vctrl", *["osc_band"] * 8, "osc_supply_sens",
                    "icp_code", "pfd_phase", "pfd_charge_code0", "pfd_charge_code32", "pfd_charge_code63", "filter"]
    assert [line.split()[1] for line in lines if line.startswith("osc_band")] == [str(k) for k in range(1, 9)]


@pytest.mark.parametrize("name", ["params_tt.txt", "params_ss_hot.txt"])
def test_committed_files_read(name):
    params = parameter_file.read(CASES / name)
    assert params["corner"] == name[len("params_"):-len(".txt")]


# WRITE CHECKS

@pytest.mark.parametrize("change", [
    lambda p: p.pop("filter"),
    lambda p: p.update(taps=(0.25, 0.5)),
    lambda p: p["osc_band"].pop(3),
    lambda p: p["osc_band"].update({2: [1e9] * 8}),
    lambda p: p.update(osc_vctrl=list(reversed(p["osc_vctrl"]))),
    lambda p: p.update(pfd_charge_code63=p["pfd_charge_code63"][:-1]),
    lambda p: p.pop("pfd_charge_code0"),
    lambda p: p.update(icp_code=p["icp_code"][:32]),
    lambda p: p.update(vdd=float("nan")),
    lambda p: p.update(corner="typical corner"),
])
def test_bad_params_are_not_written(tmp_path, change):
    params = example()
    change(params)
    with pytest.raises(parameter_file.ParamsError):
        written(tmp_path, params)


# READ CHECKS

def test_missing_file_fails(tmp_path):
    with pytest.raises(parameter_file.ParamsError, match="no such file"):
        parameter_file.read(tmp_path / "absent.txt")


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("# test generator, corner tt\n", ""),
    ("vdd 7.000000e-01\n", ""),
    ("vdd 7.000000e-01", "vdd 0.7v"),
    ("window 2.500000e-01 5.000000e-01", "window 2.500000e-01"),
    ("osc_supply_sens", "osc_supply_sensitivity"),
    ("osc_band 8", "osc_band 7"),
    ("osc_band 8", "osc_band 8.5"),
    ("filter", "# filter"),
    ("corner tt\n", "corner tt\ncorner ss\n"),
    ("taps", "vdd 0.7\ntaps"),
    ("pfd_charge_code32", "pfd_charge"),
    ("pfd_charge_code63", "pfd_charge_code31"),
])
def test_garbled_file_fails(tmp_path, old, new):
    path = edit(written(tmp_path), old, new)
    with pytest.raises(parameter_file.ParamsError):
        parameter_file.read(path)


def test_keys_out_of_order_fail(tmp_path):
    path = written(tmp_path)
    lines = path.read_text().splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(parameter_file.ParamsError, match="keys run"):
        parameter_file.read(path)


def test_truncated_file_fails(tmp_path):
    path = written(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(parameter_file.ParamsError):
        parameter_file.read(path)


def test_charge_tables_out_of_order_fail(tmp_path):
    path = written(tmp_path)
    lines = path.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("pfd_charge_code0"))
    lines[index], lines[index + 1] = lines[index + 1], lines[index]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parameter_file.ParamsError, match="keys run"):
        parameter_file.read(path)


def test_a_short_charge_table_fails_on_reading(tmp_path):
    path = written(tmp_path)
    text = path.read_text()
    start = text.index("pfd_charge_code32")
    end = text.index("\n", start)
    path.write_text(text[:start] + text[start:end].rsplit(" ", 1)[0] + text[end:])
    with pytest.raises(parameter_file.ParamsError, match="pfd_charge_code32"):
        parameter_file.read(path)
