import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("bringup_bench", ROOT / "benches" / "bringup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bringup = bench()


def parse_case(name):
    return bringup.parse((CASES / f"bringup_{name}.txt").read_text())


# FIGURES
def test_good_run():
    steps, recovery, figures = parse_case("good")
    assert figures == {"ratios_locked": 11, "ref_loss_recovered": 1}
    assert [step["ratio"] for step in steps] == list(range(10, 21)) + list(range(19, 9, -1))
    assert recovery["result"] == "ok"


def test_a_ratio_missed_on_the_way_down_counts_once():
    # 15 locked going up and timed out coming down: one ratio short, not one step of 21
    assert parse_case("one_miss")[2] == {"ratios_locked": 10, "ref_loss_recovered": 1}


def test_recovery_missed():
    assert parse_case("recovery_miss")[2] == {"ratios_locked": 11, "ref_loss_recovered": 0}


# BROKEN LOGS
@pytest.mark.parametrize("name, message", [
    ("empty", "printed no"),
    ("missing_figure", "no ref_loss_recovered"),
    ("garbled", "not a count"),
    ("missing_step", "numbered steps"),
    ("mismatch", "where the steps show 10"),
    ("truncated", "printed no"),
    ("fatal", "%Fatal"),
])
def test_broken_log_fails(name, message):
    with pytest.raises(bringup.BringupError, match=message):
        parse_case(name)


def test_repeated_field_fails():
    with pytest.raises(bringup.BringupError, match="unreadable field"):
        bringup.fields("step index=1 ratio=10 ratio=11")


def test_steps_out_of_order_fail():
    text = (CASES / "bringup_good.txt").read_text()
    text = text.replace("index=2 ratio=11", "index=2 ratio=12").replace("index=3 ratio=12", "index=3 ratio=11")
    with pytest.raises(bringup.BringupError, match="do not walk"):
        bringup.parse(text)


# COMMANDS THAT FAIL
def test_build_failure_fails(tmp_path):
    with pytest.raises(bringup.BringupError, match="does not build"):
        bringup.run_logged([sys.executable, "-c", "raise SystemExit(1)"], tmp_path / "build.log", "the test")


def test_run_failure_fails(tmp_path, monkeypatch):
    program = tmp_path / "Vtb_bringup"
    program.write_text("#!/bin/sh\ncat tests/cases/bringup_good.txt 2>/dev/null\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(bringup, "build", lambda: program)
    with pytest.raises(bringup.BringupError, match="ended with code 1"):
        bringup.main()
