import pytest

from model import calibration, spice


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """Two bench folders of one sign-off run at one corner, with a header and a netlist."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt pump a b\n.ends\n")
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


def test_second_bench_reads_the_first_ones_blocks(corner, monkeypatch):
    folders, _, calls = corner
    results = []
    for bench in ("model", "loop"):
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
    netlist.write_text(".subckt pump a b c\n.ends\n")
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


def test_detector_decks_run_once_for_two_benches(corner, monkeypatch):
    from benches import pfd
    folders, _, _ = corner
    runs = []

    def run_decks(folder, code):
        runs.append((folder, code))
        return [([0.0], {"time": [0.0, 1.0]})]

    monkeypatch.setattr(pfd, "run_decks", run_decks)
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["model"]))
    first = pfd.simulate(folders["model"], 16)
    monkeypatch.setenv("SIGNOFF_DIR", str(folders["loop"]))
    second = pfd.simulate(folders["loop"], 16)
    other_code = pfd.simulate(folders["loop"], 7)
    assert [code for _, code in runs] == [16, 7]
    assert first == second == other_code
    assert "ran in" in (folders["loop"] / "pfd_code16_decks.txt").read_text()


def test_shared_step_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.once("blocks", lambda folder: None)
