"""The equalising table's generator (scripts/eq_table.py, okameas.eq_table)."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from okameas import synth
from okameas.bench import BenchError
from okameas.eq_table import EqTableError, codes, insertion_loss, read_hex

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.linspace(2.40e9, 2.50e9, 11)
RUN_REL = Path("build/signoff/okaphase.sim.sparams/spec/sparams/tt")

spec = importlib.util.spec_from_file_location("eq_table_script", ROOT / "scripts" / "eq_table.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


def run_folder(project, loss_db, corner="tt", text=None):
    """A sparams run folder inside project/build whose state w loses loss_db[w] at every frequency."""
    folder = project / RUN_REL.parent / corner
    folder.mkdir(parents=True)
    s = synth.shifter_s(FREQ, gain_db=-np.asarray(loss_db, float))
    (folder / "sparams.raw").write_text(synth.sparams_raw_text(FREQ, s) if text is None else text)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.include cells.spice\n")
    (folder / "cells.spice").write_text("* The cells of bench sparams\n* switch_array\n")
    return folder


def generate(folder, out):
    return script.main(["--run", str(folder), "--out-svh", str(out / "t.svh"),
                        "--out-hex", str(out / "t.hex")])


# ---------------------------------------------------------------- the rule
def test_rounding_to_the_nearest_half_up():
    il = [5.0] + [4.0] * 31
    # (5.0 - x) / 0.5: 1.4 -> 1, 1.5 -> 2 (a half goes up), 1.6 -> 2, 2.5 -> 3, 0.49 -> 0
    il[1:6] = [5.0 - 0.7, 5.0 - 0.75, 5.0 - 0.8, 5.0 - 1.25, 5.0 - 0.245]
    e = codes(il)
    assert e[:6] == [0, 1, 2, 2, 3, 0]
    assert e[6:] == [2] * 26


def test_clamp_at_fifteen_and_the_lossiest_state_at_zero():
    il = [3.0 + 0.1 * w for w in range(32)]
    il[7] = -6.0                                    # 9.1 + 3.1 dB less loss than state 31: code 24
    e = codes(il)
    assert e[7] == 15
    assert e[31] == 0 and min(e) == 0
    assert all(0 <= c <= 15 for c in e)


def test_wrong_count_or_non_finite_is_an_error():
    with pytest.raises(EqTableError):
        codes([1.0] * 31)
    with pytest.raises(EqTableError):
        codes([1.0] * 31 + [float("nan")])


# ---------------------------------------------------------------- the run folder
def test_generated_files_from_a_run(tmp_path):
    loss = [4.0] * 32
    loss[0], loss[5], loss[9], loss[30] = 6.0, 5.3, 5.2, -2.0   # codes 0, 1, 2 and clamped 15
    folder = run_folder(tmp_path / "proj", loss)
    assert generate(folder, tmp_path) == 0
    expected = [4] * 32
    expected[0], expected[5], expected[9], expected[30] = 0, 1, 2, 15
    assert read_hex(tmp_path / "t.hex") == expected
    il, points = insertion_loss(folder / "sparams.raw")
    assert points == 11 and il[0] == pytest.approx(6.0, abs=1e-9)
    for name in ("t.hex", "t.svh"):
        text = (tmp_path / name).read_text()
        assert text.startswith("// GENERATED FILE")
        assert f"make eq-table EQ_RUN={RUN_REL}" in text
        assert f"raw file {RUN_REL}/sparams.raw" in text
        assert "sparams bench at tt" in text and "(tt, 1.8 V, 27 C)" in text
        assert str(tmp_path) not in text                        # paths relative to the project
        assert "//  5     5.3000      1" in text
    svh = (tmp_path / "t.svh").read_text()
    assert "5'd30: eq_code = 4'd15;" in svh and "5'd0: eq_code = 4'd0;" in svh


def test_missing_raw_file_is_an_error(tmp_path, capsys):
    folder = run_folder(tmp_path / "proj", [4.0] * 32)
    (folder / "sparams.raw").unlink()
    assert generate(folder, tmp_path) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "t.hex").exists() and not (tmp_path / "t.svh").exists()


def test_incomplete_raw_file_is_an_error(tmp_path, capsys):
    s = synth.shifter_s(FREQ)
    text = synth.sparams_raw_text(FREQ, s, order=range(31))     # state 31 never written
    folder = run_folder(tmp_path / "proj", [4.0] * 32, text=text)
    assert generate(folder, tmp_path) == 1
    assert "state 31" in capsys.readouterr().err
    assert not (tmp_path / "t.hex").exists()
    with pytest.raises(BenchError):
        insertion_loss(folder / "sparams.raw")


def test_truncated_raw_file_is_an_error(tmp_path):
    full = synth.sparams_raw_text(FREQ, synth.shifter_s(FREQ))
    folder = run_folder(tmp_path / "proj", [4.0] * 32, text=full[: len(full) * 2 // 3])
    assert generate(folder, tmp_path) == 1
    assert not (tmp_path / "t.hex").exists()


def test_a_gate_off_its_rail_is_an_error(tmp_path, capsys):
    s = synth.shifter_s(FREQ)
    text = synth.sparams_raw_text(FREQ, s, gates={4: {"sw1_1": 0.9}})
    folder = run_folder(tmp_path / "proj", [4.0] * 32, text=text)
    assert generate(folder, tmp_path) == 1
    assert "configuration rule" in capsys.readouterr().err


def test_a_run_at_another_corner_is_an_error(tmp_path, capsys):
    folder = run_folder(tmp_path / "proj", [4.0] * 32, corner="slow")
    assert generate(folder, tmp_path) == 1
    assert "sparams bench at tt" in capsys.readouterr().err


# ---------------------------------------------------------------- the hex reader
def test_read_hex_rejects_malformed_files(tmp_path):
    good = ["// header"] + [f"{w % 16:x}" for w in range(32)]
    (tmp_path / "a.hex").write_text("\n".join(good) + "\n")
    assert read_hex(tmp_path / "a.hex") == [w % 16 for w in range(32)]
    for bad in (good[:-1], good + ["0"], good[:5] + ["10"] + good[6:], good[:5] + ["x"] + good[6:]):
        (tmp_path / "b.hex").write_text("\n".join(bad) + "\n")
        with pytest.raises(EqTableError):
            read_hex(tmp_path / "b.hex")
    with pytest.raises(EqTableError):
        read_hex(tmp_path / "missing.hex")


def test_committed_include_and_hex_hold_the_same_table():
    e = read_hex(ROOT / "rtl/gen/okaphase_eq_table.hex")
    svh = (ROOT / "rtl/gen/okaphase_eq_table.svh").read_text()
    for w, c in enumerate(e):
        assert f"5'd{w}: eq_code = 4'd{c};" in svh
    assert svh.count("eq_code = 4'd") == 33          # 32 states and the default
