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


# TRIM CODES

def ideal_table(unit=0.4e-6, offset=0.0, codes=bench.TABLE_CODES):
    return {code: offset + unit * (bench.BASE_UNITS + code) for code in codes}


def test_a_current_that_follows_the_units_is_linear():
    icp = ideal_table()
    assert bench.linearity(icp) == pytest.approx(0, abs=1e-9)
    assert bench.top_step(icp) == pytest.approx(100)


def test_linearity_reads_a_bent_top():
    icp = ideal_table()
    icp[63] *= 0.9
    assert bench.linearity(icp) == pytest.approx(10)
    # code 63 now reads 28.8 uA, under code 56 at 29.2 uA
    assert bench.top_step(icp) == pytest.approx(100 * (0.9 * 32e-6 - 29.2e-6) / 7 / 0.4e-6)


def test_a_table_on_a_base_of_one_unit_too_many_is_not_linear():
    # 18 + code units, read against 17 + code: code 0 is 1/17 high
    icp = {code: 0.4e-6 * (18 + code) for code in bench.TABLE_CODES}
    icp = {code: current * 49 / 50 for code, current in icp.items()}
    assert bench.linearity(icp) == pytest.approx(100 * (18 / 50 * 49 / 17 - 1), rel=1e-6)


def test_a_dac_with_its_bits_reversed_reads_far_from_its_law():
    # each code bit drives the switch of the mirrored bit, so code c carries the units of code reverse(c)
    def reverse(code):
        return int(f"{code:06b}"[::-1], 2)

    ideal = ideal_table(codes=range(64))
    icp = {code: ideal[reverse(code)] for code in bench.TABLE_CODES}
    # worst at code 31, which carries the 17 + 62 units of code 62 against 17 + 31 units of code 32's 17 + 1
    assert bench.linearity(icp) == pytest.approx(100 * (79 * 49 / (18 * 48) - 1))
    assert bench.top_step(icp) is None


def test_a_table_without_the_nominal_code_fails():
    icp = ideal_table(codes=(0, 63))
    with pytest.raises(SimulationError):
        bench.linearity(icp)
    with pytest.raises(SimulationError):
        bench.top_step(icp)


# WINDOW

def test_window_figure_is_the_least_code_in_both_orders():
    assert bench.window_worst({0: 98.0, 32: 97.0, 63: 91.0}) == 91.0
    assert bench.window_worst({63: 98.0, 32: 97.0, 0: 91.0}) == 91.0


def test_window_figure_of_no_code_fails():
    with pytest.raises(SimulationError):
        bench.window_worst({})


def test_window_codes_are_the_dac_ends_and_middle():
    assert bench.WINDOW_CODES == (0, 32, 63)
    assert set(bench.WINDOW_CODES) <= set(bench.TABLE_CODES)


# SUPPLY TRACKING

def proportional(low=0.665, high=0.735, unit=0.4e-6):
    """Icp that follows vdd exactly at the DAC's ends and middle."""
    return {supply: {code: unit * (bench.BASE_UNITS + code) * supply / 0.7 for code in bench.WINDOW_CODES}
            for supply in (low, high)}


def test_a_current_that_follows_vdd_tracks():
    assert bench.vdd_tracking(proportional()) == pytest.approx(0, abs=1e-9)


def test_tracking_reads_the_worst_code():
    currents = proportional()
    currents[0.735][63] *= 1.012
    currents[0.735][0] *= 0.995
    assert bench.vdd_tracking(currents) == pytest.approx(1.2)


def test_a_current_that_ignores_vdd_reads_the_supply_ratio():
    # 20.1 and 20.4 uA at code 32, as the Vgs reference gave at tt
    currents = {0.665: {32: 20.1e-6}, 0.735: {32: 20.4e-6}}
    assert bench.vdd_tracking(currents) == pytest.approx(100 * (1 - 20.4 / 20.1 * 0.665 / 0.735))


def test_a_factor_of_two_is_caught():
    currents = proportional()
    currents[0.735] = {code: 2 * value for code, value in currents[0.735].items()}
    assert bench.vdd_tracking(currents) == pytest.approx(100)


def test_tracking_is_the_same_in_both_orders():
    currents = proportional()
    currents[0.735][32] *= 1.03
    reversed_order = {0.735: currents[0.735], 0.665: currents[0.665]}
    assert bench.vdd_tracking(reversed_order) == bench.vdd_tracking(currents) == pytest.approx(3)


@pytest.mark.parametrize("garble", ["missing code", "nan", "zero", "negative", "text", "none", "one supply",
                                    "zero supply", "supply as text", "no codes"])
def test_a_missing_or_garbled_current_fails(garble):
    currents = proportional()
    if garble == "missing code":
        del currents[0.735][63]
    elif garble == "nan":
        currents[0.665][32] = float("nan")
    elif garble == "zero":
        currents[0.735][0] = 0.0
    elif garble == "negative":
        currents[0.665][63] = -currents[0.665][63]
    elif garble == "text":
        currents[0.735][32] = "20.3e-6"
    elif garble == "none":
        currents[0.665][0] = None
    elif garble == "one supply":
        del currents[0.735]
    elif garble == "zero supply":
        currents = {0.0: currents[0.665], 0.735: currents[0.735]}
    elif garble == "supply as text":
        currents = {"0.665": currents[0.665], 0.735: currents[0.735]}
    elif garble == "no codes":
        currents = {0.665: {}, 0.735: {}}
    with pytest.raises(SimulationError):
        bench.vdd_tracking(currents)


def test_a_tracking_deck_takes_its_own_supply():
    body = bench.SUPPLY + ["Vhold hold 0 {vdd/2}"] + bench.driver("en", True)
    lines = bench.at_supply(body, 0.665)
    assert lines[0] == ".param supply = 0.665"
    assert "{vdd" not in "\n".join(lines)
    assert lines[1].endswith("{supply})") and lines[3] == "Vhold hold 0 {supply/2}"


def test_a_deck_line_left_on_the_corner_supply_fails():
    with pytest.raises(SimulationError):
        bench.at_supply(["Bhalf half 0 v={vdd*0.5}"], 0.665)


# SEEDS

def test_seed_summary_of_a_known_spread():
    summary = bench.seed_summary({1: 2.0, 2: -4.0, 3: 6.0, 4: 0.0}, 4)
    assert summary["mismatch_mean_pct"] == pytest.approx(1.0)
    assert summary["mismatch_sigma_pct"] == pytest.approx((52 / 3) ** 0.5)
    assert summary["mismatch_abs_sigma_pct"] == pytest.approx((20 / 3) ** 0.5)
    assert summary["mismatch_worst_seed"] == 3 and summary["mismatch_max_pct"] == 6.0
    assert summary["mismatch_over_limit_seeds"] == 1


def test_worst_seed_goes_by_magnitude_in_both_orders():
    first = bench.seed_summary({1: -6.0, 2: 5.5, 3: 5.0}, 3)
    second = bench.seed_summary({1: 5.5, 2: -6.0, 3: 5.0}, 3)
    assert (first["mismatch_worst_seed"], first["mismatch_max_pct"]) == (1, 6.0)
    assert (second["mismatch_worst_seed"], second["mismatch_max_pct"]) == (2, 6.0)
    assert first["mismatch_over_limit_seeds"] == second["mismatch_over_limit_seeds"] == 2


def test_a_tie_names_the_lower_seed():
    assert bench.seed_summary({1: 3.0, 2: -3.0}, 2)["mismatch_worst_seed"] == 1
    assert bench.seed_summary({1: -3.0, 2: 3.0}, 2)["mismatch_worst_seed"] == 1


@pytest.mark.parametrize("signed", [{1: 1.0, 3: 2.0}, {1: 1.0, 2: float("nan"), 3: 2.0}, {1: 1.0, 2: 2.0}])
def test_a_seed_without_a_value_fails(signed):
    with pytest.raises(SimulationError):
        bench.seed_summary(signed, 3)


def test_a_seed_outside_the_run_fails():
    with pytest.raises(SimulationError):
        bench.seed_summary({1: 1.0, 2: 2.0, 3: 0.5}, 2)


def test_seed_table_keeps_misses_and_failed_seeds():
    lines = bench.seed_table({1: -5.25, 3: 1.5}, {2: "seed2.sp: timestep too small, (see seed2.log)"}, 3, "# run")
    assert lines[:2] == ["# run", "seed,mismatch_signed_pct,mismatch_pct,result"]
    assert lines[2] == "1,-5.2500,5.2500,miss"
    assert lines[3].startswith("2,,,not measured: seed2.sp: timestep too small; ") and lines[3].count(",") == 3
    assert lines[4] == "3,1.5000,1.5000,pass"
    assert lines[5].startswith("# no summary") and "[2]" in lines[5]


def test_seed_table_summary_line():
    lines = bench.seed_table({1: 2.0, 2: -4.0, 3: 6.0, 4: 0.0}, {}, 4, "# run")
    assert lines[-1] == ("# 4 seeds: sigma 4.163% (signed), 2.582% (of |mismatch|), mean 1.000%, worst seed 3 at "
                         "6.000%, 1 over 5%")
    assert [line.split(",")[-1] for line in lines[2:-1]] == ["pass", "pass", "miss", "pass"]
