import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sweep_table", ROOT / "scripts" / "sweep_table.py")
sweep_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_table)


def post(folder, corner, text):
    log = folder / "spec" / "sparams" / corner / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_rows_follow_the_corners_given(tmp_path):
    post(tmp_path, "slow_q10", "gain_rms_db = 1.04\nphase_rms_deg = 2.9\n")
    post(tmp_path, "slow_q14", "gain_rms_db = 0.81\nphase_rms_deg = 2.8\n")
    rows = sweep_table.table(tmp_path, "sparams", ["slow_q14", "slow_q10"], ["gain_rms_db"])
    assert rows[2:] == ["| slow_q14 | 0.81 |", "| slow_q10 | 1.04 |"]


def test_missing_figure_or_run_fails(tmp_path, capsys):
    post(tmp_path, "tt_book0", "phase_rms_deg = 0.9\n")
    args = ["sweep_table.py", str(tmp_path), "sparams", "tt_book0,slow_book0", "phase_rms_deg,gain_rms_db"]
    assert sweep_table.main(args) == 1
    err = capsys.readouterr().err
    assert "tt_book0: gain_rms_db" in err and "slow_book0: phase_rms_deg" in err
