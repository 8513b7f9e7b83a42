import pytest

from model import calibration, spice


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
