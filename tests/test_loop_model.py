import pytest

from benches import loop_model
from model import measure

PS = 1e-12


def lock_row(name, code, vctrl, lock_phase=-70 * PS, order=(20, 0)):
    return {"name": name, "ratio": order[0], "band": 8, "icp_code": code, "tap": 2, "vctrl": vctrl, "vdd": None,
            "lock_phase": lock_phase, "order": order}


@pytest.fixture
def fake_decks(monkeypatch, tmp_path):
    """Lock points by (code, vctrl) in place of the transistor decks."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = {}

    def state_lock_point(folder, code, vctrl, tap, guess):
        lock = found[(code, vctrl)]
        if isinstance(lock, Exception):
            raise lock
        return lock, [lock - 10 * PS, lock + 10 * PS], [1e-16, -1e-16]

    monkeypatch.setattr(loop_model.pfd_bench, "state_lock_point", state_lock_point)
    return found


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_the_largest_static_phase_error_over_the_front_in_both_orders(fake_decks, capsys):
    fake_decks.update({(6, 0.33): -79.0 * PS, (10, 0.37): -85.9 * PS, (16, 0.374): -80.7 * PS})
    rows = [lock_row("a", 6, 0.33), lock_row("b", 10, 0.37), lock_row("c", 16, 0.374), lock_row("d", 12, 0.35)]
    for ordered in (rows, rows[::-1]):
        loop_model.static_phase_error(ordered)
        shown = figures(capsys.readouterr().out)
        assert shown["static_phase_error_states_ps"] == pytest.approx(85.9)
        assert shown["static_phase_error_states_judged"] == 3


def test_a_lock_point_of_either_sign_counts_by_its_size(fake_decks, capsys):
    fake_decks.update({(6, 0.33): 40.0 * PS, (10, 0.37): -35.0 * PS})
    loop_model.static_phase_error([lock_row("a", 6, 0.33), lock_row("b", 10, 0.37)])
    assert figures(capsys.readouterr().out)["static_phase_error_states_ps"] == pytest.approx(40.0)


def test_a_state_without_a_lock_point_fails_the_figure(fake_decks, capsys):
    fake_decks.update({(6, 0.33): -79.0 * PS, (10, 0.37): measure.MeasureError("the charge keeps one sign")})
    with pytest.raises(measure.MeasureError):
        loop_model.static_phase_error([lock_row("a", 6, 0.33), lock_row("b", 10, 0.37)])
    assert "static_phase_error_states_ps" not in capsys.readouterr().out
