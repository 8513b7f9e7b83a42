from pathlib import Path

import pytest

from model import study
from model.study import StudyError

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "study_runs"


@pytest.fixture
def rows():
    return study.read_rows("study_config.toml", root=CASES)


def write_run(folder, lines, logs=None):
    (folder / "spec").mkdir(parents=True)
    table = ["row,where,value,unit,netlist", *lines]
    (folder / "spec" / "values.csv").write_text("".join(f"{line}\n" for line in table))
    for where, text in (logs or {}).items():
        log = study.run_log(folder, "jitter", where)
        log.parent.mkdir(parents=True)
        log.write_text(text)


def jitter_runs(root, sensitivity, skip=None):
    """Jitter runs at both scales, every corner and ripple, with period jitter equal to ripple times scale."""
    for scale in study.SCALES:
        for corner in study.CORNERS:
            lines, logs = [], {}
            for ripple in study.RIPPLES_MV:
                where = f"{corner} fout_ghz=5.0 ripple_mhz=200 ripple_mv={ripple:g}"
                jitter = ripple * scale / 2
                lines.append(f"period_jitter,{where},{jitter},ps,schematic")
                logs[where] = (f"# a log line\nperiod_pp_ps = {jitter}\nsupply_sensitivity = {sensitivity * scale}\n"
                               f"ring_supply_sensitivity = {2 * sensitivity * scale}\n")
                if (scale, corner, ripple) == skip:
                    logs[where] = f"period_pp_ps = {jitter}\n"
            write_run(root / "runs" / f"ws{scale}_jitter_{corner}", lines, logs)


# LIMITS

def test_rows_from_config_and_include(rows):
    assert set(rows) == {"pump_compliance", "pump_mismatch", "pfd_slope", "period_jitter"}
    assert rows["pump_mismatch"].bench == "pump"
    assert rows["pump_mismatch"].quantity == "mismatch_pct"
    assert rows["pfd_slope"].limits == "at least 75, at most 100"


def test_missing_config_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.read_rows("absent.toml", root=tmp_path)


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "loose"\nfigure = "pump.mismatch_pct"\n')
    with pytest.raises(StudyError, match="no limit"):
        study.read_rows("config.toml", root=tmp_path)


def test_margin_max_row(rows):
    row = rows["pump_mismatch"]
    assert row.margin(3.5) == pytest.approx(1.5)
    assert row.margin(6.0) == pytest.approx(-1.0)


def test_margin_min_row(rows):
    row = rows["pump_compliance"]
    assert row.margin(97.7) == pytest.approx(7.7)
    assert row.margin(85.0) == pytest.approx(-5.0)


def test_margin_two_sided_row_takes_nearer_limit(rows):
    row = rows["pfd_slope"]
    assert row.margin(80.0) == pytest.approx(5.0)
    assert row.margin(99.5) == pytest.approx(0.5)
    assert row.margin(70.0) == pytest.approx(-5.0)
    assert row.margin(101.0) == pytest.approx(-1.0)


# RUN FOLDERS

def test_read_values():
    values = study.read_values(RUNS / "runs" / "ws2_pump_ff_cold")
    assert [(value.row, value.where, value.value) for value in values] == [
        ("pump_mismatch", "ff_cold mismatch_seed=1 sigma_mv=20", 5.25), ("pump_compliance", "ff_cold", 89.5)]


@pytest.mark.parametrize("case, message", [("study_garbled", "not a number"), ("study_blank", "not a number"),
                                           ("study_header", "header"), ("study_empty", "no judged row"),
                                           ("study_absent", "missing")])
def test_bad_run_folder_fails(case, message):
    with pytest.raises(StudyError, match=message):
        study.read_values(CASES / case)


def test_nan_value_fails(tmp_path):
    write_run(tmp_path, ["pump_mismatch,tt,nan,%,schematic"])
    with pytest.raises(StudyError, match="finite"):
        study.read_values(tmp_path)


def test_row_missing_from_run_fails(tmp_path, rows):
    write_run(tmp_path, ["pump_mismatch,tt,3.5,%,schematic"])
    with pytest.raises(StudyError, match="no value for pump_compliance"):
        study.bench_values(tmp_path, "pump", rows)


def test_row_of_another_bench_fails(tmp_path, rows):
    write_run(tmp_path, ["pump_mismatch,tt,3.5,%,schematic", "pump_compliance,tt,96,%,schematic",
                         "pfd_slope,tt,90,%,schematic"])
    with pytest.raises(StudyError, match="belongs to the bench pfd"):
        study.bench_values(tmp_path, "pump", rows)


def test_printed_figure(tmp_path):
    where = "tt fout_ghz=5.0 ripple_mhz=200 ripple_mv=7"
    write_run(tmp_path, [], {where: "supply_sensitivity = 2.236\nsupply_sensitivity_x = 9\n"
                                    "tap_period_pp_ps = 9.5  # at the tap\n"})
    assert study.printed_figure(tmp_path, "jitter", where, "supply_sensitivity") == pytest.approx(2.236)
    assert study.printed_figure(tmp_path, "jitter", where, "tap_period_pp_ps") == pytest.approx(9.5)
    with pytest.raises(StudyError, match="0 times"):
        study.printed_figure(tmp_path, "jitter", where, "period_pp_ps")
    with pytest.raises(StudyError, match="missing"):
        study.printed_figure(tmp_path, "jitter", "tt ripple_mv=14", "supply_sensitivity")


def test_garbled_printed_figure_fails(tmp_path):
    where = "tt ripple_mv=7"
    write_run(tmp_path, [], {where: "supply_sensitivity = fast\n"})
    with pytest.raises(StudyError, match="not a number"):
        study.printed_figure(tmp_path, "jitter", where, "supply_sensitivity")


# TABLES

def table_cells(lines, *keys):
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:len(keys)] == list(keys):
            return cells
    raise AssertionError(f"no line for {keys}")


def test_ripple_table_margins_move_both_ways(rows):
    lines = study.ripple_table(RUNS, study.ripple_runs(["pump"]), rows)
    mismatch = table_cells(lines, "pump_mismatch", "tt mismatch_seed=1 sigma_mv=20")
    assert mismatch[3:] == ["2.66", "2.34", "3.5", "1.5", "-0.84"]
    recovered = table_cells(lines, "pump_mismatch", "ss_hot mismatch_seed=1 sigma_mv=20")
    assert recovered[-1] == "+0.27"
    window = table_cells(lines, "pump_compliance", "ss_hot")
    assert window[2] == "at least 90 %"
    assert window[3:] == ["95.1", "5.1", "95.6", "5.6", "+0.5"]


def test_ripple_table_marks_missed_rows(rows):
    lines = study.ripple_table(RUNS, study.ripple_runs(["pump"]), rows)
    assert table_cells(lines, "pump_mismatch", "ff_cold mismatch_seed=1 sigma_mv=20")[6] == "-0.25 (missed)"
    assert table_cells(lines, "pump_compliance", "ff_cold")[6] == "-0.5 (missed)"
    assert table_cells(lines, "pump_compliance", "tt")[4] == "7.7"


def test_missing_run_fails(rows):
    with pytest.raises(StudyError, match="ws1_pfd_tt.*missing"):
        study.ripple_table(RUNS, study.ripple_runs(["pump", "pfd"]), rows)


def test_scales_with_different_points_fail(tmp_path, rows):
    for run in study.ripple_runs(["pump"]):
        where = run.corner if run.tree == "wire1" or run.corner != "tt" else "tt temp=125"
        write_run(tmp_path / "runs" / run.name, [f"pump_mismatch,{run.corner} sigma_mv=20,3,%,schematic",
                                                 f"pump_compliance,{where},95,%,schematic"])
    with pytest.raises(StudyError, match="different points"):
        study.ripple_table(tmp_path, study.ripple_runs(["pump"]), rows)


def test_jitter_table(tmp_path, rows):
    jitter_runs(tmp_path, sensitivity=1.2)
    lines = study.jitter_table(tmp_path, study.ripple_runs(["jitter"]), rows)
    assert table_cells(lines, "ss_hot", "7") == ["ss_hot", "7", "1.2", "2.4", "2.4", "4.8", "3.5", "7", "1"]
    assert table_cells(lines, "tt", "14")[7:] == ["14", "-6 (missed)"]
    assert table_cells(lines, "ff_cold", "3.5")[6] == "1.75"


def test_jitter_table_without_sensitivity_fails(tmp_path, rows):
    jitter_runs(tmp_path, sensitivity=1.2, skip=(2, "ss_hot", 14))
    with pytest.raises(StudyError, match="supply_sensitivity"):
        study.jitter_table(tmp_path, study.ripple_runs(["jitter"]), rows)


def test_crossing_table(tmp_path, rows):
    for run in study.crossing_runs(["pump"]):
        value = 4.5 if run.name.endswith("ss_cold") else 2.0
        write_run(tmp_path / "runs" / run.name, [f"pump_mismatch,{run.corner} sigma_mv=20,{value},%,schematic",
                                                 f"pump_compliance,{run.corner},91,%,schematic"])
    lines = study.crossing_table(tmp_path, study.crossing_runs(["pump"]), rows)
    cold = table_cells(lines, "pump and bias", "ss devices at -40 C", "pump_mismatch")
    assert cold[4:] == ["4.5", "at most 5 %", "0.5", "cross_pump_ss_cold"]
    assert len(lines) == 2 + 2 * len(study.CROSSINGS)


def test_document_commands_name_every_run(tmp_path, rows):
    jitter_runs(tmp_path, sensitivity=1.2)
    text = study.ripple_document(tmp_path, ["jitter"], rows, trees=False)
    for run in study.ripple_runs(["jitter"]):
        assert f"`{run.command(tmp_path)}`" in text
    assert "--at ripple_mv=3.5,7,14" in text
    assert "Generated by `python -m model.study ripple" in text


def test_crossing_commands():
    commands = {run.name: run.command("build/study") for run in study.crossing_runs(["pfd"])}
    assert "--corner ff_cold --at temp=125 --at vdd=0.665 " in commands["cross_pfd_ff_hot_low"]
    assert "--corner ss_hot --at rscale=0.8 --at cscale=0.8 " in commands["cross_pfd_ss_passives_low"]
    assert commands["cross_pfd_ss_cold"].startswith("cd build/study/cross && PFD_JOBS=1 signoff sim")


def test_summary_names_missed_points(rows):
    text = study.ripple_summary(RUNS, study.ripple_runs(["pump"]), rows)
    assert text.startswith("At wire_scale 2, 2 of the 6 points are missed")
    assert "pump_compliance at ff_cold" in text


def test_benches_left_out_are_named():
    assert study.benches_note(["divider", "pump", "pfd", "filter"]).endswith(
        "The vco and jitter benches are not in this table yet.")
    assert "not in this table" not in study.benches_note(list(study.BENCHES))


def crossing_runs_with(tmp_path, failed):
    """Pump crossing runs that all measure, but for `failed`, whose run printed both rows as not measured."""
    for run in study.crossing_runs(["pump"]):
        folder = tmp_path / "runs" / run.name
        if run.name == failed:
            write_run(folder, [])
            Path(f"{folder}.out").write_text(
                "row pump_mismatch, not measured: 1 of 1 runs gave no value: at ss_hot sigma_mv=20 temp=-40.0, "
                "the command of bench pump exited with 1: pump bench failed: no operating point (see x.log)\n"
                "row pump_compliance, not measured: 1 of 1 runs gave no value: at ss_hot temp=-40.0, the command "
                "of bench pump exited with 1: pump bench failed: no operating point; see y/command.log\n")
        else:
            write_run(folder, [f"pump_mismatch,{run.corner} sigma_mv=20,2,%,schematic",
                               f"pump_compliance,{run.corner},95,%,schematic"])


def test_crossing_table_shows_unmeasured_rows(tmp_path, rows):
    crossing_runs_with(tmp_path, "cross_pump_ss_cold")
    lines = study.crossing_table(tmp_path, study.crossing_runs(["pump"]), rows)
    cells = table_cells(lines, "pump and bias", "ss devices at -40 C", "pump_compliance")
    assert cells[3:5] == ["ss_hot temp=-40.0", "not measured"]
    assert cells[6] == "pump bench failed: no operating point"
    text, unmet = study.crossing_summary(tmp_path, study.crossing_runs(["pump"]), rows)
    assert unmet
    assert text == ("Of the 8 points, 6 are met. Not measured, because the run failed: pump_compliance at ss_hot "
                    "temp=-40.0, pump_mismatch at ss_hot sigma_mv=20 temp=-40.0.")


def test_crossing_row_missing_without_reason_fails(tmp_path, rows):
    crossing_runs_with(tmp_path, "cross_pump_ss_cold")
    out = tmp_path / "runs" / "cross_pump_ss_cold.out"
    out.write_text(out.read_text().splitlines()[0] + "\n")
    with pytest.raises(StudyError, match="no value for pump_compliance, and the run does not report why"):
        study.crossing_table(tmp_path, study.crossing_runs(["pump"]), rows)
    out.unlink()
    with pytest.raises(StudyError, match="missing"):
        study.crossing_table(tmp_path, study.crossing_runs(["pump"]), rows)


def test_crossing_summary_all_met(tmp_path, rows):
    crossing_runs_with(tmp_path, None)
    assert study.crossing_summary(tmp_path, study.crossing_runs(["pump"]), rows) == ("Of the 8 points, 8 are met.",
                                                                                      False)
