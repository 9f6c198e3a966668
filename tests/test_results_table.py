import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["results_table"] = mod
    spec.loader.exec_module(mod)
    return mod


def fake_run(folder, ref0):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"phase_rms,{c},{v},deg,extracted\n" for c, v in (("tt", 0.8), ("slow", 3.34), ("fast", 2.4))))
    for corner, value in ref0.items():
        run = spec / "sparams" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"phase_rms_deg = 1.0\nphase_rms_ref0_deg = {value}\nnote: x = 1\n")
    return spec / "values.csv"


def test_state0_referred_row_sits_below_the_locked_phase_rows(tmp_path):
    script = load_script()
    lines = script.table(fake_run(tmp_path, {"tt": 2.24, "slow": 8.28, "fast": 4.11}))
    names = [ln.split(" | ")[0].removeprefix("| ") for ln in lines if ln.startswith("| ") and "---" not in ln]
    row = next(ln for ln in lines if ln.startswith("| phase_rms_ref0 "))
    assert names.index("phase_rms_ref0 (state-0-referred rms phase error)") == names.index("phase_rms_tt") + 1
    assert "| none | deg | 2.24 | 8.28 | 4.11 | - | information | sparams, extracted switch array and fine-bit cores; line-node and L-match capacitor wiring |" in row
    assert "gates nothing" in row


def test_state0_referred_row_without_a_run_says_no_figure(tmp_path):
    script = load_script()
    row = next(ln for ln in script.table(fake_run(tmp_path, {"tt": 2.24}))
               if ln.startswith("| phase_rms_ref0 "))
    assert "| 2.24 | no figure | no figure |" in row
