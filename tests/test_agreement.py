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

PICK = (7, 28, 2)    # band, icp_code and tap of the calibration's sweep at ratio 20 with the tt table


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
    response = agreement.model_response(CASES / "params_tt.txt", "phase", np.int64(5), 7, np.int64(25), 2)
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
