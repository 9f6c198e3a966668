import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from okameas import synth
from okameas.bench import BenchError
from okameas.gates import GateError
from okameas.stub import main, study_run, table_text

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "sparams_post.py"
FREQ = np.linspace(2.40e9, 2.50e9, 11)


def shifter(s11):
    return synth.shifter_s(FREQ, np.zeros(32), np.full(32, -5.0), s11=s11)


def post(run_dir, stub_j=None):
    env = {"PATH": "/usr/bin:/bin", "PYTHONDONTWRITEBYTECODE": "1", "SIGNOFF_DIR": str(run_dir)}
    if stub_j is not None:
        env["SIGNOFF_STUB_J"] = stub_j
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


# ---------------------------------------------------------------- the post takes J from the corner
@pytest.fixture(scope="module")
def j2_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("j2")
    synth.write_sparams_raw(folder / "sparams.raw", FREQ, shifter(0.1), j=2)
    return folder


def test_post_checks_gates_at_the_corners_j(j2_run):
    res = post(j2_run, "2")
    assert res.returncode == 0, res.stderr
    assert "gate_failures = 0.000000" in res.stdout
    assert "phase_rms_deg = " in res.stdout
    assert "stub of 2 cells" in res.stdout


def test_post_without_j_uses_3_and_rejects_a_j2_run(j2_run):
    res = post(j2_run)
    assert res.returncode == 0
    assert "phase_rms_deg" not in res.stdout
    failures = [ln for ln in res.stdout.splitlines() if ln.startswith("gate_failures = ")]
    assert failures and float(failures[0].split("=")[1]) > 0


def test_post_rejects_a_bad_j(j2_run):
    res = post(j2_run, "two")
    assert res.returncode == 2
    assert " = " not in res.stdout


# ---------------------------------------------------------------- the study's table
def test_table_worst_s11_per_j(tmp_path):
    runs = {}
    for j, s11 in ((2, 0.38), (3, 0.1), (4, 0.4)):
        folder = tmp_path / f"j{j}"
        folder.mkdir()
        s = shifter(s11)
        s[5, 3, 0, 0] = 0.45 if j == 4 else s11
        synth.write_sparams_raw(folder / "sparams.raw", FREQ, s, j=j)
        runs[j] = study_run(j, folder)
    assert runs[3]["figures"]["s11_db"] == pytest.approx(-20.0, abs=1e-6)
    assert runs[4]["figures"]["s11_db"] == pytest.approx(20 * np.log10(0.45), abs=1e-6)
    assert runs[4]["figures"]["s11_state"] == 5
    text = table_text([runs[j] for j in (2, 3, 4)])
    lines = text.splitlines()
    assert lines[2].startswith("| 2 | 67.5 | -8.40")
    assert lines[3].startswith("| 3 | 90.0 | -20.00")


def test_study_run_fails_on_wrong_j_and_missing_raw(tmp_path, j2_run):
    with pytest.raises(GateError):
        study_run(3, j2_run)
    with pytest.raises(BenchError, match="not found"):
        study_run(2, tmp_path)
    assert main(["--out", str(tmp_path / "t.txt"), f"2={tmp_path}"]) == 2
    assert not (tmp_path / "t.txt").exists()
