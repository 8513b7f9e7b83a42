import importlib.util
from pathlib import Path

import pytest

from benches import pump as bench
from model.spice import SimulationError

SPICE = Path(__file__).resolve().parents[1] / "spice"
# As signoff writes the netlist, without the comments beside the devices
CELLS = """.subckt pump vdd vss out
Nfirst out a vss vss nmos_lvt l=20n nfin=1
Rload out vss {1e3*rscale}
Nsecond out b vss vss nmos_lvt l=20n nfin=1
.ends pump
.subckt bias vdd vss iref
Nmaster iref iref vdd vdd pmos_lvt l=100n nfin=1
.ends bias
"""


def generator():
    spec = importlib.util.spec_from_file_location("make_pump", SPICE / "make_pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# GENERATED DECKS

def test_pump_and_bias_decks_match_their_generator():
    module = generator()
    assert (SPICE / "pump.sp").read_text() == "\n".join(module.pump())
    assert (SPICE / "bias.sp").read_text() == "\n".join(module.bias())


# MISMATCH DRAWS

def test_offsets_go_to_the_devices_in_order():
    pump, bias = bench.cells(CELLS)
    text = bench.with_offsets(pump, "pump_mismatch", iter([0.011, -0.023]))
    lines = text.splitlines()
    assert lines[0].split()[1] == "pump_mismatch" and lines[-1] == ".ends pump_mismatch"
    assert lines[1].endswith("delvtrand=0.011") and lines[3].endswith("delvtrand=-0.023")
    assert "delvtrand" not in lines[2]
    assert bench.device_count(pump) == 2 and bench.device_count(bias) == 1


def test_a_device_with_its_own_offset_fails():
    pump, _ = bench.cells(CELLS.replace("nfin=1\nRload", "nfin=1 delvtrand=0.01\nRload"))
    with pytest.raises(SimulationError):
        bench.with_offsets(pump, "pump_mismatch", iter([0.0, 0.0]))


def test_a_netlist_without_the_bias_fails():
    with pytest.raises(SimulationError):
        bench.cells(CELLS.split(".subckt bias")[0])
