import pytest

from model import calibration, spice


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """Two bench folders of one sign-off run at one corner, with a header and a netlist."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* The cells of bench model\n.subckt pump a b\n.ends\n")
    folders = {}
    for bench in ("model", "loop"):
        folders[bench] = tmp_path / "spec" / bench / "tt"
        folders[bench].mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    calls = []

    def measure_blocks():
        calls.append(spice.work_folder())
        return {"corner": "tt"}, [{"band": 8}], {"full_bands": [8]}

    monkeypatch.setattr(calibration, "measure_blocks", measure_blocks)
    return folders, netlist, calls


def test_second_bench_reads_the_first_ones_blocks(corner, monkeypatch, tmp_path):
    folders, netlist, calls = corner
    results = []
    for bench in ("model", "loop"):
        # Each bench's netlist names its bench in its first line.
        own = tmp_path / f"cells_{bench}.spice"
        own.write_text(netlist.read_text().replace("bench model", f"bench {bench}"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(own))
        monkeypatch.setenv("SIGNOFF_DIR", str(folders[bench]))
        results.append(calibration.shared_blocks())
    assert len(calls) == 1
    assert calls[0].parent.name == "shared" and calls[0].name.startswith("blocks_tt_")
    assert results[0][0] == results[1][0] == {"corner": "tt"}
    assert results[1][2]["measured_in"] == calls[0]


def test_a_changed_netlist_is_measured_again(corner, monkeypatch):
    folders, netlist, calls = corner
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["model"]))
    calibration.shared_blocks()
    netlist.write_text("* The cells of bench loop\n.subckt pump a b c\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["loop"]))
    calibration.shared_blocks()
    assert len(calls) == 2 and calls[0] != calls[1]


def test_a_failed_measurement_leaves_nothing_to_read(corner, monkeypatch):
    folders, _, calls = corner
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["model"]))

    def broken():
        raise spice.SimulationError("deck stopped")

    monkeypatch.setattr(calibration, "measure_blocks", broken)
    with pytest.raises(spice.SimulationError):
        calibration.shared_blocks()
    assert not list((folders["model"].parents[1] / "shared").glob(f"*/{spice.RESULT_FILE}"))


def test_work_folder_returns_after_the_shared_step(corner, monkeypatch):
    folders, _, calls = corner
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["model"]))
    calibration.shared_blocks()
    assert spice.work_folder() == folders["model"]


def test_a_changed_corner_setting_is_measured_again(corner, monkeypatch):
    folders, _, calls = corner
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["model"]))
    calibration.shared_blocks()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["loop"]))
    calibration.shared_blocks()
    assert len(calls) == 2


def test_detector_tables_come_from_own_decks_at_three_codes(tmp_path, monkeypatch):
    from benches import pfd
    runs = []

    def charge_table(folder, code):
        runs.append((folder, code))
        return [-10e-12, 0.0, 10e-12], [code * 1e-16, 0.0, -code * 1e-16]

    monkeypatch.setattr(pfd, "charge_table", charge_table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    phases, tables = calibration.detector_charge()
    assert [code for _, code in runs] == [0, 32, 63]
    assert [folder for folder, _ in runs] == [tmp_path / "detector" / f"code{code}" for code in (0, 32, 63)]
    assert phases == [-10e-12, 0.0, 10e-12]
    assert tables[63] == [63e-16, 0.0, -63e-16]


def test_detector_tables_on_other_grids_fail(tmp_path, monkeypatch):
    from benches import pfd

    def charge_table(folder, code):
        return ([-10e-12, 0.0, 10e-12] if code != 63 else [-10e-12, 0.0, 20e-12]), [1e-16, 0.0, -1e-16]

    monkeypatch.setattr(pfd, "charge_table", charge_table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(calibration.CalibrationError, match="code 63"):
        calibration.detector_charge()


def test_shared_step_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.once("blocks", lambda folder: None)


# NETLIST KEY

CELLS = """* pfd
.subckt pfd vdd vss ref div up dn
Xinv vdd vss ref refb inv
.ends pfd

* inv
.subckt inv vdd vss a y
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends inv
"""
FILTER = """* filter
.subckt filter vdd vss vctrl
Rzero vctrl zero 3.3k
.ends filter
"""


def test_netlist_text_leaves_out_comments_and_other_cells():
    pfd_bench = "* The cells of bench pfd\n" + CELLS
    loop_bench = "* The cells of bench loop\n" + FILTER + CELLS
    assert spice.netlist_text(pfd_bench, ["pfd"]) == spice.netlist_text(loop_bench, ["pfd"])
    assert spice.netlist_text(pfd_bench) != spice.netlist_text(loop_bench)
    assert "Np y a" in spice.netlist_text(pfd_bench, ["pfd"])   # the instantiated cell comes along


def test_netlist_text_sees_a_changed_device():
    changed = CELLS.replace("nfin=2", "nfin=3")
    assert spice.netlist_text(CELLS, ["pfd"]) != spice.netlist_text(changed, ["pfd"])


def test_netlist_text_refuses_a_missing_cell_or_an_open_block():
    with pytest.raises(spice.SimulationError):
        spice.netlist_text(CELLS, ["pump"])
    with pytest.raises(spice.SimulationError):
        spice.netlist_text(CELLS.replace(".ends inv", ""), ["pfd"])
    with pytest.raises(spice.SimulationError):
        spice.netlist_text(".ends pfd\n")
