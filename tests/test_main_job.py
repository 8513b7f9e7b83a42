from pathlib import Path

import pytest

from model import main_job, study
from model.main_job import MainJobError, Row

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
ROWS = [
    Row("jitter_met", "jitter.period_pp_ps", "period jitter"),
    Row("jitter_missed", "jitter.edge_pp_ps", "edge jitter"),
    Row("spur", "loop.ref_spur_dbc", "reference spur", ("ss_hot",)),
    Row("spur_stretch", "loop.ref_spur_dbc", "reference spur, stretch", ("ss_hot",), True),
    Row("power", "loop.power_5g_mw", "power", ("tt",)),
]
HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
TABLE = [
    "| period jitter | at most 8 | 1.88 | ps | tt | 1.88 | 1.88 | met on the schematic |",
    "| edge jitter | at most 1 | 2.5 | ps | tt | 2.5 | 2.5 | missed on the schematic |",
    "| reference spur | at most -35 |  | dBc |  |  |  | not measured |",
    "| reference spur, stretch | at most -42 |  | dBc |  |  |  | not measured (stretch) |",
    "| power | at most 12 | 3.99 | mW | tt | 3.99 | 3.99 | met on the schematic |",
]
SPUR_TEXT = ("1 of 1 runs gave no value: at tt, no line 'ref_spur_dbc = number' was printed (only: locked, power_5g_mw); "
             "see build/main/spec/loop/tt/command.log")
OUTPUT = [
    "jitter tt: period_pp_ps=1.88, edge_pp_ps=2.5",
    "loop tt: locked=1, power_5g_mw=3.99",
    "row jitter_met, met on the schematic: 1.88 ps (at most 8) at tt",
    "row jitter_missed, missed on the schematic: 2.5 ps (at most 1) at tt",
    f"row spur, not measured: {SPUR_TEXT}",
    f"row spur_stretch, not measured: {SPUR_TEXT}",
    "row power, met on the schematic: 3.99 mW (at most 12) at tt",
    "Not a sign-off. Schematic of vco, buffer; runs in build/main/spec",
]


def write_run(tmp_path, output=OUTPUT, code=1, table=TABLE):
    folder = tmp_path / "main"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text("\n".join(HEADER + table) + "\n")
    Path(f"{folder}.out").write_text("\n".join(output + [f"signoff sim exited with {code}"]) + "\n")
    return folder


def judge(folder):
    return main_job.judge(folder, "tt", ["jitter", "loop"], ROWS, CORNERS)


def test_missed_row_is_a_result_and_other_corners_are_left_out(tmp_path):
    table, verdict, problems = judge(write_run(tmp_path))
    assert problems == []
    assert table == HEADER + [TABLE[0], TABLE[1], TABLE[4]]
    assert verdict[0] == "tt: 2 of 3 rows met, missed: jitter_missed"
    assert "judged at ss_hot only, so not shown: spur, spur_stretch" in verdict


def test_crashed_bench_fails(tmp_path):
    output = [OUTPUT[0], "loop tt: the command of bench loop exited with 1: Traceback; see x/command.log"] + OUTPUT[2:]
    table, _, problems = judge(write_run(tmp_path, output))
    assert problems == ["loop tt: the command of bench loop exited with 1: Traceback; see x/command.log"]
    assert len(table) == 5


def test_timed_out_or_silent_bench_fails(tmp_path):
    output = ["jitter tt: the command of bench jitter had not finished after 120 minutes; see x/command.log",
              "loop tt: no line 'name = number' was printed"] + OUTPUT[2:]
    _, _, problems = judge(write_run(tmp_path, output))
    assert len(problems) == 2 and "had not finished" in problems[0] and "no line" in problems[1]


def test_row_of_this_corner_not_measured_fails(tmp_path):
    output = OUTPUT[:6] + [f"row power, not measured: {SPUR_TEXT}"] + OUTPUT[7:]
    table = TABLE[:4] + ["| power | at most 12 |  | mW |  |  |  | not measured |"]
    _, _, problems = judge(write_run(tmp_path, output, table=table))
    assert problems == [f"row power, not measured at tt: {SPUR_TEXT}"]


def test_bench_without_a_run_fails(tmp_path):
    _, _, problems = main_job.judge(write_run(tmp_path), "tt", ["jitter", "loop", "vco"], ROWS, CORNERS)
    assert problems == ["no run of bench vco is reported"]


def test_signoff_error_or_early_stop_fails(tmp_path):
    _, _, problems = judge(write_run(tmp_path, OUTPUT[:-1], code=2))
    assert problems == ["signoff sim exited with 2", "signoff sim did not reach its last line"]


def test_run_at_another_corner_fails(tmp_path):
    _, _, problems = main_job.judge(write_run(tmp_path), "ss_hot", ["jitter", "loop"], ROWS, CORNERS)
    assert problems[:2] == ["jitter tt: a run at tt, not ss_hot", "loop tt: a run at tt, not ss_hot"]


@pytest.mark.parametrize("missing", ["out", "table"])
def test_missing_file_raises(tmp_path, missing):
    folder = write_run(tmp_path)
    (Path(f"{folder}.out") if missing == "out" else folder / "spec" / "table.md").unlink()
    with pytest.raises(MainJobError, match="missing"):
        judge(folder)


def test_output_without_exit_code_raises(tmp_path):
    folder = write_run(tmp_path)
    Path(f"{folder}.out").write_text("\n".join(OUTPUT) + "\n")
    with pytest.raises(MainJobError, match="exit code"):
        judge(folder)


def test_table_out_of_step_with_the_rows_raises(tmp_path):
    with pytest.raises(MainJobError, match="not the row"):
        judge(write_run(tmp_path, table=[TABLE[1], TABLE[0]] + TABLE[2:]))
    with pytest.raises(MainJobError, match="rows"):
        judge(write_run(tmp_path / "short", table=TABLE[:4]))


def test_garbled_row_line_raises(tmp_path):
    with pytest.raises(MainJobError, match="not understood"):
        judge(write_run(tmp_path, OUTPUT[:2] + ["row jitter_met: 1.88"] + OUTPUT[3:]))


def test_project_rows_and_their_corners():
    rows, corners = main_job.read_config(main_job.CONFIG, ROOT)
    by_name = {row.name: row for row in rows}
    assert corners == CORNERS
    assert by_name["period_jitter"].judges("tt") and by_name["period_jitter"].judges("ss_hot")
    assert not by_name["ref_spur"].judges("tt") and by_name["ref_spur_stretch"].stretch
    assert not by_name["pfd_overlap_crossing"].judges("tt")
    assert by_name["power_5g"].judges("tt") and not by_name["power_5g"].judges("ff_cold")


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        main_job.read_config("none.toml", tmp_path)
