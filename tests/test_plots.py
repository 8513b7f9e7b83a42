import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import loop as loop_bench, plots
from benches.plots import PlotError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
PERIOD = loop_bench.REFERENCE_PERIOD
RAMP = 10 * PS
VDD = 0.7


def square(rises, stop):
    """Corner times and levels of a 0/VDD clock whose rising edges cross VDD/2 at rises, high for half a period."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        for edge, before, after in ((rise, 0.0, VDD), (rise + PERIOD / 2, VDD, 0.0)):
            times += [edge - RAMP / 2, edge + RAMP / 2]
            levels += [before, after]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def write_settling(path, errors, first=loop_bench.RELEASE + PERIOD / 2):
    """A settling record whose divider edge lags the reference edge by errors[k] in cycle k after release."""
    ref_rises = [first + k * PERIOD for k in range(len(errors))]
    stop = ref_rises[-1] + PERIOD
    ref_t, ref_v = square([first - PERIOD] + ref_rises, stop)
    div_t, div_v = square([first - PERIOD] + [rise + error for rise, error in zip(ref_rises, errors)], stop)
    time = np.unique(np.round(np.concatenate([ref_t, div_t, np.linspace(0, stop, 200)]) * 1e15)) / 1e15
    vctrl = 0.3 + 0.01 * np.sin(time / PERIOD)
    columns = [time, np.interp(time, ref_t, ref_v), np.interp(time, div_t, div_v), vctrl]
    lines = [" time v(ref) v(div) v(vctrl)"] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# TUNING CURVES

def test_read_tuning_sorts_and_scales():
    curves = plots.read_tuning(CASES / "study_vco_full.csv")
    assert sorted(curves) == list(range(1, 9))
    vctrl, frequency = curves[1]
    assert list(vctrl) == [0.25, 0.375, 0.5]
    assert frequency == pytest.approx([0.63, 0.6075, 0.585])


@pytest.mark.parametrize("case, message", [("study_vco_full_short.csv", "bands"),
                                           ("study_vco_full_garbled.csv", "not numeric"),
                                           ("study_vco_full_absent.csv", "missing")])
def test_bad_tuning_table_fails(case, message):
    with pytest.raises(PlotError, match=message):
        plots.read_tuning(CASES / case)


def test_tuning_plot_from_run_folders(tmp_path):
    for corner in ("tt", "ss_hot"):
        place = tmp_path / corner / "spec" / "vco_full" / corner
        place.mkdir(parents=True)
        shutil.copy(CASES / "study_vco_full.csv", place / "vco_full.csv")
    out = tmp_path / "tuning.png"
    plots.tuning_plot([tmp_path / "tt", tmp_path / "ss_hot"], out)
    assert 0 < out.stat().st_size < 100_000


def test_tuning_plot_from_one_sign_off_folder(tmp_path):
    for corner in ("tt", "ss_hot", "ff_cold"):
        place = tmp_path / "spec" / "vco" / corner
        place.mkdir(parents=True)
        shutil.copy(CASES / "study_vco_full.csv", place / "vco_points.csv")
    assert [table.parent.name for _, table in plots.tuning_tables([tmp_path])] == ["ff_cold", "ss_hot", "tt"]
    out = tmp_path / "tuning.png"
    plots.tuning_plot([tmp_path], out)
    assert 0 < out.stat().st_size < 100_000


def test_tuning_plot_without_table_fails(tmp_path):
    with pytest.raises(PlotError, match="no vco_full.csv or vco_points.csv"):
        plots.tuning_plot([tmp_path], tmp_path / "tuning.png")


# LOCK TRANSIENT

def test_lock_transient_phase_errors(tmp_path):
    errors = [300 * PS, -120 * PS, 40 * PS, 0.0, 15 * PS]
    path = tmp_path / "settling_10ps.dat"
    write_settling(path, errors)
    found, time, vctrl = plots.lock_transient(path)
    assert found == pytest.approx(errors, abs=0.01 * PS)
    assert len(time) == len(vctrl)


def test_lock_transient_ignores_cycles_before_release(tmp_path):
    path = tmp_path / "settling_10ps.dat"
    write_settling(path, [50 * PS, 60 * PS], first=loop_bench.RELEASE - PERIOD / 2)
    found, _, _ = plots.lock_transient(path)
    assert found == pytest.approx([60 * PS], abs=0.01 * PS)


def test_lock_transient_needs_columns(tmp_path):
    path = tmp_path / "settling_10ps.dat"
    path.write_text(" time v(ref) v(vctrl)\n0 0 0.3\n1e-9 0.7 0.3\n")
    with pytest.raises(PlotError, match="v\\(div\\)"):
        plots.lock_transient(path)


def test_settling_record_takes_shortest_step(tmp_path):
    place = tmp_path / "spec" / "loop" / "tt"
    names = [f"settling_{step * 1e12:.0f}ps.dat" for step in loop_bench.SETTLING_STEPS]
    for name in names:
        write_settling(place / name, [0.0, 0.0])
    shortest = names[int(np.argmin(loop_bench.SETTLING_STEPS))]
    assert plots.settling_record(tmp_path, "tt") == place / shortest
    with pytest.raises(PlotError, match="no settling record"):
        plots.settling_record(tmp_path, "ss_hot")


def test_envelope():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([1.0, 5.0, -2.0, 3.0, 0.0, 4.0])
    centres, low, high = plots.envelope(time, value, bins=2)
    assert centres == pytest.approx([1.25, 3.75])
    assert list(low) == [-2.0, 0.0]
    assert list(high) == [5.0, 4.0]


def test_lock_plot(tmp_path):
    write_settling(tmp_path / "spec" / "loop" / "tt" / "settling_10ps.dat", [100 * PS, 50 * PS, 10 * PS])
    out = tmp_path / "lock.png"
    plots.lock_plot(tmp_path, "tt", out)
    assert 0 < out.stat().st_size < 100_000
