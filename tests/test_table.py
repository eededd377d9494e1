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
