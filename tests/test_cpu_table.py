import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_table  # noqa: E402


def run(folder, name, text):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_deck_and_command_runs_add_up(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "write" / "tt", "run.log", "x\nTotal analysis time (seconds) = 60\n")
    run(spec / "write" / "ss", "run.log", "Total analysis time (seconds) = 180\n")
    run(spec / "march" / "tt", "command.log", "a_cpu_s = 600\nb_cpu_s = 1200\nwords_correct = 48\n")
    run(spec / "model" / "tt", "command.log", "cpu_macro_s = 100\ncpu_s = 240\n")
    times = cpu_table.bench_times(spec)
    assert times["write"] == {"ss": 180.0, "tt": 60.0}
    assert times["march"] == {"tt": 1800.0}
    assert times["model"] == {"tt": 240.0}
    text = cpu_table.table(times)
    assert "| write | 2 | 4.0 | 3.0 (ss) |" in text
    assert "| march | 1 | 30.0 | 30.0 (tt) |" in text
    assert "| all reported | | 38.0 | |" in text


def test_a_run_without_a_report_is_named(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "write" / "tt", "run.log", "no time here\n")
    text = cpu_table.table(cpu_table.bench_times(spec))
    assert "not reported by tt" in text
    assert "| all reported | | 0.0 | |" in text


def test_an_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(tmp_path / "spec")
