"""The run's CPU record (doc/table.py --cpu)."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import table  # noqa: E402


def command_run(folder, cpu):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"model: working\njitter_ps = 0.96\ncpu_s = {cpu}\n")


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("kvdd_rel = 0.1\n")
    start = 1.7e9
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def synthetic_build(root):
    command_run(root / "spec" / "model" / "tt", 600.0)
    command_run(root / "spec" / "model" / "ss", 900.0)
    deck_run(root / "spec" / "supply" / "tt_temp_-40", 120.0)
    command_run(root / "faults" / "pd_window_absolute" / "run" / "spec" / "flow" / "tt", 180.0)
    return root


def test_parts_add_commands_decks_and_faults(tmp_path):
    print("table: a synthetic run of two model runs, a supply deck and a fault")
    parts = {name: (runs, s, how) for name, runs, s, how in table.cpu_parts(synthetic_build(tmp_path))}
    assert parts["model"] == (2, pytest.approx(1500.0), "cpu_s")
    assert parts["supply"] == (1, pytest.approx(120.0), "deck file times")
    assert parts["fault pd_window_absolute"] == (1, pytest.approx(180.0), "cpu_s")


def test_record_gives_total_and_ratio(tmp_path, monkeypatch):
    print("table: the record's total and ratio against a 60 s reference")
    monkeypatch.setattr(table, "RUNS", tmp_path)
    table.cpu_record(synthetic_build(tmp_path / "build"), 60.0, "a synthetic run")
    text = (tmp_path / "cpu.md").read_text()
    assert "total_cpu_min = 30.0" in text
    assert text.strip().splitlines()[-1] == "ratio = 30.0"


def test_largest_runs_sum_kinds_over_corners(tmp_path):
    build = synthetic_build(tmp_path)
    (build / "spec" / "model" / "tt" / table.RUNS_CPU).write_text(
        "isf_noise_00 1.0\nisf_noise_01 2.0\npump 30.0\nmodel_ring 5.0\n")
    (build / "spec" / "model" / "ss" / table.RUNS_CPU).write_text("pump 60.0\n")
    assert table.largest_runs(build, most=2) == [
        ("model", [("pump", 2, pytest.approx(90.0)), ("model_ring", 1, pytest.approx(5.0))])]


def test_run_without_cpu_fails(tmp_path):
    print("table: a command run that printed no cpu_s must fail")
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("phase_err_ps = 0.43\n")
    with pytest.raises(SystemExit):
        table.cpu_parts(tmp_path)


def test_empty_run_fails(tmp_path):
    print("table: a folder with no runs must fail")
    with pytest.raises(SystemExit):
        table.cpu_parts(tmp_path)


def report(root, text):
    import json
    root.mkdir(parents=True, exist_ok=True)
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "range_low", "status": "pass", "text": text}]}}}))
    return root


def test_corners_reads_a_result(tmp_path):
    run = report(tmp_path, "3.53041 GHz (at most 4) at ff temp=125; 6 values from 2.3236 to 3.5304")
    rows = table.corners(run, "a run").splitlines()
    assert rows[-1] == "| range_low | ≤ 4 GHz | schematic | pass | 3.53 GHz | ff 125 °C | 2.3236 … 3.5304 (6) |"


def test_corners_fails_on_an_unread_result(tmp_path):
    with pytest.raises(SystemExit, match="unreadable"):
        table.corners(report(tmp_path, "no figure: the bench crashed"), "a run")


def test_bench_cpu_adds_commands_and_decks(tmp_path):
    rows = table.bench_cpu(synthetic_build(tmp_path), "a run").splitlines()
    assert "| model | 2 | ss 15.0, tt 10.0 | 25.0 |" in rows and rows[-1] == "| all | | | 27.0 |"
