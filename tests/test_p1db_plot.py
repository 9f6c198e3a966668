import pytest

from okameas.p1db_plot import bound_crossing, sweep
from okameas.rawfile import RawFileError


def test_bound_crossing_interpolates_between_levels():
    levels = [0.0, 3.0, 6.0, 9.0]
    vgw = [-1.6, -1.8, -2.0, -2.2]
    assert bound_crossing(levels, vgw, -2.1) == pytest.approx(7.5)
    assert bound_crossing(levels[::-1], vgw[::-1], -2.1) == pytest.approx(7.5)
    assert bound_crossing(levels, vgw, -2.0) == pytest.approx(6.0)


def test_bound_crossing_none_and_first_level():
    assert bound_crossing([0.0, 3.0], [-1.5, -1.9], -2.071) is None
    assert bound_crossing([0.0, 3.0], [-2.2, -2.4], -2.071) == 0.0


def test_missing_and_truncated_raw_fail(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        sweep(tmp_path)
    (tmp_path / "p1db.raw").write_text("Title: p1db\nDate: x\nPlotname: Transient Analysis\n")
    with pytest.raises(RawFileError):
        sweep(tmp_path)
