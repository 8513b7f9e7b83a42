import os
import re
import subprocess
import threading
import time
from pathlib import Path

import pytest

from model import spice

UNIT = "nmos_lvt l=100n nfin=1 asej={jarea(1)}"


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "nN"]


def test_units_on_the_same_nets_merge_into_the_first():
    text = "\n".join([".subckt pump a b c vss", *(f"Nsink{k} a b c vss {UNIT}" for k in range(1, 4)),
                      f"Nother a c b vss {UNIT}", ".ends"])
    merged = devices(spice.merge_parallel(text))
    assert merged == [f"Nsink1 a b c vss {UNIT} m=3", f"Nother a c b vss {UNIT}"]


def test_a_different_net_size_or_model_keeps_its_own_device():
    text = "\n".join([".subckt pump a b c vss", f"N1 a b c vss {UNIT}", f"N2 a b c VSS {UNIT}",
                      "N3 a b c vss nmos_lvt l=100n nfin=2 asej={jarea(1)}",
                      "N4 a b c vss pmos_lvt l=100n nfin=1 asej={jarea(1)}", f"N5 a b vss c {UNIT}", ".ends"])
    merged = devices(spice.merge_parallel(text))
    assert [line.split()[0] for line in merged] == ["N1", "N3", "N4", "N5"]
    assert merged[0].endswith("m=2")


def test_multiplicities_add_and_blocks_stay_apart():
    text = "\n".join([".subckt one a b c vss", f"N1 a b c vss {UNIT} m=2", f"N2 a b c vss {UNIT}", ".ends",
                      ".subckt two a b c vss", f"N1 a b c vss {UNIT}", ".ends"])
    merged = devices(spice.merge_parallel(text))
    assert merged == [f"N1 a b c vss {UNIT} m=3", f"N1 a b c vss {UNIT}"]


def test_offsets_comments_and_continued_lines_never_merge():
    text = "\n".join([".subckt pump a b c vss", f"N1 a b c vss {UNIT} delvtrand=0.01",
                      f"N2 a b c vss {UNIT} delvtrand=-0.02", f"N3 a b c vss {UNIT} ; unit", f"N4 a b c vss {UNIT}",
                      f"N5 a b c vss {UNIT}", "+ nf=1", ".ends"])
    merged = devices(spice.merge_parallel(text))
    assert [line.split()[0] for line in merged] == ["N1", "N2", "N3", "N4", "N5"]


def test_merged_netlist_lies_beside_the_signed_off_one(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt pump a b c vss", f"N1 a b c vss {UNIT}", f"N2 a b c vss {UNIT}", ".ends"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    path = spice.merged_netlist()
    assert path.parent == tmp_path and "m=2" in path.read_text()
    assert "N2" not in path.read_text()


def test_merged_netlist_needs_the_signed_off_one(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError):
        spice.merged_netlist()


def test_kit_model_scales_exactly_by_m(tmp_path):
    """Four parallel units and one unit of m = 4 draw the same current through a transient."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
    deck = tmp_path / "m.sp"
    deck.write_text("\n".join([
        "units against m",
        f".include {kit / 'ngspice' / '7nm_TT.pm'}",
        "Vg g 0 pwl(0 0 100p 0.7)",
        "Vd d 0 0.35",
        "Vdm dm 0 0.35",
        *(f"N{k} d g 0 0 nmos_lvt l=100n nfin=1" for k in range(4)),
        "Nm dm g 0 0 nmos_lvt l=100n nfin=1 m=4",
        ".control",
        f"pre_osdi {kit / 'osdi' / 'bsimcmg.osdi'}",
        "tran 1p 200p",
        "print mean(i(vd)) mean(i(vdm))",
        ".endc",
        ".end",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"mean\((i\(vdm?\))\)\s*=\s*([-+0-9.eE]+)", done.stdout))
    assert len(found) == 2, done.stdout[-2000:]
    units, merged = float(found["i(vd)"]), float(found["i(vdm)"])
    assert units < -1e-6 and abs(merged / units - 1) < 1e-6


def test_a_multiplicity_that_is_not_a_count_keeps_its_device():
    text = "\n".join([".subckt pump a b c vss", f"N1 a b c vss {UNIT} m={{units}}", f"N2 a b c vss {UNIT} m={{units}}",
                      ".ends"])
    assert devices(spice.merge_parallel(text)) == devices(text)


# PINS

def subckt_pins(path, name):
    """Pins of one subcircuit, its continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path} defines no subcircuit {name}")


def instances(path, model):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in text.splitlines() if line[:1] in ("x", "X") and line.split()[-1] == model]


def test_top_brings_the_divider_out_through_its_own_buffer():
    top = spice.ROOT / "spice" / "isslo.sp"
    assert subckt_pins(top, "isslo")[-2:] == ["clk_out", "div_out"]
    assert subckt_pins(spice.ROOT / "spice" / "div_buffer.sp", "div_buffer") == ["vdd", "vss", "div", "div_out"]
    (buffer,) = instances(top, "div_buffer")
    (detector,) = instances(top, "pfd")
    (divider,) = instances(top, "divider")
    assert buffer[1:5] == ["vdd", "vss", "div", "div_out"]
    assert divider[-2] == "div" and detector[4] == "div"
    assert all("div_out" not in line for line in instances(top, "pfd") + instances(top, "divider"))


def test_whole_loop_deck_connects_every_pin_of_the_top():
    from benches import loop as loop_bench
    pins = subckt_pins(spice.ROOT / "spice" / "isslo.sp", "isslo")
    deck = loop_bench.whole_deck(loop_bench.Pick(7, 12, 2), 0.38, 1e-9, 20e-9, 60e-9)
    (top,) = [line.split() for line in deck.splitlines() if line.startswith("Xtop ")]
    assert top[-1] == "isslo" and len(top) == len(pins) + 2
    assert [node if node != "0" else "vss" for node in top[1:-1]] == pins
    assert re.search(r"^Rdiv_wire1 div_out ", deck, re.MULTILINE)


def test_a_failure_stops_every_live_run_and_refuses_new_ones(tmp_path, monkeypatch):
    started = threading.Event()
    real_popen = subprocess.Popen

    def sleeper(command, **options):
        process = real_popen(["sleep", "30"], **options)
        started.set()
        return process

    monkeypatch.setattr(spice.subprocess, "Popen", sleeper)
    monkeypatch.setattr(spice, "_stopped", threading.Event())
    monkeypatch.setattr(spice, "preamble", lambda top=False: "")
    errors = []

    def long_run():
        try:
            spice.run("long", "a run that would take 30 s", "", folder=tmp_path)
        except spice.SimulationError as error:
            errors.append(error)

    thread = threading.Thread(target=long_run)
    began = time.monotonic()
    thread.start()
    assert started.wait(5)
    with pytest.raises(ValueError):
        with spice.stop_on_failure():
            raise ValueError("another deck failed")
    thread.join(10)
    assert not thread.is_alive() and time.monotonic() - began < 10
    assert len(errors) == 1
    with pytest.raises(spice.SimulationError, match="not started"):
        spice.run("later", "a run after the failure", "", folder=tmp_path)


def test_a_block_that_ends_well_stops_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_stopped", threading.Event())
    with spice.stop_on_failure():
        pass
    assert not spice._stopped.is_set()
