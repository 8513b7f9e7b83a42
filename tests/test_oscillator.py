import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from benches import ring as ring_decks
from model import measure, oscillator


def rows_of(band, voltages, frequencies):
    return [{"band": band, "vctrl": v, "frequency": f} for v, f in zip(voltages, frequencies)]


# COVERAGE

def test_junction_margin_known_answer():
    # The two margins meet at 3.05 GHz, 0.15 GHz from either edge.
    ranges = {1: (2.0e9, 3.2e9), 2: (2.9e9, 5.5e9)}
    result = oscillator.coverage(ranges, 2.5e9, 5.0e9, points=5001)
    assert result["margin"] == pytest.approx(0.15 / 3.05, abs=2e-4)
    assert result["worst_frequency"] == pytest.approx(3.05e9, rel=1e-3)
    assert result["junctions"][1] == pytest.approx(0.15 / 3.05, abs=1e-4)
    assert (result["lowest_band"], result["highest_band"]) == (1, 2)


def test_coverage_same_in_either_order():
    forward = {1: (2.0e9, 3.2e9), 2: (2.9e9, 5.5e9)}
    backward = {2: (2.9e9, 5.5e9), 1: (2.0e9, 3.2e9)}
    assert oscillator.coverage(forward, 2.5e9, 5.0e9) == oscillator.coverage(backward, 2.5e9, 5.0e9)


def test_gap_gives_negative_margin():
    ranges = {1: (2.0e9, 3.0e9), 2: (3.3e9, 5.5e9)}
    result = oscillator.coverage(ranges, 2.5e9, 5.0e9)
    assert result["margin"] < 0
    assert result["junctions"][1] < 0


def test_best_band_picks_the_larger_margin():
    ranges = {6: (3.28e9, 6.40e9), 7: (3.85e9, 7.27e9)}
    assert oscillator.best_band(ranges, 5.0e9)[0] == 6
    assert oscillator.best_band(ranges, 5.6e9)[0] == 7


def test_missing_middle_band_fails():
    # Band 1 holds 2.5 GHz and band 3 holds 5.0 GHz, so band 2 is needed for the junctions.
    with pytest.raises(oscillator.OscillatorError):
        oscillator.coverage({1: (2.0e9, 3.2e9), 3: (2.9e9, 5.5e9)}, 2.5e9, 5.0e9)


def test_no_ranges_fail():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.coverage({}, 2.5e9, 5.0e9)


# FITS

def test_vctrl_for_inverts_a_line():
    voltages = [0.25 + 0.03125 * k for k in range(9)]
    rows = rows_of(8, voltages, [8e9 - 12e9 * (v - 0.25) for v in voltages])
    assert oscillator.vctrl_for(rows, 8, 5.0e9) == pytest.approx(0.5, abs=1e-5)
    assert oscillator.kvco(rows, 8, 0.4) == pytest.approx(-12e9, rel=1e-6)


def test_vctrl_for_outside_range_fails():
    rows = rows_of(8, [0.25, 0.5], [8e9, 5e9])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.vctrl_for(rows, 8, 9e9)


def test_band_range_and_single_point_band():
    rows = rows_of(3, [0.5, 0.25, 0.375], [2.0e9, 3.4e9, 2.6e9])
    assert oscillator.band_range(rows, 3) == (2.0e9, 3.4e9)
    assert oscillator.band_range(rows, 3, high=0.4) == (2.6e9, 3.4e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_curve(rows_of(4, [0.25], [3e9]), 4)


# POINT MEASUREMENT

VDD = 0.7


def write_wave(path, periods, current=1e-3, steps=50):
    """A ring tap of the given periods in turn, as wrdata writes it, drawing a constant current."""
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    time = np.concatenate([np.linspace(start, stop, steps, endpoint=False) for start, stop in zip(edges[:-1], edges[1:])])
    time = np.append(time, edges[-1])
    phase = np.interp(time, edges, np.arange(len(edges)))
    tap = VDD / 2 * (1 - np.cos(2 * np.pi * phase))
    lines = ["time v(tap) i(vosc) v(xvco.n1)"]
    lines += [f"{t:.12e} {v:.9e} {-current:.9e} {VDD - v:.9e}" for t, v in zip(time, tap)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_point_known_answer(tmp_path):
    # Edges sit a quarter of a cycle after each phase step, so the measured window holds whole periods.
    path = write_wave(tmp_path / "point", [200e-12] * 30, current=2e-3)
    row = ring_decks.measure_point(path, 8, 0.3, VDD, 4, 10)
    assert row["frequency"] == pytest.approx(5e9, rel=1e-6)
    assert row["current"] == pytest.approx(2e-3, rel=1e-6)
    assert row["power"] == pytest.approx(1.4e-3, rel=1e-6)
    assert row["ring_swing"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("drift", [+1, -1])
def test_short_settling_catches_drift_either_way(tmp_path, drift):
    # A 0.2% drift over the measured cycles passes the usual check and fails the short-settling one.
    periods = [200e-12 * (1 + drift * 2e-4 * k) for k in range(30)]
    path = write_wave(tmp_path / "point", periods)
    ring_decks.measure_point(path, 8, 0.3, VDD, 4, 10)
    with pytest.raises(oscillator.OscillatorError):
        ring_decks.measure_point(path, 8, 0.3, VDD, 4, 10, ring_decks.SHORT_SETTLED_TOLERANCE)


def test_point_with_too_few_edges_fails(tmp_path):
    path = write_wave(tmp_path / "point", [200e-12] * 12)
    with pytest.raises(oscillator.OscillatorError):
        ring_decks.measure_point(path, 8, 0.3, VDD, 4, 10)


def test_missing_or_garbled_point_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        ring_decks.measure_point(tmp_path / "absent", 8, 0.3, VDD, 4, 10)
    path = write_wave(tmp_path / "point", [200e-12] * 30)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        ring_decks.measure_point(path, 8, 0.3, VDD, 4, 10)


# SWEEP

def test_chunks_deal_in_turn():
    assert ring_decks.chunks([1, 2, 3, 4, 5, 6, 7], 3) == [[1, 4, 7], [2, 5], [3, 6]]
    assert ring_decks.chunks([1, 2], 3) == [[1], [2]]


def fake_runs(monkeypatch, tmp_path, drifting):
    """spice.run stand-in that writes each point of a deck: a settled ring, or for the points in drifting one
    that still drifts by 0.2% over a short run and has settled by the full settling count."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    decks = []

    def run(name, title, body):
        decks.append(name)
        band = int(re.search(r"_b(\d)", name).group(1))
        prefix = re.search(r"wrdata (\S+)_\$point", body).group(1)
        points = re.search(r"^foreach point (.*)$", body, re.MULTILINE).group(1).split()
        for point in points:
            period = 1 / (0.6e9 * band * (1 - float(point)))
            drift = 2e-4 if (band, float(point)) in drifting and "_full" not in name else 0.0
            write_wave(tmp_path / f"{prefix}_{point}", [period * (1 + drift * k) for k in range(40)])
        return ""

    monkeypatch.setattr(ring_decks.spice, "run", run)
    return decks


def test_sweep_reruns_only_unsettled_points(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, {(2, 0.4)})
    rows = ring_decks.sweep({2: [0.3, 0.4, 0.5], 7: [0.3]})
    assert [(row["band"], row["vctrl"]) for row in rows] == [(2, 0.3), (2, 0.4), (2, 0.5), (7, 0.3)]
    assert rows[1]["frequency"] == pytest.approx(0.6e9 * 2 * 0.6, rel=1e-6)
    assert [name for name in decks if "_full" in name] == ["osc_b2_full"]


def test_frequency_table_splits_one_band_into_decks(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, set())
    rows = ring_decks.frequency_table([8], [0.25 + 0.03125 * k for k in range(9)])
    assert len(rows) == 9
    assert sorted(decks) == ["osc_b8_1", "osc_b8_2", "osc_b8_3"]


def test_sweep_without_voltages_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, set())
    with pytest.raises(oscillator.OscillatorError):
        ring_decks.sweep({3: []})
    with pytest.raises(oscillator.OscillatorError):
        ring_decks.sweep({9: [0.3]})


# BANDS OUTSIDE THE RANGE

def vco_bench():
    spec = importlib.util.spec_from_file_location("vco_bench", Path(__file__).resolve().parents[1] / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_outside_band_known_answers():
    bench = vco_bench()
    assert bench.outside(rows_of(1, [0.25, 0.375, 0.5], [2.4e9, 1.6e9, 1.1e9]), 1)
    assert not bench.outside(rows_of(1, [0.25, 0.375, 0.5], [2.6e9, 1.6e9, 1.1e9]), 1)
    assert not bench.outside(rows_of(1, [0.25, 0.375, 0.5], [1.1e9, 1.6e9, 2.4e9]), 1)
    assert not bench.outside(rows_of(1, [0.25, 0.375, 0.5], [2.4e9, 2.45e9, 1.1e9]), 1)


def test_failed_short_deck_reruns_its_points(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, set())
    written = ring_decks.spice.run

    def run(name, title, body):
        if name.startswith("osc_b3") and "_full" not in name:
            raise ring_decks.spice.SimulationError(f"{name}.sp: timestep too small")
        return written(name, title, body)

    monkeypatch.setattr(ring_decks.spice, "run", run)
    rows = ring_decks.sweep({3: [0.3, 0.4], 6: [0.3, 0.4]})
    assert len(rows) == 4
    assert [name for name in decks if "_full" in name] == ["osc_b3_full"]


def test_failed_full_deck_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, set())

    def run(name, title, body):
        raise ring_decks.spice.SimulationError(f"{name}.sp: timestep too small")

    monkeypatch.setattr(ring_decks.spice, "run", run)
    with pytest.raises(ring_decks.spice.SimulationError):
        ring_decks.sweep({3: [0.3, 0.4]}, quick=False)


def test_run_lengths():
    assert ring_decks.run_periods(4, 10, True) == 19
    assert ring_decks.run_periods(12, 10, False) == 32


# RING NETLIST

RING_NETLIST = Path(__file__).resolve().parents[1] / "spice" / "vco.sp"


def subckt_lines(text, name):
    """The device lines of one .subckt block, comments left out."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
        elif words[0].lower() == ".ends":
            if inside:
                return found
        elif inside:
            found.append(line)
    raise ValueError(f"no complete .subckt {name}")


def test_ring_instances_eight_slices_in_band_order():
    instances = [line.split() for line in subckt_lines(RING_NETLIST.read_text(), "vco") if line[0] in "xX"]
    assert [words[-1] for words in instances] == ["vco_slice"] * 8
    assert [words[6] for words in instances] == [f"band_en{bit}" for bit in range(8)]
    assert not any(word.lower().startswith("m=") for words in instances for word in words)


def test_slice_devices_carry_junctions_and_reasons():
    devices = [line for line in subckt_lines(RING_NETLIST.read_text(), "vco_slice") if line[0] in "nN"]
    assert len(devices) == 14
    for line in devices:
        fins = re.search(r"nfin=(\d+)", line).group(1)
        for key, rule in (("asej", "jarea"), ("adej", "jarea"), ("psej", "jperim"), ("pdej", "jperim")):
            assert f"{key}={{{rule}({fins})}}" in line
        assert line.split(";", 1)[1].strip()


def test_missing_or_open_block_fails():
    with pytest.raises(ValueError):
        subckt_lines(RING_NETLIST.read_text(), "nokit")
    with pytest.raises(ValueError):
        subckt_lines(".subckt vco_slice a b\nN1 a b b b nmos_lvt l=20n nfin=2\n", "vco_slice")
