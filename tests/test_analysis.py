from math import atan, degrees, pi, sqrt

import control
import pytest

from benches import calibration
from model import analysis, loop, params as parameter_file

NOMINAL = {"r": 3.3e3, "c1": 30e-12, "c2": 1.9e-12}
ICP = 20e-6
KVCO = -12e9


def second_order(natural_hz, damping, scale=1.0):
    """Open loop wn^2 (1 + 2 zeta s / wn) / s^2, times scale."""
    s = control.tf("s")
    wn = 2 * pi * natural_hz
    return scale * wn ** 2 * (1 + 2 * damping * s / wn) / s ** 2


def nominal(scale=1.0, ratio=20):
    # UP sinks, so the detector gain is negative like the oscillator gain.
    return analysis.open_loop(-scale * ICP / (2 * pi), KVCO, ratio, **NOMINAL)


# BANDWIDTH

def test_second_order_bandwidth_is_2_058_fn():
    assert analysis.bandwidth_hz(second_order(1e6, 1 / sqrt(2))) == pytest.approx(2.058e6, rel=1e-3)
    assert analysis.second_order_bandwidth(1e6, 1 / sqrt(2)) == pytest.approx(2.058e6, rel=1e-3)


def test_doubled_gain_raises_natural_frequency_and_damping_by_root_two():
    # wn and zeta both grow by sqrt(2): zeta 0.707 becomes 1.
    doubled = analysis.bandwidth_hz(second_order(1e6, 1 / sqrt(2), scale=2))
    assert doubled == pytest.approx(analysis.second_order_bandwidth(sqrt(2) * 1e6, 1.0), rel=1e-3)
    assert doubled == pytest.approx(3.511e6, rel=1e-3)


def test_nominal_loop():
    gain = nominal()
    margin, crossover = analysis.margins(gain)
    assert analysis.bandwidth_hz(gain) == pytest.approx(9.1e6, rel=0.01)
    assert crossover == pytest.approx(6.0e6, rel=0.01)
    assert margin == pytest.approx(62.5, abs=0.5)


def test_nominal_loop_gain_tolerance():
    # x0.67 and x1.6 stay within 6 to 15 MHz, x2 does not.
    assert 6e6 < analysis.bandwidth_hz(nominal(0.67)) < analysis.bandwidth_hz(nominal(1.6)) < 15e6
    assert analysis.bandwidth_hz(nominal(2.0)) > 15e6


def test_loop_sized_on_crossover_gives_13_7_mhz():
    # The nominal loop moved up in frequency until it crosses at 9.1 MHz: capacitors x k and Icp / k.
    k = analysis.margins(nominal())[1] / 9.1e6
    gain = analysis.open_loop(-ICP / k / (2 * pi), KVCO, 20, NOMINAL["r"], NOMINAL["c1"] * k, NOMINAL["c2"] * k)
    assert analysis.margins(gain)[1] == pytest.approx(9.1e6, rel=1e-3)
    assert analysis.bandwidth_hz(gain) == pytest.approx(13.7e6, rel=0.01)


# PHASE MARGIN

def test_phase_margin_of_second_order_loop():
    # Crossover at wn sqrt(2 zeta^2 + sqrt(4 zeta^4 + 1)), margin atan(2 zeta wc / wn).
    damping = 1 / sqrt(2)
    ratio = sqrt(2 * damping ** 2 + sqrt(4 * damping ** 4 + 1))
    margin, crossover = analysis.margins(second_order(1e6, damping))
    assert crossover == pytest.approx(ratio * 1e6, rel=1e-3)
    assert margin == pytest.approx(degrees(atan(2 * damping * ratio)), abs=0.05)


def test_phase_margin_with_zero_and_pole_four_times_from_crossover():
    # Zero at wc / 4 and pole at 4 wc give atan(4) - atan(1/4) = 61.93 deg at wc.
    s = control.tf("s")
    wc = 2 * pi * 6e6
    shape = (1 + 4 * s / wc) / (s ** 2 * (1 + s / (4 * wc)))
    gain = shape / abs(shape(1j * wc))
    margin, crossover = analysis.margins(gain)
    assert crossover == pytest.approx(6e6, rel=1e-4)
    assert margin == pytest.approx(degrees(atan(4) - atan(0.25)), abs=0.01)


def test_unstable_loop_fails():
    s = control.tf("s")
    with pytest.raises(analysis.AnalysisError):
        analysis.bandwidth_hz(-1e12 / s ** 2)


# DETECTOR

def ideal_table(offset_phase, slope=-20e-6):
    phases = [p * 1e-12 for p in (-60, -40, -20, -10, -5, 0, 5, 10, 20, 40, 60)]
    return phases, [slope * (phase - offset_phase) for phase in phases]


def test_lock_point_of_a_linear_table():
    phases, charges = ideal_table(40e-12)
    phase, slope = analysis.lock_point(phases, charges)
    assert phase == pytest.approx(40e-12, abs=1e-15)
    assert slope == pytest.approx(-20e-6, rel=1e-9)


def test_slope_reads_plus_minus_five_ps():
    # 20 uA outside +-10 ps and 10 uA inside: over +-5 ps around 0 only the inner slope counts.
    phases = [p * 1e-12 for p in (-30, -10, 0, 10, 30)]
    charges = [0.2e-15 + 0.4e-15, 0.1e-15, 0.0, -0.1e-15, -0.1e-15 - 0.4e-15]
    assert analysis.lock_point(phases, charges) == pytest.approx((0.0, -10e-6))


def test_shallowest_of_two_crossings_wins_on_either_side():
    phases = [p * 1e-12 for p in (-30, -20, -10, 0, 10, 20, 30)]
    charges = [q * 1e-15 for q in (0.6, 0.2, -0.2, 0.03, 0.01, -0.01, -0.4)]
    assert analysis.lock_point(phases, charges) == pytest.approx((15e-12, -2e-6))
    mirrored = [-charge for charge in reversed(charges)]
    assert analysis.lock_point(phases, mirrored) == pytest.approx((-15e-12, -2e-6))


def test_table_without_crossing_fails():
    phases, charges = ideal_table(100e-12)
    with pytest.raises(analysis.AnalysisError, match="never falls through zero"):
        analysis.lock_point(phases, charges)


def test_lock_point_near_the_table_end_fails():
    phases, charges = ideal_table(58e-12)
    with pytest.raises(analysis.AnalysisError, match="end"):
        analysis.lock_point(phases, charges)


# RATIOS

def params_of(slope_ratio=1.0, kvco=KVCO):
    """Icp follows 17 + code, 20 uA at code 32, and the detector's tables are one ideal table scaled by Icp."""
    voltages = [0.25 + 0.03125 * k for k in range(9)]
    band8 = [8e9 + kvco * (v - 0.25) for v in voltages]
    currents = [ICP * (17 + code) / 49 for code in range(64)]
    phases, charges = ideal_table(40e-12, slope=-slope_ratio * ICP)
    tables = {f"pfd_charge_code{code}": [charge * currents[code] / ICP for charge in charges] for code in (0, 32, 63)}
    return {"osc_vctrl": voltages, "osc_band": {8: band8}, "icp_code": currents, "pfd_phase": phases, **tables,
            "filter": tuple(NOMINAL.values()), "osc_supply_sens": 1.4, "taps": (0.265, 0.486, 0.3755)}


def test_nominal_ratio_from_the_table():
    row = analysis.analyse_ratio(params_of(), {"ratio": 20, "band": 8, "icp_code": 32})
    assert row["vctrl"] == pytest.approx(0.5, abs=1e-6)
    assert row["kvco"] == pytest.approx(KVCO, rel=1e-6)
    assert row["lock_phase"] == pytest.approx(40e-12, abs=1e-15)
    assert row["bandwidth"] == pytest.approx(9.05e6, rel=0.01)
    assert row["phase_margin"] == pytest.approx(62.5, abs=0.5)


def test_detector_gain_comes_from_the_charge_slope():
    # A slope of 75% of Icp gives the same loop as Icp at 75% with an ideal detector.
    row = analysis.analyse_ratio(params_of(slope_ratio=0.75), {"ratio": 20, "band": 8, "icp_code": 32})
    assert row["bandwidth"] == pytest.approx(analysis.bandwidth_hz(nominal(0.75)), rel=1e-6)


def test_code_scales_the_detector_gain():
    # code 41.5 would be 1.5 x nominal; code 56 gives 73/49
    row = analysis.analyse_ratio(params_of(), {"ratio": 20, "band": 8, "icp_code": 56})
    assert row["bandwidth"] == pytest.approx(analysis.bandwidth_hz(nominal(73 / 49)), rel=1e-6)


def test_table_at_a_measured_code_is_that_table():
    params = params_of()
    for code in analysis.DETECTOR_CODES:
        assert list(analysis.detector_table(params, code)) == pytest.approx(params[f"pfd_charge_code{code}"])


def test_tables_are_interpolated_in_code_on_either_side_of_the_middle():
    params = params_of()
    phases = params["pfd_phase"]
    # lock points 60 ps at code 0, 40 ps at 32 and 30 ps at 63, each table with its code's slope
    for code, lock in ((0, 60e-12), (32, 40e-12), (63, 30e-12)):
        params[f"pfd_charge_code{code}"] = [-params["icp_code"][code] * (phase - lock) for phase in phases]
    phase, slope = analysis.lock_point_at(params, 16)
    assert phase == pytest.approx(50e-12, abs=1e-15)
    assert slope == pytest.approx(-params["icp_code"][16], rel=1e-9)
    assert analysis.lock_point_at(params, 47)[0] == pytest.approx(35.16e-12, abs=0.01e-12)
    assert analysis.lock_point_at(params, 63)[0] == pytest.approx(30e-12, abs=1e-15)


def test_interpolation_keeps_the_shape_around_the_lock_point():
    # Each table falls at Icp up to 10 ps past its crossing and at 0.2 Icp beyond, like a dead zone that
    # moves with the code. Plain interpolation at code 16 would mix the steep part of one table with the
    # flat part of the other; aligned at their crossings, the slope stays Icp.
    params = params_of()
    phases = [p * 1e-12 for p in range(-120, 41, 5)]
    params["pfd_phase"] = phases
    for code, lock in ((0, -80e-12), (32, -60e-12), (63, -50e-12)):
        knee = lock + 10e-12
        params[f"pfd_charge_code{code}"] = [
            -params["icp_code"][code] * ((phase - lock) if phase <= knee else 10e-12 + 0.2 * (phase - knee))
            for phase in phases]
    phase, slope = analysis.lock_point_at(params, 16)
    assert phase == pytest.approx(-70e-12, abs=1e-15)
    assert -slope / params["icp_code"][16] == pytest.approx(1.0, rel=1e-9)


def test_table_crossing_is_the_first_from_the_left():
    phases = [-30e-12, -20e-12, -10e-12, 0.0, 10e-12]
    assert analysis.table_crossing(phases, [2.0, -1.0, 1.0, -1.0, -2.0]) == pytest.approx(-30e-12 + 10e-12 * 2 / 3)
    with pytest.raises(analysis.AnalysisError):
        analysis.table_crossing(phases, [-1.0, -2.0, -3.0, -4.0, -5.0])


def test_table_charge_runs_on_at_icp_past_its_ends():
    phases, charges = [-10e-12, 0.0, 10e-12], [1e-16, 0.0, -1e-16]
    assert analysis.table_charge(phases, charges, 20e-6, -20e-12) == pytest.approx(1e-16 + 20e-6 * 10e-12)
    assert analysis.table_charge(phases, charges, 20e-6, 15e-12) == pytest.approx(-1e-16 - 20e-6 * 5e-12)
    assert analysis.table_charge(phases, charges, 20e-6, 5e-12) == pytest.approx(-0.5e-16)


def test_interpolation_follows_the_current_at_the_code():
    # A table whose share of Icp is the same at every code keeps that share at any code between.
    params = params_of(slope_ratio=0.9)
    for code in (5, 32, 40, 63):
        _, slope = analysis.lock_point_at(params, code)
        assert -slope / params["icp_code"][code] == pytest.approx(0.9, rel=1e-9)


def test_a_code_outside_the_tables_or_a_short_table_fails():
    params = params_of()
    with pytest.raises(analysis.AnalysisError):
        analysis.detector_table(params, 64)
    with pytest.raises(analysis.AnalysisError):
        analysis.detector_table(params, -1)
    params["pfd_charge_code63"] = params["pfd_charge_code63"][:-1]
    with pytest.raises(analysis.AnalysisError):
        analysis.detector_table(params, 50)


def test_positive_feedback_fails():
    params = params_of(kvco=12e9)
    params["osc_band"][8] = [4e9 + 12e9 * (v - 0.25) for v in params["osc_vctrl"]]
    with pytest.raises(analysis.AnalysisError, match="positive feedback"):
        analysis.analyse_ratio(params, {"ratio": 20, "band": 8, "icp_code": 32})


def test_worst_is_the_same_in_either_order():
    rows = [{"ratio": 10, "bandwidth": 7e6}, {"ratio": 15, "bandwidth": 6.5e6}, {"ratio": 20, "bandwidth": 6.5e6},
            {"ratio": 12, "bandwidth": 14e6}]
    for order in (rows, rows[::-1]):
        assert analysis.worst(order, "bandwidth")["ratio"] == 15
        assert analysis.worst(order, "bandwidth", lowest=False)["ratio"] == 12


def test_worst_of_nothing_fails():
    with pytest.raises(analysis.AnalysisError):
        analysis.worst([], "bandwidth")


# LOGIC BENCH OUTPUT

def step_lines(skip=None, reverse=False):
    """A step of one ratio up or down from each cold start is taken in band at code 20, every other step
    searches."""
    lines = []
    pairs = [(start, ratio) for start in analysis.RATIOS for ratio in analysis.RATIOS if start != ratio]
    for start, ratio in pairs[::-1] if reverse else pairs:
        if (start, ratio) == skip:
            continue
        if abs(start - ratio) == 1:
            lines.append(f"step from={start} to={ratio} band={start // 3} icp_code=20 tap=2 fail=0 lock_us=0.3 "
                         f"vctrl=0.3412")
        else:
            lines.append(f"step from={start} to={ratio} searched=1")
    return lines


def drift_band(ratio, supply, sensitivity=1.4, table_vdd=0.7):
    """The band of most margin at the ratio on linear_bands() scaled to the supply, where band k runs from k/2
    to k GHz at the table's supply."""
    factor = 1 + sensitivity * (supply - table_vdd) / table_vdd
    target = ratio * 0.25
    return max(range(1, 9), key=lambda band: min(target - band / 2 * factor, band * factor - target))


def drift_lines(skip=None):
    """After a supply move either way, a step of one ratio up or down is taken in band at code 26, and every
    other write searches; each ends in the band of most margin at the new supply."""
    lines = []
    pairs = [(start, ratio) for start in analysis.RATIOS for ratio in analysis.RATIOS if start != ratio]
    for start, ratio in pairs:
        for supply, other in zip(analysis.SUPPLY_ENDS, analysis.SUPPLY_ENDS[::-1]):
            if (start, ratio, supply) != skip:
                lines.append(f"drift from={start} to={ratio} vdd_from={supply:.3f} vdd_to={other:.3f} held=1 "
                             f"searched={int(abs(start - ratio) != 1)} band={drift_band(ratio, other)} icp_code=26 "
                             f"tap=2 fail=0 lock_us=0.65 vctrl=0.3611")
    return lines


def sweep_text(skip=None, extra="", skip_step=None, skip_drift=None, moves=True):
    lines = []
    for ratio in analysis.RATIOS:
        if ratio != skip:
            lines.append(f"sweep ratio={ratio} band={ratio // 3} icp_code=16 tap=2 fail=0 lock_us=1.234 "
                         f"search_us=0.384 vctrl=0.3512")
    lines += step_lines(skip_step)
    if moves:
        lines += drift_lines(skip_drift)
    lines.append("relock direction=up lock_us=1.412 search_us=0.384 settle_us=1.5 fail=0")
    lines.append("relock direction=down lock_us=1.3 search_us=0.320 settle_us=1.1 fail=0")
    return "\n".join(lines) + "\n" + extra


def test_sweep_parses_every_ratio_and_both_relocks():
    found = analysis.parse_sweep(sweep_text())
    assert sorted(found["picks"]) == list(analysis.RATIOS)
    assert found["picks"][20] == {"ratio": 20, "band": 6, "icp_code": 16, "tap": 2, "fail": 0, "lock_us": 1.234,
                                  "search_us": 0.384, "vctrl": 0.3512}
    assert analysis.relock_us(found["relock"]["up"]) == 1.5
    assert analysis.relock_us(found["relock"]["down"]) == 1.3
    assert len(found["steps"]) == 110
    assert found["steps"][(14, 15)] == {"from": 14, "to": 15, "band": 4, "icp_code": 20, "tap": 2, "fail": 0,
                                        "lock_us": 0.3, "vctrl": 0.3412}
    assert found["steps"][(14, 16)] == {"from": 14, "to": 16, "searched": 1}


def test_sweep_parses_every_write_after_a_supply_move():
    found = analysis.parse_sweep(sweep_text())
    assert len(found["drifts"]) == 220
    assert found["drifts"][(13, 14, 0.665)] == {"from": 13, "to": 14, "vdd_from": 0.665, "vdd_to": 0.735,
                                                "held": 1, "searched": 0, "band": 5, "icp_code": 26, "tap": 2,
                                                "fail": 0, "lock_us": 0.65, "vctrl": 0.3611}
    assert found["drifts"][(13, 16, 0.735)]["searched"] == 1


def test_states_are_cold_starts_steps_without_a_search_and_every_write_after_a_supply_move():
    found = analysis.states(analysis.parse_sweep(sweep_text()))
    assert len(found) == 11 + 20 + 220
    assert [state["name"] for state in found[:2]] == ["cold start at 10", "cold start at 11"]
    drifted = {state["name"]: state for state in found if state["vdd"] is not None}
    assert len(drifted) == 220
    moved = drifted["step 13 to 14 after 0.665 to 0.735 V, in band"]
    assert (moved["ratio"], moved["from"], moved["vdd"], moved["icp_code"]) == (14, 13, 0.735, 26)
    assert "step 13 to 16 after 0.735 to 0.665 V, searched" in drifted
    step = next(state for state in found if state["name"] == "step 14 to 15")
    assert (step["ratio"], step["from"], step["band"], step["icp_code"]) == (15, 14, 4, 20)


def test_a_write_after_a_supply_move_that_set_fail_is_named():
    line = next(line for line in drift_lines() if line.startswith("drift from=13 to=16 vdd_from=0.735"))
    sweep = analysis.parse_sweep(sweep_text(skip_drift=(13, 16, 0.735), extra=line.replace("fail=0", "fail=1") + "\n"))
    assert analysis.failed_states(sweep) == ["step 13 to 16 after 0.735 to 0.665 V, searched"]
    assert len(analysis.states(sweep)) == 11 + 20 + 219


def test_state_at_another_supply_scales_the_table():
    # At 0.665 V with a sensitivity of 1.4 from 0.70 V the band runs at 0.93 of the table, so 5.0 GHz lies
    # where the table reads 5.0 / 0.93 GHz, and |Kvco| is 0.93 of the table's. The pump current and the
    # detector's charge follow vdd, 0.95 of the table's.
    params = {**params_of(), "vdd": 0.7}
    state = {"name": "moved", "ratio": 20, "from": 19, "band": 8, "icp_code": 32, "vctrl": 0.47, "vdd": 0.665,
             "order": (20, 19, 2)}
    row = analysis.analyse_state(params, state)
    assert row["vctrl"] == pytest.approx(0.25 + (8 - 5 / 0.93) / 12, abs=1e-6)
    assert row["kvco"] == pytest.approx(0.93 * KVCO, rel=1e-6)
    assert row["span_scale"] == pytest.approx(0.95)
    assert row["icp"] == pytest.approx(0.95 * ICP, rel=1e-9)
    assert row["bandwidth"] == pytest.approx(
        analysis.bandwidth_hz(analysis.open_loop(-0.95 * ICP / (2 * pi), 0.93 * KVCO, 20, **NOMINAL)), rel=1e-6)
    higher = analysis.at_supply(params, 0.735)
    assert higher["icp_code"][32] == pytest.approx(1.05 * params["icp_code"][32], rel=1e-9)
    assert higher["pfd_charge_code0"][0] == pytest.approx(1.05 * params["pfd_charge_code0"][0], rel=1e-9)
    at_table = analysis.analyse_state(params, {**state, "vdd": None})
    assert at_table["kvco"] == pytest.approx(KVCO, rel=1e-6) and at_table["span_scale"] == 1.0


def test_state_at_another_supply_needs_the_table_supply():
    state = {"name": "moved", "ratio": 20, "from": 19, "band": 8, "icp_code": 32, "vctrl": 0.47, "vdd": 0.665,
             "order": (20, 19, 2)}
    with pytest.raises(analysis.AnalysisError, match="no supply"):
        analysis.analyse_state(params_of(), state)
    with pytest.raises(analysis.AnalysisError, match="stops every band"):
        analysis.at_supply({**params_of(), "vdd": 0.7, "osc_supply_sens": 25.0}, 0.665)


@pytest.mark.parametrize("text", [
    sweep_text(skip=15),
    sweep_text(extra="error the model did not lock at ratio 12\n"),
    sweep_text().replace("relock direction=down", "relock direction=sideways"),
    sweep_text().replace("relock direction=down lock_us=1.3 search_us=0.320 settle_us=1.1 fail=0\n", ""),
    sweep_text().replace("vctrl=0.3512", "vctrl=nan0.35", 1),
    sweep_text().replace(" tap=2", "", 1),
    sweep_text(extra="sweep ratio=20 band=6 icp_code=16 tap=2 fail=0 lock_us=1 search_us=0.3 vctrl=0.35\n"),
    sweep_text(skip_step=(12, 13)),
    sweep_text(skip_step=(20, 10)),
    sweep_text(extra="step from=14 to=16 searched=1\n"),
    sweep_text(extra="step from=14 to=14 searched=1\n"),
    sweep_text().replace("step from=14 to=16 searched=1", "step from=14 to=16 searched=0"),
    sweep_text().replace("step from=14 to=16 searched=1", "step from=14 to=16"),
    sweep_text().replace("step from=14 to=15 band=4 icp_code=20", "step from=14 to=15 band=4 icp_code=2x0"),
    sweep_text().replace("step from=14 to=15 band=4 icp_code=20 tap=2", "step from=14 to=15 band=4 icp_code=20"),
    sweep_text().replace("step from=14 to=15 band=4", "step from=14 to=15 searched=1 band=4"),
    sweep_text(skip_drift=(13, 14, 0.665)),
    sweep_text(skip_drift=(20, 10, 0.735)),
    sweep_text(extra=drift_lines()[0] + "\n"),
    sweep_text(extra=drift_lines()[0].replace("from=10 to=11", "from=11 to=11") + "\n"),
    sweep_text().replace("vdd_from=0.665 vdd_to=0.735", "vdd_from=0.700 vdd_to=0.735", 1),
    sweep_text().replace("vdd_from=0.665 vdd_to=0.735", "vdd_from=0.665 vdd_to=0.665", 1),
    sweep_text().replace("held=1", "held=2", 1),
    sweep_text().replace("held=1 searched=0", "held=1 searched=3", 1),
    sweep_text().replace(" held=1", "", 1),
    sweep_text().replace("icp_code=26", "icp_code=2.6", 1),
    sweep_text().replace("vctrl=0.3611", "vctrl=0.36.11", 1),
    "",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(analysis.SweepError):
        analysis.parse_sweep(text)


# CALIBRATION

def band8_rows():
    voltages = [0.25 + 0.03125 * k for k in range(9)]
    return voltages, [{"band": 8, "vctrl": v, "frequency": 8e9 - 8e9 * (v - 0.25) ** 0.5} for v in voltages]


def test_band_between_its_ends_takes_band_8s_shape():
    voltages, rows = band8_rows()
    rows += [{"band": 4, "vctrl": voltages[0], "frequency": 3.9e9},
             {"band": 4, "vctrl": voltages[-1], "frequency": 2.0e9}]
    filled = calibration.fill_band(rows, 4, voltages)
    assert [row["measured"] for row in filled] == [True] + [False] * 7 + [True]
    band8 = [row["frequency"] for row in rows if row["band"] == 8]
    for row, f8 in zip(filled, band8):
        share = (f8 - band8[0]) / (band8[-1] - band8[0])
        assert row["frequency"] == pytest.approx(3.9e9 + (2.0e9 - 3.9e9) * share, rel=1e-12)


def test_band_with_a_middle_point_takes_band_8s_shape_on_each_side():
    voltages, rows = band8_rows()
    rows += [{"band": 4, "vctrl": voltages[0], "frequency": 3.9e9},
             {"band": 4, "vctrl": voltages[4], "frequency": 2.6e9},
             {"band": 4, "vctrl": voltages[-1], "frequency": 2.0e9}]
    filled = calibration.fill_band(rows, 4, voltages)
    assert [row["measured"] for row in filled] == [True] + [False] * 3 + [True] + [False] * 3 + [True]
    band8 = [row["frequency"] for row in rows if row["band"] == 8]
    for index in (2, 6):
        low, high = (0, 4) if index < 4 else (4, 8)
        ends = {0: 3.9e9, 4: 2.6e9, 8: 2.0e9}
        share = (band8[index] - band8[low]) / (band8[high] - band8[low])
        assert filled[index]["frequency"] == pytest.approx(ends[low] + (ends[high] - ends[low]) * share, rel=1e-12)


def test_band_prediction_scales_band_8_by_slice_count():
    _, rows = band8_rows()
    ranges = calibration.scaled_ranges(rows)
    assert ranges[4] == pytest.approx((4e9 / 2, 8e9 / 2))
    assert ranges[8] == pytest.approx((4e9, 8e9))


def test_supply_sensitivity_known_answer():
    # 4.4% of frequency over 4% of supply.
    assert calibration.relative_sensitivity(4.89e9, 5.11e9, 0.02) == pytest.approx(1.1)
    assert calibration.relative_sensitivity(5.11e9, 4.89e9, 0.02) == pytest.approx(-1.1)


def test_flat_lock_point_fails():
    # No charge from -20 to 20 ps, so the loop can rest at 0 ps with no gain.
    phases = [p * 1e-12 for p in (-30, -20, -10, 0, 10, 20, 30)]
    charges = [q * 1e-15 for q in (0.4, 0.0, 0.0, 0.0, 0.0, 0.0, -0.4)]
    with pytest.raises(analysis.AnalysisError):
        analysis.lock_point(phases, charges)


def test_band_plan():
    # Band k spans k/2 to k GHz: 2.5 GHz in band 3, 5.0 GHz in band 7, and band 1 tops out at 1 GHz.
    rows = [{"band": 8, "vctrl": 0.25, "frequency": 8e9}, {"band": 8, "vctrl": 0.5, "frequency": 4e9}]
    assert calibration.plan_bands(rows) == ([3, 7, 8], [2, 4, 5, 6], [1])


# MODEL BENCH FIGURES

def linear_bands():
    """A table of eight bands in proportion to slice count, and a sweep that keeps the band with the most
    margin at every ratio, its cold starts at code 24."""
    voltages = [0.25 + 0.03125 * k for k in range(9)]
    table = [{"band": band, "vctrl": v, "frequency": band / 8 * (8e9 - 16e9 * (v - 0.25)), "measured": True}
             for band in range(1, 9) for v in voltages]
    params = {**params_of(), "vdd": 0.7}
    params["osc_band"] = {band: [row["frequency"] for row in table if row["band"] == band] for band in range(1, 9)}
    sweep = analysis.parse_sweep(sweep_text())
    for ratio, pick in sweep["picks"].items():
        ranges = {band: (min(f), max(f)) for band, f in params["osc_band"].items()}
        pick["band"] = max(ranges, key=lambda band: min(ratio * 250e6 - ranges[band][0],
                                                        ranges[band][1] - ratio * 250e6))
        pick["icp_code"] = 24
    return table, params, sweep


def test_model_bench_prints_the_worst_ratios(monkeypatch, capsys):
    from model import loop

    table, params, sweep = linear_bands()
    rows, _ = loop.analyse({"params": params, "sweep": sweep, "table": table},
                           lambda codes: {code: params["icp_code"][code] for code in codes})

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for prefix, group in (("", [row for row in rows if row["vdd"] is None]),
                          ("moved_", [row for row in rows if row["vdd"] is not None])):
        assert float(printed[f"{prefix}bw_min_mhz"]) == pytest.approx(min(row["bandwidth"] for row in group) / 1e6,
                                                                      rel=1e-3)
        assert float(printed[f"{prefix}bw_max_mhz"]) == pytest.approx(max(row["bandwidth"] for row in group) / 1e6,
                                                                      rel=1e-3)
        assert float(printed[f"{prefix}pm_min_deg"]) == pytest.approx(min(row["phase_margin"] for row in group),
                                                                      rel=1e-3)
    assert float(printed["relock_up_us"]) == 1.5
    assert float(printed["search_down_us"]) == 0.32
    assert printed["bands_agree"] == "1"
    for code in (0, 32, 63):
        assert float(printed[f"pfd_slope_code{code}_pct"]) == pytest.approx(100)
        assert float(printed[f"pfd_lock_phase_code{code}_ps"]) == pytest.approx(40)


def test_loop_figures_use_the_current_measured_at_each_picked_code(monkeypatch, capsys):
    from model import loop

    table, params, sweep = linear_bands()

    def analysed(scale):
        rows, _ = loop.analyse({"params": params, "sweep": sweep, "table": table},
                               lambda codes: {code: scale * params["icp_code"][code] for code in codes})
        return {row["ratio"]: row for row in rows}

    table_rows, doubled_rows = analysed(1.0), analysed(2.0)
    capsys.readouterr()
    for ratio, row in doubled_rows.items():
        assert row["icp"] == pytest.approx(2 * table_rows[ratio]["icp"])
        assert row["bandwidth"] > 1.3 * table_rows[ratio]["bandwidth"]


def test_pump_codes_between_measured_ones_are_interpolated(monkeypatch):
    def icp_table(folder, codes):
        assert list(codes) == list(calibration.MEASURED_CODES)
        return {code: 7e-6 + 0.4e-6 * code + (0.1e-6 if code == 8 else 0.0) for code in codes}

    monkeypatch.setattr(calibration.pump_bench, "icp_table", icp_table)
    monkeypatch.setattr(calibration.spice, "work_folder", lambda: None)
    currents = calibration.pump_currents()
    assert len(currents) == 64
    assert currents[32] == pytest.approx(19.8e-6)
    assert currents[8] == pytest.approx(10.3e-6)
    assert currents[4] == pytest.approx(7e-6 + 1.6e-6 + 0.05e-6)
    assert currents[60] == pytest.approx(7e-6 + 24e-6)
    assert currents[63] == pytest.approx(7e-6 + 25.2e-6)


# LOGIC BENCH RUN

def fake_bench(tmp_path, text, status=0):
    path = tmp_path / "Vtb_isslo"
    (tmp_path / "printed.txt").write_text(text)
    path.write_text(f"#!/bin/sh\necho \"$@\" > {tmp_path / 'arguments.txt'}\ncat {tmp_path / 'printed.txt'}\n"
                    f"exit {status}\n")
    path.chmod(0o755)
    return path


def test_logic_bench_sweep_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "LOGIC_BENCH", fake_bench(tmp_path, sweep_text()))
    found = calibration.run_logic(tmp_path / "params_tt.txt", moves=True)
    assert found["picks"][10]["band"] == 3
    assert len(found["drifts"]) == 220
    assert "+moves" in (tmp_path / "arguments.txt").read_text().split()
    assert (tmp_path / "sweep.log").read_text() == sweep_text()


def test_logic_bench_sweep_without_moves_is_read_and_holds_none(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "LOGIC_BENCH", fake_bench(tmp_path, sweep_text(moves=False)))
    found = calibration.run_logic(tmp_path / "params_tt.txt")
    assert found["picks"][20]["band"] == 6 and found["drifts"] == {}
    assert "+moves" not in (tmp_path / "arguments.txt").read_text().split()
    monkeypatch.setattr(calibration, "LOGIC_BENCH", fake_bench(tmp_path, sweep_text()))
    with pytest.raises(calibration.CalibrationError, match="without"):
        calibration.run_logic(tmp_path / "params_tt.txt")
    monkeypatch.setattr(calibration, "LOGIC_BENCH", fake_bench(tmp_path, sweep_text(moves=False)))
    with pytest.raises(calibration.CalibrationError, match="drift"):
        calibration.run_logic(tmp_path / "params_tt.txt", moves=True)


@pytest.mark.parametrize("text, status", [(sweep_text(), 1), (sweep_text(skip=20), 0), ("", 0)])
def test_failing_logic_bench_fails(tmp_path, monkeypatch, text, status):
    monkeypatch.setattr(calibration, "LOGIC_BENCH", fake_bench(tmp_path, text, status))
    with pytest.raises(calibration.CalibrationError):
        calibration.run_logic(tmp_path / "params_tt.txt", moves=True)


def test_missing_logic_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "LOGIC_BENCH", tmp_path / "Vtb_isslo")
    with pytest.raises(calibration.CalibrationError, match="make logic"):
        calibration.run_logic(tmp_path / "params_tt.txt")


# STATES

def test_worst_state_is_the_same_in_either_order():
    rows = [{"ratio": 15, "order": (15, 14), "bandwidth": 6.5e6}, {"ratio": 15, "order": (15, 0), "bandwidth": 6.5e6},
            {"ratio": 16, "order": (16, 15), "bandwidth": 14e6}, {"ratio": 16, "order": (16, 0), "bandwidth": 9e6}]
    for order in (rows, rows[::-1]):
        assert analysis.worst(order, "bandwidth")["order"] == (15, 0)
        assert analysis.worst(order, "bandwidth", lowest=False)["order"] == (16, 15)


def judged(monkeypatch, capsys, codes, reverse=False):
    """The model bench's printed figures on the linear table, with the in-band steps given other codes."""
    from model import loop

    table, params, sweep = linear_bands()
    if reverse:
        sweep["steps"] = dict(reversed(list(sweep["steps"].items())))
        sweep["picks"] = dict(reversed(list(sweep["picks"].items())))
    for pair, code in codes.items():
        sweep["steps"][pair]["icp_code"] = code
    rows, _ = loop.analyse({"params": params, "sweep": sweep, "table": table},
                           lambda codes: {code: params["icp_code"][code] for code in codes})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return rows, printed


@pytest.mark.parametrize("reverse", [False, True])
def test_model_bench_judges_every_state(monkeypatch, capsys, reverse):
    rows, printed = judged(monkeypatch, capsys, {(14, 15): 60, (17, 16): 10}, reverse)
    by_name = {row["name"]: row for row in rows}
    assert (int(printed["states_judged"]), int(printed["moved_states_judged"])) == (31, 220)
    assert float(printed["bw_max_mhz"]) == pytest.approx(by_name["step 14 to 15"]["bandwidth"] / 1e6, rel=1e-3)
    assert float(printed["bw_min_mhz"]) == pytest.approx(by_name["step 17 to 16"]["bandwidth"] / 1e6, rel=1e-3)
    assert float(printed["pm_min_deg"]) == pytest.approx(min(row["phase_margin"] for row in rows
                                                             if row["vdd"] is None), rel=1e-3)
    assert by_name["step 14 to 15"]["bandwidth"] > 1.3 * by_name["cold start at 15"]["bandwidth"]
    assert (printed["code_lowest"], printed["code_highest"]) == ("10", "60")
    assert (printed["clamped_picks"], printed["code_headroom"]) == ("0", "3")


def test_model_bench_judges_the_writes_after_a_supply_move(monkeypatch, capsys):
    from model import loop

    table, params, sweep = linear_bands()
    sweep["drifts"][(13, 14, 0.665)]["icp_code"] = 2
    rows, _ = loop.analyse({"params": params, "sweep": sweep, "table": table},
                           lambda codes: {code: params["icp_code"][code] for code in codes})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    here = [row for row in rows if row["vdd"] is None]
    moved = [row for row in rows if row["vdd"] is not None]
    assert len(moved) == 220 and len(here) == len(rows) - 220
    narrowest = min(moved, key=lambda row: row["bandwidth"])
    assert narrowest["name"] == "step 13 to 14 after 0.665 to 0.735 V, in band"
    assert float(printed["moved_bw_min_mhz"]) == pytest.approx(narrowest["bandwidth"] / 1e6, rel=1e-3)
    assert (printed["moved_code_lowest"], printed["moved_code_headroom"]) == ("2", "2")
    assert float(printed["bw_min_mhz"]) == pytest.approx(min(row["bandwidth"] for row in here) / 1e6, rel=1e-3)
    assert printed["code_lowest"] != "2" and int(printed["states_judged"]) == len(here)


@pytest.mark.parametrize("codes, clamped, headroom", [({(14, 15): 63}, "1", "0"), ({(14, 15): 61, (15, 14): 62}, "0", "1")])
def test_clamped_picks_are_counted(monkeypatch, capsys, codes, clamped, headroom):
    _, printed = judged(monkeypatch, capsys, codes)
    assert (printed["clamped_picks"], printed["code_headroom"]) == (clamped, headroom)


def test_estimate_error_from_the_picked_code():
    # Code 32 at ratio 20 reads the nominal gain, so a table gain of 9.25 GHz/V is a 20% overestimate, and
    # code 15 at ratio 10 reads 11.1 x 49 / 32 / 2 = 8.4984375 GHz/V.
    rows = [{"name": "a", "icp_code": 32, "ratio": 20, "kvco": -9.25e9},
            {"name": "b", "icp_code": 15, "ratio": 10, "kvco": -8.4984375e9},
            {"name": "c", "icp_code": 63, "ratio": 20, "kvco": -10e9}]
    errors = analysis.estimate_errors(rows)
    assert errors == {"a": pytest.approx(0.2), "b": pytest.approx(0.0, abs=1e-12)}


def test_estimate_error_follows_the_real_tap_span():
    # Taps 10% wider apart than the span field make the logic read |Kvco| 10% high, so the same code implies
    # a gain 10% lower, and 10% narrower the other way.
    rows = [{"name": "a", "icp_code": 32, "ratio": 20, "kvco": -11.1e9}]
    wide = analysis.estimate_errors(rows, 1.1 * analysis.TAP_SPAN)
    narrow = analysis.estimate_errors(rows, analysis.TAP_SPAN / 1.1)
    assert wide == {"a": pytest.approx(1 / 1.1 - 1)}
    assert narrow == {"a": pytest.approx(0.1)}


def test_estimate_error_follows_the_span_at_the_state_supply():
    # At 0.735 V the taps lie 5% wider apart than at 0.70 V, so the same code implies a gain 5% lower.
    rows = [{"name": "a", "icp_code": 32, "ratio": 20, "kvco": -11.1e9, "span_scale": 1.05}]
    assert analysis.estimate_errors(rows) == {"a": pytest.approx(1 / 1.05 - 1)}


def test_code_figures_count_both_ends():
    rows = [{"icp_code": code} for code in (0, 5, 30, 63, 63)]
    assert analysis.code_figures(rows) == {"states_judged": 5, "code_lowest": 0, "code_highest": 63,
                                           "clamped_picks": 3, "code_headroom": 0}
    assert analysis.code_figures(rows[1:3])["code_headroom"] == 5
    assert analysis.code_figures(rows[2:0:-1])["code_headroom"] == 5
    with pytest.raises(analysis.AnalysisError):
        analysis.code_figures([])


# HAND-RUN SWEEP

def test_states_script_prints_the_figures(tmp_path, capsys):
    from model import states

    _, params, _ = linear_bands()
    params.update({"corner": "tt", "vdd": 0.7, "window": (0.25, 0.5), "taps": (0.25, 0.5, 0.375)})
    params_file = parameter_file.write(tmp_path / "params.txt", params, ["test generator, corner tt"])
    sweep_file = tmp_path / "sweep.log"
    sweep_file.write_text(sweep_text().replace("icp_code=16", "icp_code=24").replace("icp_code=20", "icp_code=30"))
    assert states.main([str(params_file), str(sweep_file)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (printed["states_judged"], printed["code_lowest"], printed["code_highest"]) == ("31", "24", "30")
    assert printed["moved_states_judged"] == "220"
    assert float(printed["relock_up_us"]) == 1.5


def test_states_script_fails_on_a_garbled_sweep(tmp_path):
    from model import states

    _, params, _ = linear_bands()
    params.update({"corner": "tt", "vdd": 0.7, "window": (0.25, 0.5), "taps": (0.25, 0.5, 0.375)})
    params_file = parameter_file.write(tmp_path / "params.txt", params, ["test generator, corner tt"])
    sweep_file = tmp_path / "sweep.log"
    sweep_file.write_text(sweep_text(skip_step=(11, 12)))
    with pytest.raises(SystemExit, match="no step line from 11 to 12"):
        states.main([str(params_file), str(sweep_file)])
    with pytest.raises(SystemExit, match="no such file"):
        states.main([str(params_file), str(tmp_path / "missing.log")])


def estimate_row(name, code, ratio, error):
    return {"name": name, "icp_code": code, "ratio": ratio,
            "kvco": -analysis.trim_gain(code, ratio, 0.2) / (1 + error)}


@pytest.mark.parametrize("order", [1, -1])
def test_gain_estimate_figures_are_the_worst_each_way_over_every_state(capsys, order):
    rows = [estimate_row("cold start at 12", 20, 12, -0.25), estimate_row("step 12 to 13", 30, 13, 0.10),
            estimate_row("clamped", 63, 14, 0.90)][::order]
    loop.show_estimate({"taps": (0.3, 0.5, 0.4)}, rows)
    printed = capsys.readouterr().out
    assert "gain_estimate_error_min_pct = -25\n" in printed
    assert "gain_estimate_error_max_pct = 10\n" in printed


def test_gain_estimate_with_every_code_clamped_fails():
    with pytest.raises(analysis.AnalysisError, match="clamped"):
        loop.show_estimate({"taps": (0.3, 0.5, 0.4)}, [estimate_row("clamped", 0, 12, 0.0)])


# LOCK STATES FOR THE STATIC PHASE ERROR

def lock_row(name, code, vctrl, vdd=None, order=(20, 0)):
    return {"name": name, "ratio": order[0], "icp_code": code, "vctrl": vctrl, "vdd": vdd, "order": order}


def front_names(rows):
    return [row["name"] for row in analysis.lock_state_front(rows)]


def test_front_keeps_states_that_no_lower_code_at_a_higher_vctrl_outdoes():
    rows = [lock_row("a", 6, 0.330), lock_row("b", 7, 0.346), lock_row("c", 8, 0.329), lock_row("d", 10, 0.370),
            lock_row("e", 12, 0.356), lock_row("f", 16, 0.374), lock_row("g", 17, 0.324)]
    assert front_names(rows) == ["a", "b", "d", "f"]
    assert front_names(rows[::-1]) == ["a", "b", "d", "f"]


def test_front_keeps_one_of_equal_states_by_order_in_both_orders():
    rows = [lock_row("cold start at 12", 9, 0.3526, order=(12, 0)),
            lock_row("step 13 to 12", 9, 0.3526, order=(12, 13))]
    assert front_names(rows) == ["cold start at 12"]
    assert front_names(rows[::-1]) == ["cold start at 12"]


def test_front_drops_a_state_beaten_on_one_side_and_equal_on_the_other():
    rows = [lock_row("low code", 9, 0.35), lock_row("same vctrl, higher code", 11, 0.35),
            lock_row("same code, lower vctrl", 9, 0.34)]
    assert front_names(rows) == ["low code"]
    assert front_names(rows[::-1]) == ["low code"]


def test_front_leaves_out_the_writes_after_a_supply_move():
    rows = [lock_row("here", 10, 0.33), lock_row("moved", 0, 0.45, vdd=0.735)]
    assert front_names(rows) == ["here"]
    with pytest.raises(analysis.AnalysisError, match="no state"):
        analysis.lock_state_front([lock_row("moved", 0, 0.45, vdd=0.735)])
