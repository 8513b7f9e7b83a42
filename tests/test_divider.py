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


# EDGES

VDD = 0.7


def pulses(shapes, period=1e-9, step=0.5e-12):
    """One pulse a period, each (rise, fall) of its own, 0 to 100% linear, high for 300 ps at half supply."""
    time = np.arange(0, period * len(shapes), step)
    signal = np.zeros_like(time)
    for index, (rise, fall) in enumerate(shapes):
        begin = index * period + 200e-12
        end = begin + 300e-12 + (rise + fall) / 2
        up = np.clip((time - begin) / rise, 0, 1)
        down = np.clip((time - end) / fall, 0, 1)
        signal = np.maximum(signal, VDD * np.minimum(up, 1 - down) * (time < end + fall))
    return time, signal


def test_transition_times_known_answer():
    time, signal = pulses([(30e-12, 50e-12)] * 3)
    rise, fall = divider.transition_times(time, signal, VDD, 0)
    assert rise == pytest.approx(18e-12, abs=0.2e-12)
    assert fall == pytest.approx(30e-12, abs=0.2e-12)


@pytest.mark.parametrize("shapes", [[(20e-12, 60e-12), (40e-12, 30e-12)], [(40e-12, 30e-12), (20e-12, 60e-12)]])
def test_transition_times_pick_the_slowest_in_either_order(shapes):
    time, signal = pulses(shapes)
    rise, fall = divider.transition_times(time, signal, VDD, 0)
    assert rise == pytest.approx(24e-12, abs=0.2e-12)
    assert fall == pytest.approx(36e-12, abs=0.2e-12)


def test_transition_times_read_after_start():
    time, signal = pulses([(60e-12, 60e-12), (20e-12, 20e-12)])
    rise, fall = divider.transition_times(time, signal, VDD, 0.65e-9)
    assert rise == pytest.approx(12e-12, abs=0.2e-12) and fall == pytest.approx(12e-12, abs=0.2e-12)


def test_transition_times_without_a_whole_edge_fail():
    time, signal = pulses([(30e-12, 30e-12)])
    with pytest.raises(measure.MeasureError):
        divider.transition_times(time, signal, VDD, 0.9e-9)
    with pytest.raises(measure.MeasureError):
        divider.transition_times(time, 0.4 * signal, VDD, 0)
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError):
        divider.transition_times(time, signal, VDD, 0)


def test_pin_delay_known_answer_and_longest():
    edges = np.array([1e-9, 2e-9, 3e-9])
    assert divider.pin_delay(edges, edges + 25e-12, 0) == pytest.approx(25e-12)
    assert divider.pin_delay(edges, edges + [20e-12, 35e-12, 25e-12], 0) == pytest.approx(35e-12)
    assert divider.pin_delay(edges, edges + [35e-12, 20e-12, 25e-12], 0) == pytest.approx(35e-12)
    assert divider.pin_delay(edges, edges + [35e-12, 20e-12, 25e-12], 1.5e-9) == pytest.approx(25e-12)


def test_pin_delay_without_a_pin_edge_fails():
    edges = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        divider.pin_delay(edges, edges[:2] + 25e-12, 0)
    with pytest.raises(measure.MeasureError):
        divider.pin_delay(edges, edges + 25e-12, 4e-9)
    with pytest.raises(measure.MeasureError):
        divider.pin_delay(edges[::-1], edges + 25e-12, 0)


def write_edges(path, columns):
    time, divider_wave = pulses([(30e-12, 50e-12)] * 6)
    waves = {"time": time, "v(tap)": divider_wave, "v(div)": divider_wave,
             "v(clk_div)": np.interp(time - 40e-12, time, divider_wave)}
    lines = [" ".join(columns)] + [" ".join(f"{waves[name][k]:.12e}" for name in columns) for k in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_measure_edges_known_answer(tmp_path):
    found = divider.measure_edges(write_edges(tmp_path / "ratio_20", ["time", "v(tap)", "v(div)", "v(clk_div)"]),
                                  VDD, 4)
    assert found["div"] == (pytest.approx(18e-12, abs=0.2e-12), pytest.approx(30e-12, abs=0.2e-12))
    assert found["clk_div"] == (pytest.approx(18e-12, abs=0.2e-12), pytest.approx(30e-12, abs=0.2e-12))
    assert found["delay"] == pytest.approx(40e-12, abs=0.2e-12)


def test_measure_edges_needs_the_pin_and_enough_edges(tmp_path):
    with pytest.raises(measure.MeasureError):
        divider.measure_edges(write_edges(tmp_path / "old", ["time", "v(tap)", "v(div)"]), VDD, 4)
    with pytest.raises(measure.MeasureError):
        divider.measure_edges(write_edges(tmp_path / "ratio_20", ["time", "v(tap)", "v(div)", "v(clk_div)"]),
                              VDD, 7)
