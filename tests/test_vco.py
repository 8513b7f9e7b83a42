from pathlib import Path

import numpy as np
import pytest

from benches import vco as bench
from model.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
FREQUENCY = 5e9
STEP = 0.5e-12


def record(mean, periods=26, transient=0.0, decay=100e-12, frequency=FREQUENCY):
    """A tap at the ring's rate and a meter current with a known mean, a ripple at the ring's rate and at three
    times it (the three tuners), and an optional start transient."""
    times = np.arange(0, periods / frequency, STEP)
    phase = 2 * np.pi * frequency * times
    tap = VDD / 2 * (1 + np.sin(phase))
    current = mean + 20e-6 * np.sin(phase + 0.7) + 6e-6 * np.sin(3 * phase + 1.9)
    current = current + transient * np.exp(-times / decay)
    return times, tap, current


def edges_of(times, tap):
    return bench.measure.crossings(times, tap, VDD / 2, "rise")


def write_record(path, times, tap, current):
    lines = [" time v(tap) i(vmeter)"] + [f" {t:.12e} {v:.8e} {i:.8e}" for t, v, i in zip(times, tap, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


# PERIOD MEAN

@pytest.mark.parametrize("mean", [2e-9, -2e-9, 7e-9])
def test_period_mean_known_answer(mean):
    times, tap, current = record(mean)
    assert bench.period_mean(times, current, edges_of(times, tap)) == pytest.approx(mean, rel=0.01)


def test_period_mean_tells_twice_and_the_sign():
    times, tap, current = record(2e-9)
    found = bench.period_mean(times, current, edges_of(times, tap))
    assert found != pytest.approx(4e-9, rel=0.25)
    assert found != pytest.approx(-2e-9, rel=0.25)


def test_period_mean_skips_a_settled_start():
    times, tap, current = record(2e-9, transient=1e-3, decay=50e-12)
    assert bench.period_mean(times, current, edges_of(times, tap)) == pytest.approx(2e-9, rel=0.01)


def test_period_mean_fails_while_still_settling():
    times, tap, current = record(2e-9, transient=1e-6, decay=2e-9)
    with pytest.raises(MeasureError, match="moves"):
        bench.period_mean(times, current, edges_of(times, tap))


def test_period_mean_fails_with_too_few_periods():
    times, tap, current = record(2e-9, periods=15)
    with pytest.raises(MeasureError, match="rising edges"):
        bench.period_mean(times, current, edges_of(times, tap))


def test_period_mean_fails_on_a_garbled_current():
    times, tap, current = record(2e-9)
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError):
        bench.period_mean(times, current, edges_of(times, tap))


# RUN RECORD

def test_tuner_current_from_a_written_record(tmp_path):
    path = write_record(tmp_path / "leak_5g.txt", *record(-3e-9))
    assert bench.tuner_current(path, VDD) == pytest.approx(-3e-9, rel=0.01)


@pytest.mark.parametrize("name", ["leak_garbled.txt", "leak_no_meter.txt", "leak_missing.txt", "wrdata_empty.txt"])
def test_tuner_current_fails_on_a_bad_record(name):
    with pytest.raises(MeasureError):
        bench.tuner_current(CASES / name, VDD)


# FIGURES

def test_lowest_pump_current_is_code_zero():
    assert bench.ICP_LOWEST == pytest.approx(6.94e-6, rel=1e-3)


def test_leakage_figures_known_answer():
    current = bench.ICP_LOWEST / 1000
    figures = bench.leakage_figures({"5g": current, "2g5": 0.0})
    assert figures["tuner_leakage_na"] == pytest.approx(current * 1e9, rel=1e-9)
    assert figures["tuner_leakage_shift_ps"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("currents", [{"5g": -3e-9, "2g5": 1e-9}, {"5g": 1e-9, "2g5": -3e-9}])
def test_leakage_figures_worst_in_both_orders(currents):
    figures = bench.leakage_figures(currents)
    assert figures["tuner_leakage_na"] == pytest.approx(3.0)
    assert figures["tuner_leakage_signed_na"] == pytest.approx(-3.0)
    assert figures["tuner_leakage_shift_ps"] == pytest.approx(3e-9 / bench.ICP_LOWEST * 4e-9 * 1e12)


def test_leakage_figures_fail_without_a_number():
    with pytest.raises(MeasureError):
        bench.leakage_figures({})
    with pytest.raises(MeasureError):
        bench.leakage_figures({"5g": float("nan"), "2g5": 1e-9})


# DECK

def test_leakage_deck_meters_vctrl_at_the_fine_step():
    text = bench.leakage_deck("leak_5g", 7, 0.4123, FREQUENCY)
    assert "Vctrl held 0 0.412300" in text
    assert "Vmeter held vctrl 0" in text
    assert "Vsrc_en6 src_en6 0 0" in text and "Vsrc_en7 src_en7 0 {vdd}" in text
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert float(tran[1]) <= 0.5e-12 and float(tran[4]) <= 0.5e-12
    needed = bench.LEAK_SETTLE_CYCLES + 2 * bench.LEAK_CYCLES + 1
    assert float(tran[2]) >= needed / FREQUENCY
    assert "wrdata leak_5g.txt v(tap) i(vmeter)" in text


# POWER AGAINST SLICES AND FREQUENCY

def tuning_rows(power):
    """Bands 3 to 8 falling from 1.1 GHz a slice to 0.55 GHz a slice over nine points, power from power(band, Hz)."""
    rows = []
    for band in range(3, 9):
        for fraction in np.linspace(1.0, 0.5, 9):
            frequency = 1.1e9 * band * fraction
            rows.append({"band": band, "vctrl": 0.25 + 0.5 * (1 - fraction), "frequency": frequency,
                         "power": power(band, frequency)})
    return rows


def test_power_follows_slices_alone():
    held, slice_exponent, frequency_exponents = bench.power_figures(tuning_rows(lambda band, hz: 0.2e-3 * band))
    assert sorted(held) == [4, 5, 6, 7]
    assert held[6] == pytest.approx(1.2e-3)
    assert slice_exponent == pytest.approx(1.0, abs=1e-9)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in frequency_exponents.values())


def test_power_follows_frequency_alone():
    held, slice_exponent, frequency_exponents = bench.power_figures(tuning_rows(lambda band, hz: 0.5e-12 * hz))
    assert all(power == pytest.approx(2e-3) for power in held.values())
    assert slice_exponent == pytest.approx(0.0, abs=1e-9)
    assert all(value == pytest.approx(1.0, abs=1e-9) for value in frequency_exponents.values())


def test_power_squared_with_slices_and_falling_with_frequency():
    held, slice_exponent, frequency_exponents = bench.power_figures(
        tuning_rows(lambda band, hz: 1e-4 * band ** 2 * (4e9 / hz) ** 0.5))
    assert slice_exponent == pytest.approx(2.0, abs=0.01)
    assert all(value == pytest.approx(-0.5, abs=1e-9) for value in frequency_exponents.values())


def test_power_at_interpolates_between_points():
    rows = [{"band": 5, "frequency": 3e9, "power": 1e-3}, {"band": 5, "frequency": 5e9, "power": 2e-3}]
    assert bench.power_at(rows, 5, 4.5e9) == pytest.approx(1.75e-3)


def test_power_fails_where_fewer_than_two_bands_hold_the_frequency():
    rows = tuning_rows(lambda band, hz: 0.2e-3 * band)
    with pytest.raises(bench.oscillator.OscillatorError, match="1 bands"):
        bench.power_figures(rows, frequency=8.6e9)
    with pytest.raises(bench.oscillator.OscillatorError):
        bench.power_at(rows, 3, 4e9)


def test_power_fails_on_a_garbled_power():
    rows = tuning_rows(lambda band, hz: 0.2e-3 * band)
    rows[40]["power"] = float("nan")
    with pytest.raises(bench.oscillator.OscillatorError, match="not a positive number"):
        bench.power_figures(rows)
