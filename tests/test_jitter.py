import numpy as np
import pytest

from benches import jitter as bench
from model.measure import MeasureError

VDD = 0.7
FREQUENCY = 5e9
RIPPLE_HZ = 200e6
KVCO = -12e9
START = bench.SETTLE_CYCLES / FREQUENCY


def clock(sensitivity=0.5, ripple=7e-3, follow=0.9, step=0.5e-12):
    """A sine clock whose frequency follows the rail with a known (df/f)/(dV/V), and a vctrl that carries a
    known share of the rail plus a ripple at the clock's own rate."""
    stop = (bench.SETTLE_CYCLES + bench.MEASURE_CYCLES + 3) / FREQUENCY
    time = np.arange(0, stop, step)
    rail = VDD + ripple * np.sin(2 * np.pi * RIPPLE_HZ * time)
    frequency = FREQUENCY * (1 + sensitivity * (rail - VDD) / VDD)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    output = VDD / 2 * (1 + np.sin(phase))
    vctrl = 0.38 + follow * (rail - VDD) + 5e-3 * np.sin(phase)
    return {"time": time, "v(load)": output, "v(tap)": output, "v(vctrl)": vctrl, "v(vdd_osc)": rail}


def test_known_sensitivity_and_jitter():
    found = bench.figures(clock(), VDD, START, KVCO)
    assert found["supply_sensitivity"] == pytest.approx(0.5, rel=0.03)
    assert found["frequency_ghz"] == pytest.approx(5.0, rel=1e-3)
    # each period moves by sensitivity x ripple / vdd either way of 200 ps
    assert found["period_pp_ps"] == pytest.approx(2 * 0.5 * 7e-3 / VDD * 200, rel=0.05)
    assert found["duty_pct"] == pytest.approx(50, abs=0.5)
    assert found["cycles"] == bench.MEASURE_CYCLES


def test_share_of_the_rail_on_vctrl_and_ring_alone():
    found = bench.figures(clock(), VDD, START, KVCO)
    assert found["vctrl_follow"] == pytest.approx(0.9, rel=0.02)
    ring = 0.5 - 0.9 * KVCO * VDD / FREQUENCY
    assert found["ring_supply_sensitivity"] == pytest.approx(ring, rel=0.03)


def test_factor_of_two_in_ripple_doubles_the_jitter():
    single = bench.figures(clock(ripple=7e-3), VDD, START, KVCO)
    double = bench.figures(clock(ripple=14e-3), VDD, START, KVCO)
    assert double["period_pp_ps"] == pytest.approx(2 * single["period_pp_ps"], rel=0.05)
    assert double["supply_sensitivity"] == pytest.approx(single["supply_sensitivity"], rel=0.03)


def test_signs_are_kept():
    found = bench.figures(clock(sensitivity=-0.4, follow=-0.5), VDD, START, KVCO)
    assert found["supply_sensitivity"] == pytest.approx(-0.4, rel=0.03)
    assert found["vctrl_follow"] == pytest.approx(-0.5, rel=0.02)
    assert found["ring_supply_sensitivity"] == pytest.approx(-0.4 + 0.5 * KVCO * VDD / FREQUENCY, rel=0.03)


def test_rejects_a_still_rail():
    wave = clock(ripple=0.0)
    with pytest.raises(MeasureError):
        bench.figures(wave, VDD, START, KVCO)


@pytest.mark.parametrize("missing", ["v(vctrl)", "v(vdd_osc)", "v(tap)", "v(load)"])
def test_rejects_a_missing_column(missing):
    wave = clock()
    del wave[missing]
    with pytest.raises(MeasureError):
        bench.figures(wave, VDD, START, KVCO)


def test_rejects_a_short_record():
    wave = {name: values[: len(values) // 2] for name, values in clock().items()}
    with pytest.raises(MeasureError):
        bench.figures(wave, VDD, START, KVCO)
