import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


divider = bench()
CLOCK = 100e-12


def divided(counts, delay=30e-12):
    """Clock edges every CLOCK and a divider edge delay after every count-th clock edge in turn."""
    total = sum(counts) + 5
    clock = CLOCK * np.arange(1, total + 1)
    index = np.cumsum(counts)
    return clock, clock[index - 1] + delay


# COUNTING

def test_count_known_answer():
    clock, edges = divided([15, 12, 20, 20, 20, 20, 20])
    assert divider.count_ratio(clock, edges, 20, 4, 2) == (20, pytest.approx(30e-12))


def test_count_sees_a_wrong_period():
    clock, edges = divided([15, 12, 20, 20, 20, 19, 20])
    assert divider.count_ratio(clock, edges, 20, 4, 2)[0] == 19


@pytest.mark.parametrize("counts, worst", [([20, 20, 20, 20, 18, 21], 18), ([20, 20, 20, 20, 21, 18], 18),
                                           ([20, 20, 20, 20, 21, 19], 21), ([20, 20, 20, 20, 19, 21], 19)])
def test_count_picks_the_farthest_in_either_order(counts, worst):
    clock, edges = divided(counts + [20])
    assert divider.count_ratio(clock, edges, 20, 4, 2)[0] == worst


def test_count_reads_after_the_settling_periods():
    clock, edges = divided([15, 12, 20, 20, 20, 20, 20])
    assert divider.count_ratio(clock, edges, 20, 1, 2)[0] == 12


def test_missing_divider_edges_count_zero():
    clock, edges = divided([20, 20, 20])
    assert divider.count_ratio(clock, edges[:3], 20, 4, 2) == (0, None)


def test_unordered_edges_fail():
    clock, edges = divided([20] * 7)
    with pytest.raises(measure.MeasureError):
        divider.count_ratio(clock, edges[::-1], 20, 4, 2)


# CLOCK AND FILES

def write_clock(path, period, cycles=12, steps=50):
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    tap = 0.35 * (1 - np.cos(2 * np.pi * time / period))
    lines = ["time v(tap)"] + [f"{t:.12e} {v:.9e}" for t, v in zip(time, tap)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_clock_period_known_answer(tmp_path):
    assert divider.clock_period(write_clock(tmp_path / "clock", 126e-12), 0.35) == pytest.approx(126e-12, rel=1e-6)


def test_short_or_garbled_clock_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        divider.clock_period(write_clock(tmp_path / "clock", 126e-12, cycles=6), 0.35)
    path = write_clock(tmp_path / "garbled", 126e-12)
    path.write_text(path.read_text().replace("e-", "e+-", 3))
    with pytest.raises(measure.MeasureError):
        divider.clock_period(path, 0.35)
    with pytest.raises(measure.MeasureError):
        divider.clock_period(tmp_path / "absent", 0.35)


# DECKS

def test_groups_balance_the_run_length():
    found = divider.groups(list(range(10, 21)), 3)
    assert sorted(ratio for group in found for ratio in group) == list(range(10, 21))
    assert max(map(sum, found)) - min(map(sum, found)) <= 10


def test_ratio_bits():
    assert divider.ratio_bits(20) == {"bit0": 0, "bit1": 0, "bit2": 1, "bit3": 0, "bit4": 1}
    assert divider.ratio_bits(11) == {"bit0": 1, "bit1": 1, "bit2": 0, "bit3": 1, "bit4": 0}


def test_circuit_leaves_out_the_title_and_the_full_sweep():
    text = divider.circuit()
    assert "Xdiv " in text and ".control" not in text and "foreach" not in text
    assert not text.startswith("divider:")


def test_circuit_without_control_line_fails(monkeypatch, tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text("divider: title\nXdiv vdd 0 tap r0 r1 r2 r3 r4 div divider\n")
    monkeypatch.setattr(divider, "CIRCUIT", path)
    with pytest.raises(divider.spice.SimulationError):
        divider.circuit()
