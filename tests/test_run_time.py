"""Tests of the run-time table read from a finished sign-off."""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "run_time.py"


@pytest.fixture(scope="module")
def run_time():
    spec = importlib.util.spec_from_file_location("run_time", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def finished(tmp_path):
    """A small sign-off tree: build steps, a command bench, a deck and a fault."""
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "processor-time.txt").write_text(
        "test\n0m0.01s 0m0.00s\n0m30.00s 0m6.00s\n"
        "/x/build/netlist/int1.spice\n0m0.00s 0m0.00s\n0m0.60s 0m0.00s\n")
    config = tmp_path / "signoff" / "northpulse"
    command = config / "spec" / "mod_typ" / "tt"
    command.mkdir(parents=True)
    (command / "command.log").write_text(
        "[tt] duty4_code16: 6.00 processor-min\n"
        "[tt] processor time: 12.00 min in 2 ngspice runs, 0.50 min in the bench itself\n")
    for point, seconds in (("tt_a", 30.0), ("tt_b", 90.0)):
        deck = config / "spec" / "ota_gain" / point
        deck.mkdir(parents=True)
        (deck / "run.log").write_text(f"a0_db = 55\nngspice processor time {seconds:.2f} s (user 1 s, system 0 s)\n")
    fault = config / "faults" / "startup" / "run" / "spec" / "bias_startup" / "tt"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("ngspice processor time 6.00 s (user 6 s, system 0 s)\n")
    (config / "report.json").write_text(json.dumps({"checks": {"lvs": {"status": "pass", "seconds": 60}}}))
    return tmp_path


def test_table_adds_every_part(run_time, tmp_path, capsys):
    assert run_time.main([str(finished(tmp_path))]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| northpulse: ota_gain | 2 | 0.50 to 1.50 | 2.0 |" in out
    assert "| build: netlists | 1 | 0.01 | 0.0 |" in out
    # 0.6 + 0.01 build, 12.5 mod_typ, 2.0 ota_gain, 0.1 fault, 1.0 lvs
    assert "| Sum | | | 16.2 |" in out


def test_missing_figure_fails(run_time, tmp_path):
    root = finished(tmp_path)
    (root / "signoff" / "northpulse" / "spec" / "ota_gain" / "tt_b" / "run.log").write_text("a0_db = 55\n")
    assert run_time.main([str(root)]) == 1


def test_unmeasured_deck_is_named_in_the_sum(run_time, tmp_path, capsys):
    assert run_time.main([str(finished(tmp_path)), "--unmeasured", "ota_gain"]) == 0
    out = capsys.readouterr().out
    assert "| northpulse: ota_gain | 2 | not measured | not measured |" in out
    assert "| Sum without ota_gain | | | 14.2 |" in out


def test_missing_build_record_fails(run_time, tmp_path):
    root = finished(tmp_path)
    (root / "logs" / "processor-time.txt").unlink()
    assert run_time.main([str(root)]) == 1
