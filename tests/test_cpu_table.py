import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_table  # noqa: E402


def run(folder, name, text):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


TICKS = os.sysconf("SC_CLK_TCK")


def stat_line(user_ticks, system_ticks, command="ngspice"):
    # the layout of /proc/PID/stat: pid, (command), state, then fields 4 to 13, utime, stime, more
    return (f"24592 ({command}) S 24521 24521 21846 0 -1 4194304 12319 0 1 0 "
            f"{user_ticks} {system_ticks} 0 0 20 0 1 0 1441167 65630208\n")


def test_a_stat_line_gives_user_plus_system():
    # a known answer: 646 and 84 ticks at 100 a second; fields 13 and 16 beside them hold 0, so an
    # index off by one either way gives 6.46 or 0.84
    assert cpu_table.stat_seconds(stat_line(646, 84), 100) == pytest.approx(7.30)
    assert cpu_table.stat_seconds(stat_line(84, 646), 100) == pytest.approx(7.30)
    assert cpu_table.stat_seconds(stat_line(600, 0), 100) == pytest.approx(6.0)
    # a command with a space and parentheses in its name keeps the fields in place
    assert cpu_table.stat_seconds(stat_line(600, 60, "ng (x) spice"), 100) == pytest.approx(6.6)


@pytest.mark.parametrize("text", ["", "garbled\n", "24592 (ngspice) S 1 2 3\n",
                                  stat_line("x", 84), "Total analysis time (seconds) = 60\n"])
def test_a_garbled_stat_line_fails(text):
    with pytest.raises(cpu_table.TableError):
        cpu_table.stat_seconds(text, 100)


def test_deck_and_command_runs_add_up(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "write" / "tt", "ngspice.stat", stat_line(60 * TICKS, 0))
    run(spec / "write" / "ss", "ngspice.stat", stat_line(170 * TICKS, 10 * TICKS))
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
    # ngspice's analysis time is elapsed time and does not count
    run(spec / "write" / "tt", "run.log", "Total analysis time (seconds) = 60\n")
    text = cpu_table.table(cpu_table.bench_times(spec))
    assert "not reported by tt" in text
    assert "| all reported | | 0.0 | |" in text


def test_a_garbled_stat_file_fails_the_table(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "write" / "tt", "ngspice.stat", "cp: cannot stat\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(spec)


def test_an_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(tmp_path / "spec")
