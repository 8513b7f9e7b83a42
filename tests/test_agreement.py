from pathlib import Path

import numpy as np
import pytest

from model import agreement
from model.agreement import AgreementError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# FIGURE

TRANSISTOR = [40 * PS, 25 * PS, 10 * PS, -5 * PS, 0.0]


def test_difference_of_8_ps_on_a_40_ps_peak_reads_20_pct():
    model = [40 * PS, 25 * PS, 18 * PS, -5 * PS, 0.0]
    assert agreement.step_error_pct(TRANSISTOR, model) == pytest.approx(20.0, abs=1e-9)


def test_swapped_responses_read_the_other_peak():
    model = [48 * PS, 25 * PS, 10 * PS, -5 * PS, 0.0]
    assert agreement.step_error_pct(TRANSISTOR, model) == pytest.approx(20.0, abs=1e-9)
    assert agreement.step_error_pct(model, TRANSISTOR) == pytest.approx(100.0 / 6.0, abs=1e-9)


def test_factor_of_two_reads_100_or_50_pct():
    doubled = [2 * value for value in TRANSISTOR]
    assert agreement.step_error_pct(TRANSISTOR, doubled) == pytest.approx(100.0, abs=1e-9)
    assert agreement.step_error_pct(doubled, TRANSISTOR) == pytest.approx(50.0, abs=1e-9)


def test_worst_cycle_is_found_wherever_it_lies():
    late = [40 * PS, 25 * PS, 10 * PS, -5 * PS, 4 * PS]
    early = [36 * PS, 25 * PS, 10 * PS, -5 * PS, 0.0]
    assert agreement.step_error_pct(TRANSISTOR, late) == pytest.approx(10.0, abs=1e-9)
    assert agreement.step_error_pct(TRANSISTOR, early) == pytest.approx(10.0, abs=1e-9)


def test_negative_peak_counts_by_its_size():
    assert agreement.step_error_pct([-40 * PS, 0.0], [-32 * PS, 0.0]) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("transistor, model", [
    (None, TRANSISTOR),
    (TRANSISTOR, None),
    ([], []),
    (TRANSISTOR, TRANSISTOR[:-1]),
    (TRANSISTOR[:-1], TRANSISTOR),
    ([40 * PS, float("nan")], [40 * PS, 0.0]),
    ([40 * PS, 0.0], [40 * PS, float("inf")]),
    ([0.0, 0.0], [1 * PS, 0.0]),
    (["40e-12", "x"], [40 * PS, 0.0]),
    ([[40 * PS, 0.0]], [[40 * PS, 0.0]]),
])
def test_bad_responses_fail(transistor, model):
    with pytest.raises(AgreementError):
        agreement.step_error_pct(transistor, model)


# PARSING

def test_phase_case_parses():
    run = agreement.parse_response((CASES / "agreement_phase_good.txt").read_text(), "phase", 5)
    assert (run["ratio"], run["band"], run["icp_code"], run["tap"]) == (20, 7, 7, 2)
    assert run["before"] == pytest.approx([-55.793 * PS] * 10)
    assert run["response"] == pytest.approx(np.array([40.0, 37.725, 34.26, 30.288, 26.219]) * PS)


def test_ratio_case_parses():
    run = agreement.parse_response((CASES / "agreement_ratio_good.txt").read_text(), "ratio", 5)
    assert run["ratio"] == 19
    assert len(run["response"]) == 5


def test_step_of_the_other_kind_fails():
    with pytest.raises(AgreementError, match="ratio step"):
        agreement.parse_response((CASES / "agreement_phase_good.txt").read_text(), "ratio", 5)


def test_more_cycles_than_printed_fail():
    with pytest.raises(AgreementError, match="missing"):
        agreement.parse_response((CASES / "agreement_phase_good.txt").read_text(), "phase", 6)


def test_cycle_before_the_step_line_fails():
    lines = (CASES / "agreement_phase_good.txt").read_text().splitlines()
    with pytest.raises(AgreementError, match="before the step line"):
        agreement.parse_response("\n".join([lines[0], lines[2], lines[1], *lines[3:]]), "phase", 5)


def test_second_step_line_fails():
    text = (CASES / "agreement_phase_good.txt").read_text()
    with pytest.raises(AgreementError, match="two step lines"):
        agreement.parse_response(text + text.splitlines()[1], "phase", 5)


@pytest.mark.parametrize("name", ["empty", "error_line", "garbled_number", "missing_cycle", "missing_field",
                                  "nan", "no_step_line", "repeated_cycle", "truncated"])
def test_bad_case_fails(name):
    with pytest.raises(AgreementError):
        agreement.parse_response((CASES / f"agreement_{name}.txt").read_text(), "phase", 5)


# MODEL RUNS

PICK = (7, 21, 2)    # band, icp_code and tap of the calibration's sweep at ratio 20 with the tt table


def test_phase_step_starts_at_40_ps_and_decays():
    response = agreement.model_response(CASES / "params_tt.txt", "phase", 60, *PICK)
    assert len(response) == 60
    assert response[0] == pytest.approx(40 * PS, abs=1 * PS)
    assert np.max(np.abs(response[1:])) < response[0]
    assert np.max(np.abs(response[50:])) < 4 * PS


def test_ratio_step_makes_the_divider_edge_late():
    # One more ring period per divider period at 4.75 GHz puts the edge of cycle 1 210.5 ps late.
    response = agreement.model_response(CASES / "params_tt.txt", "ratio", 60, *PICK)
    assert abs(response[0]) < 1 * PS
    assert response[1] == pytest.approx(1 / (19 * 250e6), rel=0.02)
    assert np.min(response) > -1 * PS
    assert response[-1] < 0.2 * np.max(response)


def test_another_start_reaches_another_code():
    response = agreement.model_response(CASES / "params_tt.txt", "phase", np.int64(5), 7, np.int64(24), 2)
    assert response[0] == pytest.approx(40 * PS, abs=1 * PS)


def test_pick_the_logic_never_makes_fails():
    with pytest.raises(AgreementError, match="icp_code 9"):
        agreement.model_response(CASES / "params_tt.txt", "ratio", 5, 7, 9, 2)


@pytest.mark.parametrize("arguments", [
    (CASES / "agreement_missing.txt", "phase", 5, *PICK),
    (CASES / "params_tt.txt", "frequency", 5, *PICK),
    (CASES / "params_tt.txt", "phase", 0, *PICK),
    (CASES / "params_tt.txt", "phase", 5, 7, None, 2),
    (CASES / "rnm_garbled_number.txt", "phase", 5, *PICK),
])
def test_bad_runs_fail(arguments):
    with pytest.raises(AgreementError):
        agreement.model_response(*arguments)


# GAIN FIT
# A third-order loop with 60 degrees of margin: the zero at a quarter of the crossover, the pole at four
# times it. Its phase error after a phase step is the step through 1 / (1 + L), and after a ratio step a
# ramp through the same.

CROSSOVER = 2 * np.pi * 6e6
PERIOD = 4e-9


def third_order_response(step, gain, cycles=60):
    import control
    s = control.tf("s")
    zero, pole = CROSSOVER / 4, 4 * CROSSOVER
    shape = (1 + s / zero) / (s ** 2 * (1 + s / pole))
    loop = shape / abs(control.evalfr(shape, 1j * CROSSOVER))
    error = 1 / (1 + gain * loop)
    if step == "ratio":
        error = error / s
    times = PERIOD * np.arange(cycles)
    _, response = control.step_response(error, T=times)
    scale = 40 * PS if step == "phase" else 200 * PS / PERIOD
    return scale * np.asarray(response)


@pytest.mark.parametrize("step", ["phase", "ratio"])
@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_fit_returns_the_loop_gain_of_the_transistor_response(step, gain):
    family = lambda value: third_order_response(step, value)
    found, misfit, skipped = agreement.fit_gain(third_order_response(step, gain), family)
    assert found == pytest.approx(gain, abs=0.02)
    assert misfit < 0.1 * PS and not skipped


def test_fit_reads_the_gain_over_the_transistor_cycles_only():
    family = lambda value: third_order_response("phase", value)
    found, _, _ = agreement.fit_gain(third_order_response("phase", 0.7, cycles=10), family)
    assert found == pytest.approx(0.7, abs=0.02)


def failing_below(limit):
    """The third-order family whose ratio step fails below a gain, as the model's does when its logic
    leaves lock."""
    def family(value):
        if value < limit:
            raise AgreementError("the logic left its lock")
        return third_order_response("ratio", value)
    return family


def test_fit_skips_gains_whose_response_fails():
    found, _, skipped = agreement.fit_gain(third_order_response("ratio", 1.3), failing_below(0.55))
    assert found == pytest.approx(1.3, abs=0.02)
    assert skipped and max(skipped) < 0.55


def test_fit_beside_a_failed_gain_fails():
    with pytest.raises(AgreementError, match="beside"):
        agreement.fit_gain(third_order_response("ratio", 0.7), failing_below(0.66))


@pytest.mark.parametrize("transistor, family", [
    (None, lambda value: third_order_response("phase", value)),
    ([40 * PS, float("nan"), 0.0], lambda value: third_order_response("phase", value)),
    ([0.0, 0.0, 0.0], lambda value: third_order_response("phase", value)),
    (third_order_response("phase", 0.7), lambda value: None),
    (third_order_response("phase", 0.7), lambda value: ["x"] * 60),
    (third_order_response("phase", 0.7), lambda value: third_order_response("phase", value, cycles=30)),
    (third_order_response("phase", 5.0), lambda value: third_order_response("phase", value)),
])
def test_bad_gain_fits_fail(transistor, family):
    with pytest.raises(AgreementError):
        agreement.fit_gain(transistor, family)


def test_scaled_parameter_file_scales_the_pump_and_detector_only(tmp_path):
    source = CASES / "params_tt.txt"
    path = agreement.scaled_params(source, 2.0, tmp_path / "scaled.txt")
    lines = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines() if line.strip()}
    original = {line.split()[0]: line.split()[1:] for line in source.read_text().splitlines() if line.strip()}
    for key in ("icp_code", "pfd_charge_code0", "pfd_charge_code32", "pfd_charge_code63"):
        assert np.allclose(np.array(lines[key], float), 2 * np.array(original[key], float))
    for key in ("pfd_phase", "osc_band", "taps", "filter"):
        assert lines[key] == original[key]


@pytest.mark.parametrize("text", [
    "corner tt\nicp_code 1e-5 2e-5\n",
    "corner tt\npfd_charge 1e-16\n",
    "corner tt\nicp_code 1e-5 x\npfd_charge 1e-16\n",
    "corner tt\nicp_code\npfd_charge 1e-16\n",
])
def test_scaled_parameter_file_needs_both_lines_in_numbers(tmp_path, text):
    source = tmp_path / "params.txt"
    source.write_text(text)
    with pytest.raises(AgreementError):
        agreement.scaled_params(source, 2.0, tmp_path / "scaled.txt")
    with pytest.raises(AgreementError):
        agreement.scaled_params(CASES / "params_tt.txt", 0.0, tmp_path / "scaled.txt")


def test_model_family_at_unit_gain_is_the_model(tmp_path):
    family = agreement.model_family(CASES / "params_tt.txt", "phase", 20, *PICK, tmp_path)
    model = agreement.model_response(CASES / "params_tt.txt", "phase", 20, *PICK)
    assert np.allclose(family(1.0), model, atol=0.01 * PS)
    faster = family(1.5)
    assert abs(faster[3]) < abs(model[3])
    assert (tmp_path / "model_phase_gain1.50000.log").is_file()
