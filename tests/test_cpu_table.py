# CPU table and run CPU tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import cpu_table  # noqa: E402
import run_cpu  # noqa: E402


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_runs_sum_each_folder(tmp_path):
    write(tmp_path / "spec" / "comparator" / "tt", "run.log", "x\rngspice cpu: comparator 90.0 s\nend\n")
    write(tmp_path / "spec" / "dc_levels" / "tt", "command.log",
          "ngspice cpu: trim 120.0 s\nngspice cpu: m90 300.0 s\nngspice cpu: p90 60.0 s\n")
    rows = cpu_table.runs(str(tmp_path))
    assert rows == [("spec/comparator/tt", 90.0, 1), ("spec/dc_levels/tt", 480.0, 3)]
    lines = cpu_table.table(rows, wall=300)
    assert "| spec/dc_levels/tt | 3 | 8.0 |" in lines
    assert "| total of 2 runs | 4 | 9.5 |" in lines
    assert lines[-1] == "Wall time 5.0 min, so 1.9 runs were busy on average."


def test_child_logs_are_not_counted_twice(tmp_path):
    # a command bench's ngspice logs sit beside its command.log, which alone is read
    write(tmp_path / "spec" / "wakeup" / "tt", "command.log", "ngspice cpu: wakeup 600.0 s\n")
    write(tmp_path / "spec" / "wakeup" / "tt" / "wakeup", "wakeup.log", "ngspice cpu: wakeup 600.0 s\n")
    assert cpu_table.runs(str(tmp_path)) == [("spec/wakeup/tt", 600.0, 1)]


def test_signoff_logs_outside_bench_runs_are_not_read(tmp_path):
    write(tmp_path / "faults" / "slip", "run.log", "SIGNOFF OPEN\n")
    write(tmp_path / "faults" / "slip" / "run" / "spec" / "comparator" / "tt", "run.log", "ngspice cpu: comparator 42.0 s\n")
    assert cpu_table.runs(str(tmp_path)) == [("faults/slip/run/spec/comparator/tt", 42.0, 1)]


def test_run_without_cpu_line_fails(tmp_path):
    write(tmp_path / "spec" / "noise" / "tt", "run.log", "no figure here\n")
    with pytest.raises(cpu_table.TableError, match="no ngspice CPU time"):
        cpu_table.runs(str(tmp_path))


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "spec" / "noise" / "tt", "run.log", "ngspice cpu: noise 1.2.3 s\n")
    with pytest.raises(cpu_table.TableError, match="reads '1.2.3'"):
        cpu_table.runs(str(tmp_path))


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="not a folder"):
        cpu_table.runs(str(tmp_path / "absent"))
    with pytest.raises(cpu_table.TableError, match="holds no run logs"):
        cpu_table.runs(str(tmp_path))


def test_main_exit_codes(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "absent")]) == 1
    write(tmp_path / "spec" / "sink" / "tt", "run.log", "ngspice cpu: sink 30.0 s\n")
    assert cpu_table.main([str(tmp_path)]) == 0
    assert "| spec/sink/tt | 1 | 0.5 |" in capsys.readouterr().out


# the CPU of the calling simulator

STATS = {
    300: "300 (python3) S 200 1 1 0 -1 0 0 0 0 0 5 1 0 0 20 0 1 0\n",
    200: "200 (sh) S 100 1 1 0 -1 0 0 0 0 0 0 0 0 0 20 0 1 0\n",
    100: "100 (ngspice) R 50 1 1 0 -1 0 0 0 0 0 1234 66 0 0 20 0 1 0\n",
    50: "50 (bash) S 1 1 1 0 -1 0 0 0 0 0 7 7 0 0 20 0 1 0\n",
}


def test_stat_fields_user_plus_system():
    assert run_cpu.stat_fields(STATS[100]) == ("ngspice", 50, 1300)


def test_stat_fields_name_with_spaces_and_parentheses():
    assert run_cpu.stat_fields("7 (a (b) c) S 3 1 1 0 -1 0 0 0 0 0 2 4 0 0\n") == ("a (b) c", 3, 6)


def test_ancestor_cpu_finds_the_simulator():
    tick = os.sysconf("SC_CLK_TCK")
    assert run_cpu.ancestor_cpu(300, read=STATS.__getitem__) == pytest.approx(1300 / tick)


def test_ancestor_cpu_without_simulator_fails():
    stats = {pid: text.replace("(ngspice)", "(other)") for pid, text in STATS.items()}
    with pytest.raises(LookupError):
        run_cpu.ancestor_cpu(300, read=stats.__getitem__)


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        run_cpu.stat_fields("garbled")
