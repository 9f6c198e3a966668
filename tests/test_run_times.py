import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def tool_run(folder, relative, start, end):
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = log.with_name(log.name + ".cmd")
    cmd.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_runs_are_summed_by_bench(tmp_path):
    tool_run(tmp_path, "spec/sparams/tt/run.log", 1000, 1090)
    tool_run(tmp_path, "spec/sparams/slow_sample_1/run.log", 1000, 1240)
    tool_run(tmp_path, "spec/p1db/tt/run.log", 1000, 1030)
    tool_run(tmp_path, "drc/main.log", 1000, 1005)
    rows = run_times.times(tmp_path)
    assert rows["spec sparams"] == (2, pytest.approx(330))
    assert rows["spec p1db"] == (1, pytest.approx(30))
    assert rows["drc"] == (1, pytest.approx(5))


def test_log_missing_beside_its_command_fails(tmp_path):
    tool_run(tmp_path, "spec/idle/tt/run.log", 1000, 1010)
    (tmp_path / "spec/idle/tt/run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_times.times(tmp_path)


def test_empty_folder_fails(tmp_path, capsys):
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
    assert "no tool run" in capsys.readouterr().err
