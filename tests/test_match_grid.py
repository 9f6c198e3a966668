import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("match_grid", ROOT / "studies" / "match_grid.py")
match_grid = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(match_grid)

F = np.linspace(2.40e9, 2.50e9, 11)
THROUGH = np.zeros((1, F.size, 2, 2), complex)
THROUGH[..., 0, 1] = THROUGH[..., 1, 0] = 1


def test_abcd_round_trip():
    rng = np.random.default_rng(7)
    s = 0.3 * (rng.normal(size=(3, 4, 2, 2)) + 1j * rng.normal(size=(3, 4, 2, 2)))
    s[..., 1, 0] += 0.5
    np.testing.assert_allclose(match_grid.s_from_abcd(match_grid.abcd_from_s(s)), s, atol=1e-12)


def test_two_series_capacitors_round_a_through():
    c = 2.0e-12
    s = match_grid.cascade(F, THROUGH, 1.0, c, {"cp": 0.0, "cl": 0.0})   # 1 H: the shunt arm is open
    z = 2 / (2j * np.pi * F * c)
    np.testing.assert_allclose(s[0, :, 0, 0], z / (z + 100.0), atol=1e-6)
    np.testing.assert_allclose(s[0, :, 1, 0], 100.0 / (z + 100.0), atol=1e-6)
    np.testing.assert_allclose(s[0, :, 1, 1], s[0, :, 0, 0], atol=1e-12)


def test_shunt_arm_holds_the_inductor_and_its_q():
    f = np.array([2.45e9])
    l_sh = 5.7e-9
    s = match_grid.cascade(f, THROUGH[:, :1], l_sh, 1.0, {"cp": 0.0, "cl": 0.0}, q=12.0)  # 1 F: a short
    w = 2 * np.pi * f
    z_arm = (1j * w * l_sh + w * l_sh / 12.0) / 2                    # the two shunt arms in parallel
    y = 1 / z_arm
    assert s[0, 0, 0, 0] == pytest.approx(-y * 50 / (2 + y * 50), abs=1e-9)


def test_written_strays_read_spice_lmatch(tmp_path):
    text = (ROOT / "spice" / "lmatch.spice").read_text()
    strays = match_grid.written_strays(ROOT / "spice" / "lmatch.spice", 1.0)
    assert strays["cp"] > 0 and strays["cl"] > strays["cp"]
    bad = tmp_path / "lmatch.spice"
    bad.write_text(text.replace(".param lmatch_book", ".param other_book"))
    with pytest.raises(match_grid.StudyError, match="lmatch_book"):
        match_grid.written_strays(bad, 1.0)
