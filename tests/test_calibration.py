import pytest

from benches import calibration
from model import spice


# PUMP CODE PORTS

def bias_netlist(bits, split=False):
    ports = " ".join(f"icp_code{bit}" for bit in range(bits))
    header = f".subckt bias vdd vss pd\n+ {ports} iref" if split else f".subckt bias vdd vss pd {ports} iref"
    return f"* cells\n{header}\nR1 vdd iref 1k\n.ends bias\n"


def test_six_bit_bias_is_taken():
    calibration.check_bias_code(bias_netlist(6))
    calibration.check_bias_code(bias_netlist(6, split=True))


@pytest.mark.parametrize("text", [bias_netlist(5), bias_netlist(7), ".subckt pump a b\n.ends pump\n"])
def test_bias_without_the_whole_code_fails(text):
    with pytest.raises(calibration.CalibrationError):
        calibration.check_bias_code(text)


def test_bias_in_an_open_block_fails():
    with pytest.raises(spice.SimulationError):
        calibration.check_bias_code(bias_netlist(6).replace(".ends bias", ""))


# DETECTOR

def test_detector_tables_come_from_own_decks_at_three_codes(tmp_path, monkeypatch):
    from benches import pfd
    runs = []

    def charge_table(folder, code, decks=None):
        runs.append((folder, code, decks))
        return [-10e-12, 0.0, 10e-12], [code * 1e-16, 0.0, -code * 1e-16]

    monkeypatch.setattr(pfd, "charge_table", charge_table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    phases, tables = calibration.detector_charge()
    assert [code for _, code, _ in runs] == [0, 32, 63]
    assert [folder for folder, _, _ in runs] == [tmp_path / "detector" / f"code{code}" for code in (0, 32, 63)]
    assert all(pfd.HOLD not in sum(decks, []) for _, _, decks in runs)
    assert phases == [-10e-12, 0.0, 10e-12]
    assert tables[63] == [63e-16, 0.0, -63e-16]


def test_detector_tables_on_other_grids_fail(tmp_path, monkeypatch):
    from benches import pfd

    def charge_table(folder, code, decks=None):
        return ([-10e-12, 0.0, 10e-12] if code != 63 else [-10e-12, 0.0, 20e-12]), [1e-16, 0.0, -1e-16]

    monkeypatch.setattr(pfd, "charge_table", charge_table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(calibration.CalibrationError, match="code 63"):
        calibration.detector_charge()


# BAND PLAN

def test_band_plan_for_5_ghz_alone_measures_the_picked_band_and_its_neighbours():
    # Band k spans k/2 to k GHz: 5.0 GHz in band 7, whose neighbours are 6 and 8.
    rows = [{"band": 8, "vctrl": 0.25, "frequency": 8e9}, {"band": 8, "vctrl": 0.5, "frequency": 4e9}]
    assert calibration.plan_bands(rows, (5e9,)) == ([7, 8], [6], [1, 2, 3, 4, 5])
    assert calibration.plan_bands(rows, (2.5e9, 5e9)) == ([3, 7, 8], [2, 4, 5, 6], [1])
    # 2.5 GHz alone: band 3 and band 8 in full, every band that could reach it at its ends
    assert calibration.plan_bands(rows, (2.5e9,)) == ([3, 8], [2, 4, 5, 6, 7], [1])
