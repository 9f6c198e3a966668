from __future__ import annotations

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from okameas.p1db import source_peak_v  # noqa: E402
from okameas.p1db_run import bound_flag, bounds_passed, driver_offsets  # noqa: E402
from okameas.transient_post import PostError  # noqa: E402
from test_transient_meas import (  # noqa: E402
    F0, POST_LEVELS, POST_N, VDD, W, amp_out, figures, gate_vectors, load_post, post_plots, post_time,
    rippled_gates, write_ascii_raw)


def load_study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def set_constant(plot, name, value):
    plot.vectors[name] = np.r_[value, np.zeros(plot.vectors["time"].size - 1)]


def level_note(lines, state, level):
    return next(ln for ln in lines if ln.startswith(f"note: state {state} level {level:+.2f} dBm:"))


# --- the card's bounds, level by level -------------------------------------------------------

def test_bound_flag_names_each_bound_passed():
    assert bounds_passed(-2.0) == []
    assert bound_flag(-2.0) == "within the card's bounds"
    assert bound_flag(-2.10) == "PAST the long-term bound"
    assert bound_flag(-2.20) == "PAST the long-term and 20 ns bounds"
    assert bound_flag(-2.40) == "PAST the long-term, 20 ns and absolute bounds"


def test_p1db_post_flags_the_level_that_passes_a_bound():
    post = load_post("p1db_post")
    plots = post_plots()
    # only +6 dBm of state 31 reaches past the long-term bound; every other level stays at -1.5 V
    for p in plots:
        set_constant(p, "vgw_min", -1.5)
    index = len(POST_LEVELS) + POST_LEVELS.index(6.0)
    set_constant(plots[index], "vgw_min", -2.09)
    lines = post.analyse(plots)
    assert "(node a5, PAST the long-term bound)" in level_note(lines, 31, 6.0)
    for level in (5.5, 6.5):
        assert "within the card's bounds" in level_note(lines, 31, level)
    assert "within the card's bounds" in level_note(lines, 0, 6.0)
    assert any(ln.startswith("note: state 31: vgw first below the long-term bound (-2.071 V) at +6.00 dBm")
               for ln in lines)
    assert any(ln.startswith("note: state 31: vgw stays above the 20 ns bound") for ln in lines)


# --- the on-gate drivers' offset from vdd ----------------------------------------------------

def test_driver_offsets_of_a_rippled_gate_on_and_off():
    # state 31: sw2_3 is on, sw2_7 is off; a carrier of 0.3 V peak on top of the offset averages out
    plot = rippled_gates(31, {"sw2_3": 0.3}, offset={"sw2_3": -0.15, "sw2_7": 0.1, "f11_cap": -0.05})
    offsets = driver_offsets(plot, 31, 2 / F0, 8 / F0)
    assert "sw2_7" not in offsets and "f11_byp" not in offsets
    assert offsets["sw2_3"] == pytest.approx(0.15, abs=1e-3)
    assert offsets["f11_cap"] == pytest.approx(0.05, abs=1e-6)
    assert offsets["sw2_4"] == pytest.approx(0.0, abs=1e-9)


def test_p1db_post_prints_the_driver_offset_at_compression():
    post = load_post("p1db_post")
    plots = post_plots()
    for p in plots[len(POST_LEVELS):]:
        t = p.vectors["time"]
        p.vectors["sw2_3"] = p.vectors["sw2_3"] - 0.12 + 0.3 * np.cos(W * t)
        p.vectors["f22_cap"] = p.vectors["f22_cap"] - 0.04
    lines = post.analyse(plots)
    fig = figures(lines)
    assert fig["p1db_driver_offset_state31_v"] == pytest.approx(0.12, abs=2e-3)
    assert fig["p1db_driver_offset_state0_v"] == pytest.approx(0.0, abs=1e-9)
    assert "on-gate drivers 0.000 to 0.120 V off vdd on average (largest sw2_3)" in level_note(lines, 31, 3.0)
    assert "on-gate drivers 0.000 to 0.000 V" in level_note(lines, 0, 3.0)


@pytest.mark.parametrize("name", ["vdd", "sw2_3", "f11_cap", "vgw_min"])
def test_p1db_post_missing_vector_fails(name):
    post = load_post("p1db_post")
    plots = post_plots()
    del plots[len(POST_LEVELS) + 4].vectors[name]
    with pytest.raises(PostError, match=name):
        post.analyse(plots)


# --- the rating study's post -----------------------------------------------------------------

VB = 1.29  # well bias at 1.98 V, V
CROSS_DBM = 8.0  # where the synthetic line reaches -2.071 V


def rating_vgw(level, bend=0.0):
    k = (2.071 - VB) / source_peak_v(CROSS_DBM)
    a = source_peak_v(level)
    return -VB - k * a - bend * (a - source_peak_v(6.0)) * (a - source_peak_v(9.0))


def rating_plot(state, level, n_levels, bend=0.0):
    t = post_time(25e-9, POST_N)
    vs = source_peak_v(level) * np.cos(W * t)

    def const(x):
        return np.r_[x, np.zeros(t.size - 1)]
    return SimpleNamespace(name="Transient Analysis", vectors={
        "time": t, "v(vs)": vs, "v(vout)": amp_out(vs), "state": const(state), "level_dbm": const(level),
        "n_levels": const(n_levels), "t_end": const(25e-9), "n_cycles": const(POST_N),
        "vgw_min": const(rating_vgw(level, bend)), "vgw_node": const(3), **gate_vectors(t, [(0.0, state)])})


def rating_plots(state, levels=(6.0, 9.0), bend=0.0):
    return [rating_plot(state, lv, len(levels), bend) for lv in levels]


@pytest.mark.parametrize("state", [0, 13, 22, 31])
def test_rating_crossing_of_a_known_line(state):
    rating = load_study("rating_post")
    fig = figures(rating.analyse(rating_plots(state)))
    assert fig["rating_state"] == state
    assert fig["rating_in_dbm"] == pytest.approx(CROSS_DBM, abs=1e-3)
    assert fig["rating_vgw_min_6dbm_v"] == pytest.approx(rating_vgw(6.0), abs=1e-4)


def test_rating_extrapolates_and_says_so():
    rating = load_study("rating_post")
    lines = rating.analyse(rating_plots(5, levels=(3.0, 5.0)))
    assert figures(lines)["rating_in_dbm"] == pytest.approx(CROSS_DBM, abs=1e-3)
    assert any("extrapolated" in ln for ln in lines)


def test_rating_third_level_checks_the_line():
    rating = load_study("rating_post")
    fig = figures(rating.analyse(rating_plots(31, levels=(6.0, 7.5, 9.0))))
    assert fig["rating_check_vgw_error_v"] == pytest.approx(0.0, abs=1e-6)
    assert fig["rating_check_shift_db"] == pytest.approx(0.0, abs=1e-3)
    # a bent curve: the middle level sits 60 mV off the line, and the crossing moves by more than 0.1 dB
    with pytest.raises(PostError, match="two levels are not enough"):
        rating.analyse(rating_plots(31, levels=(6.0, 7.5, 9.0), bend=-0.5))


def test_rating_refuses_bad_runs():
    rating = load_study("rating_post")
    plots = rating_plots(4)
    del plots[1].vectors["vgw_min"]
    with pytest.raises(PostError, match="vgw_min"):
        rating.analyse(plots)
    with pytest.raises(PostError, match="states"):
        rating.analyse(rating_plots(4)[:1] + rating_plots(5)[1:])
    with pytest.raises(PostError, match="n_levels"):
        rating.analyse(rating_plots(4, levels=(6.0, 7.5, 9.0))[:2])
    flat = rating_plots(4)
    set_constant(flat[1], "vgw_min", rating_vgw(6.0))
    with pytest.raises(PostError, match="does not fall"):
        rating.analyse(flat)


def test_rating_summary_names_the_worst_state_and_refuses_a_gap(tmp_path):
    rating = load_study("rating_post")
    for state in range(32):
        folder = tmp_path / f"tt_high_supply_state_{state}.0"
        folder.mkdir()
        plots = rating_plots(state)
        if state == 9:  # reaches the bound 0.1 V earlier on the same slope: the worst state
            for p in plots:
                set_constant(p, "vgw_min", p.vectors["vgw_min"][0] - 0.1)
        write_ascii_raw(folder / "rating.raw", plots)
    lines = rating.summary(tmp_path)
    fig = figures([ln for ln in lines if " = " in ln])
    assert fig["rating_worst_state"] == 9
    assert fig["rating_worst_in_dbm"] < CROSS_DBM - 0.5
    assert sum(ln.startswith("| ") for ln in lines) == 33
    (tmp_path / "tt_high_supply_state_17.0" / "rating.raw").unlink()
    with pytest.raises(PostError, match="state.s. 17"):
        rating.summary(tmp_path)
