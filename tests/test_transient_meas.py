from __future__ import annotations

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.p1db import (  # noqa: E402
    MeasurementError, P1dBError, UnsettledLevelError, WindowError, fundamental, p1db,
    peak_deviation, read_level, source_peak_v, source_power_dbm, window_mean)
from okameas.settle import SettleError, droop, rising_edges, settle_errors, wrap_deg  # noqa: E402
from okameas.gates import GATE_NAMES, attenuation_code, gate_rule  # noqa: E402
from okameas.transient_post import PostError, gates_mean  # noqa: E402

F0 = 2.45e9
W = 2 * math.pi * F0
G = 0.5  # voltage gain of the synthetic amplifier from its input port (-6 dB power gain)
VSAT = 0.45  # its tanh output limit, V


def load_post(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod  # dataclasses look their module up here
    spec.loader.exec_module(mod)
    return mod


def gate_vectors(t, words_at, vdd=None, eq=0):
    """The gate-driver outputs and vdd as a deck writes them: each gate at the rail the rule gives
    for the word in force (words_at: (from time, word) pairs in time order), ATT = 0 and EQ = eq."""
    vdd = VDD if vdd is None else vdd
    out = {}
    for g in GATE_NAMES:
        v = np.zeros(t.size)
        for t0, w in words_at:
            v[t >= t0] = vdd if gate_rule(w, att=attenuation_code(w, 0, eq))[g] else 0.0
        out[g] = v
    out["vdd"] = np.full(t.size, vdd)
    return out


def nonuniform_time(t_end, h_min, h_max, seed):
    """Random steps between h_min and h_max, ending exactly at t_end."""
    rng = np.random.default_rng(seed)
    h = rng.uniform(h_min, h_max, size=int(t_end / h_min) + 2)
    t = np.concatenate(([0.0], np.cumsum(h)))
    return np.append(t[t < t_end], t_end)


def amp_out(vs, vsat=VSAT):
    """Matched 50-ohm source into the amplifier: input vs/2, output vsat tanh(G vin / vsat)."""
    return vsat * np.tanh(G * (vs / 2) / vsat)


# --- fundamental --------------------------------------------------------------------------

def test_fundamental_nonuniform_sine_amplitude_and_phase():
    t = nonuniform_time(12 / F0, 0.2e-12, 1.5e-12, seed=1)
    amp, ph = 0.7, math.radians(37.0)
    v = 0.1 + amp * np.cos(W * t + ph) + 0.05 * np.cos(3 * W * t + 1.0)  # DC and 3rd rejected
    a = fundamental(t, v, F0, 1.234e-9, 8)  # window starts between samples
    assert abs(abs(a) / amp - 1) < 1e-4
    assert abs(np.angle(a) - ph) < 1e-4


def test_fundamental_window_past_data_raises():
    t = nonuniform_time(5 / F0, 0.5e-12, 1.5e-12, seed=2)
    v = np.cos(W * t)
    with pytest.raises(WindowError):
        fundamental(t, v, F0, 2 / F0, 4)  # ends at 6 cycles, data end at 5
    with pytest.raises(WindowError):
        fundamental(t, v, F0, -1e-12, 2)  # starts before the data


def test_fundamental_coarse_data_raises():
    t = np.linspace(0, 4 / F0, 4 * 16 + 1)  # 16 points a cycle: does not resolve the carrier
    with pytest.raises(WindowError):
        fundamental(t, np.cos(W * t), F0, 0.0, 2)


# --- window mean and peak ---------------------------------------------------------------------

def test_window_mean_of_carrier_on_dc_and_of_a_ramp():
    t = nonuniform_time(12 / F0, 0.2e-12, 1.5e-12, seed=4)
    v = 1.75 + 0.3 * np.cos(W * t + 0.4)
    assert window_mean(t, v, 2.1 / F0, 8.1 / F0) == pytest.approx(1.75, abs=2e-4)
    # a ramp's mean is its value at the middle, also with both ends between samples
    assert window_mean(t, 2e9 * t, 1.234e-9, 3.456e-9) == pytest.approx(2e9 * (1.234e-9 + 3.456e-9) / 2, rel=1e-9)


def test_peak_deviation_from_a_number_and_from_a_waveform():
    t = nonuniform_time(6 / F0, 0.2e-12, 1.0e-12, seed=6)
    rail = 1.8 + 0.05 * np.cos(W * t)
    v = rail - 0.2 * np.sin(W * t) ** 2  # dips only, by 0.2 V at most below the moving rail
    assert peak_deviation(t, v, rail, 1 / F0, 5 / F0) == pytest.approx(0.2, abs=1e-4)
    # against the fixed 1.8 V: 0.05 c - 0.2 (1 - c^2) is lowest at c = -1/8, -0.203125 V
    assert peak_deviation(t, v, 1.8, 1 / F0, 5 / F0) == pytest.approx(0.203125, abs=1e-4)
    assert peak_deviation(t, -v, 0.0, 1 / F0, 5 / F0) == pytest.approx(1.85, abs=1e-3)


def test_window_mean_and_peak_refuse_bad_input():
    t = nonuniform_time(4 / F0, 0.5e-12, 1.5e-12, seed=7)
    v = np.cos(W * t)
    with pytest.raises(WindowError):
        window_mean(t, v, 1 / F0, 5 / F0)
    with pytest.raises(MeasurementError):
        window_mean(t, v, 2 / F0, 1 / F0)
    with pytest.raises(MeasurementError):
        window_mean(t, v[:-1], 0.0, 1 / F0)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        window_mean(t, bad, 0.0, 1 / F0)
    with pytest.raises(MeasurementError):
        peak_deviation(t, v, np.zeros(t.size - 1), 0.0, 1 / F0)


# --- P1dB ---------------------------------------------------------------------------------

LEVELS = [-20.0, -17.0, -14.0, -11.0, -8.0, -5.0, -2.0] + [3.0 + 0.5 * k for k in range(15)]
N_CYC = 4


def hand_p1db(levels, vsat=VSAT):
    """The P1dB of the tanh amplifier from its describing function, by bisection.

    Small-signal gain is the gain at the lowest level, as p1db() defines it.
    """
    th = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def gain_db(u):  # fundamental of tanh(u cos) over u, in dB (G factored out)
        return 20 * math.log10(2 * np.mean(np.tanh(u * np.cos(th)) * np.cos(th)) / u)

    def u_of(level):
        return G * source_peak_v(level) / 2 / vsat

    target = gain_db(u_of(min(levels))) - 1.0
    lo, hi = u_of(min(levels)), 5.0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if gain_db(mid) > target else (lo, mid)
    return source_power_dbm(2 * vsat * lo / G)


def level_run(level, drift_db=0.0, seed=0, vsat=VSAT):
    """One level: time, source, output, t_end. drift_db: the output grows by this much from
    the earlier window to the later one (an exponential envelope, so exactly this much)."""
    t_end = 10 / F0
    t = nonuniform_time(t_end, 0.3e-12, 1.5e-12, seed)
    vs = source_peak_v(level) * np.cos(W * t)
    vout = amp_out(vs, vsat)
    if drift_db:
        vout = vout * 10 ** (drift_db / (N_CYC / F0) * (t - t_end) / 20)
    return t, vs, vout, t_end


def sweep(levels, drift=None, vsat=VSAT):
    """Gain and window change of each level, measured as the post does."""
    drift = drift or {}
    gains, changes = [], []
    for k, lv in enumerate(levels):
        t, vs, vout, t_end = level_run(lv, drift.get(lv, 0.0), seed=k, vsat=vsat)
        r = read_level(t, vout, F0, t_end, N_CYC)
        a_s = abs(fundamental(t, vs, F0, t_end - N_CYC / F0, N_CYC))
        gains.append(20 * math.log10(r.late / a_s) + 10 * math.log10(4))
        changes.append(r.change_db)
    return gains, changes


@pytest.fixture(scope="module")
def settled_sweep():
    return sweep(LEVELS)


def test_read_level_steady_and_drifting():
    t, vs, vout, t_end = level_run(0.0)
    r = read_level(t, vout, F0, t_end, N_CYC)
    assert abs(r.change_db) < 1e-3
    assert r.early == pytest.approx(r.late, rel=1e-4)
    t, vs, vout, t_end = level_run(0.0, drift_db=0.1)
    assert read_level(t, vout, F0, t_end, N_CYC).change_db == pytest.approx(0.1, abs=1e-3)
    with pytest.raises(WindowError):
        read_level(t, vout, F0, t_end, 6)  # two windows of 6 cycles need 12, the run has 10


def test_p1db_tanh_matches_hand_value(settled_sweep):
    gains, changes = settled_sweep
    r = p1db(LEVELS, gains, changes)
    assert not r.lower_bound
    assert abs(r.p1db_dbm - hand_p1db(LEVELS)) < 0.05
    assert r.small_signal_gain_db == pytest.approx(20 * math.log10(G), abs=0.02)
    assert r.compression_level_dbm > r.p1db_dbm
    assert abs(r.compression_change_db) < 1e-3
    assert not r.expanded


def test_p1db_levels_in_any_order(settled_sweep):
    gains, changes = settled_sweep
    ref = p1db(LEVELS, gains, changes).p1db_dbm
    order = np.random.default_rng(5).permutation(len(LEVELS))
    shuffled = p1db(np.array(LEVELS)[order], np.array(gains)[order], np.array(changes)[order])
    assert shuffled.p1db_dbm == pytest.approx(ref, abs=1e-12)


def bracket(settled_sweep):
    gains, changes = settled_sweep
    upper = p1db(LEVELS, gains, changes).compression_level_dbm
    return LEVELS[LEVELS.index(upper) - 1], upper


@pytest.mark.parametrize("which", ["upper", "lower"])
def test_unsettled_level_at_bracket_raises(settled_sweep, which):
    lower, upper = bracket(settled_sweep)
    bad = upper if which == "upper" else lower
    gains, changes = sweep(LEVELS, drift={bad: 0.1})
    with pytest.raises(UnsettledLevelError) as e:
        p1db(LEVELS, gains, changes)
    assert e.value.level_dbm == bad
    assert e.value.change_db == pytest.approx(0.1, abs=2e-3)
    assert f"{bad:+.2f} dBm" in str(e.value) and "+0.1" in str(e.value)


def test_unsettled_level_below_bracket_raises(settled_sweep):
    gains, changes = settled_sweep
    changes = list(changes)
    changes[LEVELS.index(-8.0)] = -0.1
    with pytest.raises(UnsettledLevelError) as e:
        p1db(LEVELS, gains, changes)
    assert e.value.level_dbm == -8.0


def test_unsettled_level_above_bracket_does_not_matter(settled_sweep):
    lower, upper = bracket(settled_sweep)
    above = LEVELS[LEVELS.index(upper) + 2]
    gains, changes = sweep(LEVELS, drift={above: 0.1})
    assert abs(changes[LEVELS.index(above)]) > 0.05
    ref = p1db(LEVELS, *settled_sweep)
    got = p1db(LEVELS, gains, changes)
    assert got.p1db_dbm == pytest.approx(ref.p1db_dbm, abs=1e-6)
    assert not got.lower_bound


def test_no_compression_gives_highest_level_as_lower_bound():
    levels = [-20.0, -15.0, -10.0, -5.0, -2.0]
    gains, changes = sweep(levels)
    r = p1db(levels, gains, changes)
    assert r.lower_bound
    assert r.p1db_dbm == -2.0
    assert r.compression_level_dbm == -2.0


def test_no_compression_with_an_unsettled_level_raises():
    levels = [-20.0, -15.0, -10.0, -5.0, -2.0]
    gains, changes = sweep(levels, drift={-2.0: 0.1})
    with pytest.raises(UnsettledLevelError):
        p1db(levels, gains, changes)


def test_expansion_is_reported_not_refused():
    levels = [-10.0, -5.0, 0.0, 3.0, 6.0]
    gains = [-6.0, -5.75, -5.7, -6.4, -7.3]  # +0.3 dB, then 1 dB down between 3 and 6 dBm
    r = p1db(levels, gains, [0.0] * 5)
    assert r.expanded and r.expansion_db == pytest.approx(0.3)
    assert r.expansion_level_dbm == 0.0
    assert r.p1db_dbm == pytest.approx(3.0 + 3.0 * (-7.0 + 6.4) / (-7.3 + 6.4))


def test_p1db_refuses_booleans_and_bad_input():
    with pytest.raises(TypeError):
        p1db([0.0, 1.0], [-6.0, -7.5], [True, True])
    with pytest.raises(P1dBError):
        p1db([0.0], [-6.0], [0.0])
    with pytest.raises(P1dBError):
        p1db([0.0, 0.0], [-6.0, -7.5], [0.0, 0.0])
    with pytest.raises(P1dBError):
        p1db([0.0, 1.0], [-6.0, float("nan")], [0.0, 0.0])


# --- settle -------------------------------------------------------------------------------

VDD = 1.8
LOGIC_DELAY = 0.3e-9  # from the STROBE edge to the switches: the phase moves only after it
FINAL_AFTER = 70e-9  # the settle post's ten time constants of the bleed node (7 ns at slow)


def strobe_wave(t, rises, width=10e-9, edge=0.2e-9):
    s = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (r + width - edge / 2)) / edge, 0, 1)
        s += VDD * (up - down)
    return s


def settle_time(rises, t_end, h, seed):
    """Random steps between h[0] and h[1] where something is read (each edge and the 10 ns after
    it, each final window), 0.25 ns elsewhere, ending exactly at t_end."""
    rng = np.random.default_rng(seed)
    nexts = list(rises[1:]) + [t_end]
    regions = [(r - 1e-9, r + 10e-9) for r in rises] + [(n - 2 / F0 - 0.2e-9, n) for n in nexts]
    parts = [np.arange(0.0, t_end, 0.25e-9)]
    for lo, hi in regions:
        steps = rng.uniform(h[0], h[1], size=int((hi - lo) / h[0]) + 2)
        parts.append(max(lo, 0.0) + np.concatenate(([0.0], np.cumsum(steps))))
    t = np.unique(np.concatenate(parts))
    return np.append(t[t < t_end], t_end)


def settle_run(rises, t_end, phases_deg, steps, seed=3, width=10e-9, h=(0.5e-12, 3e-12), dips=()):
    """A carrier whose phase, LOGIC_DELAY after each strobe rising edge k, jumps to
    phases_deg[k+1] + delta_k and then settles exponentially: delta_k exp(-(t - t_k)/tau_k).
    steps: [(delta_deg, tau)]. dips: [(depth, tau)] a droop of vdd after each edge, lowest
    (by depth) tau after it. Returns time, source, output, strobe and vdd."""
    t = settle_time(rises, t_end, h, seed)
    phi = np.full_like(t, math.radians(phases_deg[0]))
    vdd = np.full_like(t, VDD)
    for k, (edge, (delta, tau)) in enumerate(zip(rises, steps)):
        t_k = edge + LOGIC_DELAY
        after = t >= t_k
        phi[after] = math.radians(phases_deg[k + 1]) + math.radians(delta) * np.exp(-(t[after] - t_k) / tau)
    for edge, (depth, tau) in zip(rises, dips):
        x = np.clip((t - edge) / tau, 0, None)
        vdd -= depth * x * np.exp(1 - x)
    vs = 0.02 * np.cos(W * t)
    vout = 0.006 * np.cos(W * t + phi)
    return t, vs, vout, strobe_wave(t, rises, width=width), vdd


# The phase moves by about a third of its residual across the 2-cycle window, so the image
# term (at 2 f0) no longer integrates to zero: it shifts the reading by up to 0.02 deg,
# depending on the carrier's phase in the window.
ERR_TOL_DEG = 0.03


def expected_err(delta, tau):
    """delta exp(-(t - LOGIC_DELAY) / tau) averaged over the 2-cycle window from t = 5 ns."""
    span = 2 / F0
    return delta * math.exp(-(5e-9 - LOGIC_DELAY) / tau) * tau / span * (1 - math.exp(-span / tau))


def settle_plot(t, vs, vout, st, vdd, words_at, into=None, eq=0):
    vectors = {"time": t, "v(vs)": vs, "v(vout)": vout, "v(strobe)": st, **gate_vectors(t, words_at, eq=eq),
               "vdd": vdd, "eqpin": np.full(t.size, float(eq))}
    if into is not None:
        vectors["state_to"] = np.full(t.size, float(into))
    return SimpleNamespace(name="Transient Analysis", vectors=vectors)


SETTLE_EDGE = 20e-9
SETTLE_END = 100e-9   # the deck's: 80 ns after the strobe


def settle_runs(steps, phases=((175.0, -173.75), (-173.75, 175.0)), dips=((), ()), hold_lost=False,
                eq_steps=None, **kw):
    """The settle bench's three runs: from reset into 31, then from 31 (the operating point) into 0,
    with EQ low, then into 0 with EQ high. steps and dips hold one entry a transition (eq_steps, by
    default steps, those of the EQ run, of which the second is used); hold_lost lets WORD's change at
    10 ns through in each run into 0."""
    plots = []
    for eq, run_steps in ((0, steps), (1, steps if eq_steps is None else eq_steps)):
        for into, start, step, phase, dip in zip((31, 0), (0, 31), run_steps, phases, dips):
            if eq and into == 31:
                continue
            t, vs, vout, st, vdd = settle_run([SETTLE_EDGE], SETTLE_END, list(phase), [step], dips=dip, **kw)
            words = [(0.0, start), (SETTLE_EDGE, into)] if not (hold_lost and into == 0) else [(0.0, 31), (10e-9, 0)]
            plots.append(settle_plot(t, vs, vout, st, vdd, words, into, eq))
    return plots


def test_wrap_deg():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(190.0) == pytest.approx(-170.0)
    assert wrap_deg(-190.0) == pytest.approx(170.0)
    assert wrap_deg(540.0) == 180.0


def test_expected_err_is_the_window_from_5ns_not_about_it():
    # a window centred on 5 ns would read exp(+span / 2 tau) more: 1.31 times for tau = 1.5 ns
    centred = 40.0 * math.exp(-(5e-9 - LOGIC_DELAY) / 1.5e-9) * math.sinh(1 / F0 / 1.5e-9) / (1 / F0 / 1.5e-9)
    assert expected_err(40.0, 1.5e-9) < centred / 1.25


@pytest.mark.parametrize("steps", [
    [(-40.0, 1.5e-9), (25.0, 2.5e-9)],  # the larger error on the second transition
    [(25.0, 2.5e-9), (-40.0, 1.5e-9)],  # and on the first
])
def test_settle_known_error_at_5ns_both_orders(steps):
    rises = [10e-9, 300e-9]
    # phases near +-180 deg: the difference must be wrapped
    t, vs, vout, st, vdd = settle_run(rises, 590e-9, [175.0, -173.75, 175.0], steps)
    trs = settle_errors(t, vs, vout, st, VDD, F0, final_after=FINAL_AFTER)
    assert len(trs) == 2
    for tr, edge in zip(trs, rises):
        assert tr.edge_s == pytest.approx(edge, abs=1e-12)
    assert trs[0].phase_final_deg == pytest.approx(-173.75, abs=1e-3)
    assert trs[1].phase_final_deg == pytest.approx(175.0, abs=1e-3)
    for tr, (delta, tau) in zip(trs, steps):
        assert tr.err_deg == pytest.approx(expected_err(delta, tau), abs=ERR_TOL_DEG)
    post = load_post("settle_post")
    lines = dict(line.split(" = ") for line in post.analyse(settle_runs(steps)) if " = " in line)
    worst = max(abs(expected_err(*s)) for s in steps)
    assert float(lines["phase_err_5ns_deg"]) == pytest.approx(worst, abs=ERR_TOL_DEG)
    assert float(lines["settle_err_0_to_31_deg"]) == pytest.approx(expected_err(*steps[0]), abs=ERR_TOL_DEG)
    assert float(lines["settle_err_31_to_0_deg"]) == pytest.approx(expected_err(*steps[1]), abs=ERR_TOL_DEG)


@pytest.mark.parametrize("dips", [[(0.15, 2e-9), (0.06, 3e-9)], [(0.06, 3e-9), (0.15, 2e-9)]])
def test_settle_post_vdd_droop_after_each_edge_both_orders(dips):
    rises = [10e-9, 300e-9]
    t, vs, vout, st, vdd = settle_run(rises, 590e-9, [0.0, 10.0, 0.0], [(5.0, 1e-9)] * 2, dips=dips)
    for edge, (depth, tau) in zip(rises, dips):
        d, at = droop(t, vdd, edge, edge + 100e-9)
        assert d == pytest.approx(depth, rel=1e-3)
        assert at - edge == pytest.approx(tau, abs=0.05e-9)
    post = load_post("settle_post")
    runs = settle_runs([(5.0, 1e-9)] * 2, phases=((0.0, 10.0), (10.0, 0.0)), dips=([dips[0]], [dips[1]]))
    fig = figures(post.analyse(runs))
    assert fig["settle_vdd_droop_0_to_31_v"] == pytest.approx(dips[0][0], rel=1e-3)
    assert fig["settle_vdd_droop_31_to_0_v"] == pytest.approx(dips[1][0], rel=1e-3)


def test_droop_is_below_the_level_at_the_edge_and_refuses_bad_input():
    t = np.linspace(0, 20e-9, 2001)
    v = 1.7 + 0.02 * (t > 5e-9)  # a rise is no droop
    assert droop(t, v, 4e-9, 20e-9)[0] == pytest.approx(0.0, abs=1e-12)
    v = 1.8 - 0.1 * (t > 5e-9)
    assert droop(t, v, 4e-9, 20e-9)[0] == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(MeasurementError):
        droop(t, v, 4e-9, 30e-9)
    with pytest.raises(MeasurementError):
        droop(t, v[:-1], 4e-9, 10e-9)


@pytest.mark.parametrize("rises", [[10e-9], [10e-9, 40e-9, 70e-9], []])
def test_settle_other_than_two_edges_raises(rises):
    t, vs, vout, st, _ = settle_run(rises, 90e-9, [0.0] * (len(rises) + 1), [(5.0, 1e-9)] * len(rises))
    with pytest.raises(SettleError, match=f"found {len(rises)} STROBE rising edges"):
        settle_errors(t, vs, vout, st, VDD, F0)


def test_rising_edges_ignores_ringing_at_threshold():
    t = np.linspace(0, 10e-9, 10001)
    s = strobe_wave(t, [2e-9], width=5e-9)
    ring = (t > 2.1e-9) & (t < 2.5e-9)
    s[ring] = 0.5 * VDD + 0.05 * VDD * np.sin(2 * np.pi * 20e9 * t[ring])  # dithers about vdd/2
    assert rising_edges(t, s, 0.5 * VDD, 0.1 * VDD) == pytest.approx([2e-9], abs=1e-12)


def test_settle_run_too_short_raises():
    steps = [(20.0, 1e-9), (-20.0, 1e-9)]
    # the run ends 4 ns after the second edge: no room for the window at 5 ns
    t, vs, vout, st, _ = settle_run([10e-9, 40e-9], 44e-9, [0.0, 10.0, 0.0], steps)
    with pytest.raises(SettleError, match="too short"):
        settle_errors(t, vs, vout, st, VDD, F0)
    # the second edge 5.5 ns after the first: its final window overlaps the 5 ns one
    t, vs, vout, st, _ = settle_run([10e-9, 15.5e-9], 40e-9, [0.0, 10.0, 0.0], steps, width=3e-9)
    with pytest.raises(SettleError, match="too short"):
        settle_errors(t, vs, vout, st, VDD, F0)
    # the final windows 40 ns after each edge: settled by the function's default, not by the post's
    t, vs, vout, st, vdd = settle_run([10e-9, 50e-9], 90e-9, [0.0, 10.0, 0.0], steps)
    assert len(settle_errors(t, vs, vout, st, VDD, F0)) == 2
    with pytest.raises(SettleError, match="at least 70 ns after the edge"):
        settle_errors(t, vs, vout, st, VDD, F0, final_after=FINAL_AFTER)
    post = load_post("settle_post")
    short = []
    for into, start in ((31, 0), (0, 31)):
        t, vs, vout, st, vdd = settle_run([10e-9], 50e-9, [0.0, 10.0], steps[:1])
        short.append(settle_plot(t, vs, vout, st, vdd, [(0.0, start), (10e-9, into)], into))
    with pytest.raises(SettleError, match="at least 70 ns after the edge"):
        post.analyse(short)


def test_settle_post_wants_one_run_into_each_state_and_vdd():
    post = load_post("settle_post")
    into_31, into_0, into_0_eq = settle_runs([(5.0, 1e-9)] * 2)
    with pytest.raises(post.PostError, match="two runs strobe into state 31"):
        post.analyse([into_31, into_31])
    with pytest.raises(post.PostError, match="one run into each"):
        post.analyse([into_31, into_0])
    with pytest.raises(post.PostError, match="one run into each"):
        post.analyse([into_0])
    with pytest.raises(post.PostError, match="one run into each"):
        post.analyse([])
    into_0.vectors["state_to"][:] = 7.0
    with pytest.raises(post.PostError, match="into state 7"):
        post.analyse([into_31, into_0])
    del into_31.vectors["state_to"]
    with pytest.raises(post.PostError, match="state_to"):
        post.analyse([into_31])
    into_31, into_0, into_0_eq = settle_runs([(5.0, 1e-9)] * 2)
    del into_0.vectors["vdd"]
    with pytest.raises(post.PostError, match="vdd"):
        post.analyse([into_31, into_0, into_0_eq])
    into_31, into_0, into_0_eq = settle_runs([(5.0, 1e-9)] * 2)
    # an EQ run that reads as EQ low: its attenuator gates no longer follow the rule
    into_0_eq.vectors["eqpin"][:] = 0.0
    with pytest.raises(post.PostError, match=r"gate\(s\) differ"):
        post.analyse([into_31, into_0, into_0_eq])
    # two EQ-low runs into 0, and none with EQ high
    with pytest.raises(post.PostError, match="two runs strobe into state 0 with EQ = 0"):
        post.analyse([into_31, into_0, into_0])
    with pytest.raises(post.PostError, match="one run into each"):
        post.analyse([into_31, into_0])
    # a run with two strobes is not one of the bench's runs
    t, vs, vout, st, vdd = settle_run([10e-9, 300e-9], 590e-9, [0.0, 10.0, 0.0], [(5.0, 1e-9)] * 2)
    twice = settle_plot(t, vs, vout, st, vdd, [(0.0, 0), (10e-9, 31), (300e-9, 0)], 31)
    with pytest.raises(SettleError, match="found 2 STROBE rising edges"):
        post.analyse([twice, into_0])


# --- the p1db post on synthetic plots -------------------------------------------------------

POST_LEVELS = [-20.0, -10.0, -4.0] + [0.5 * k for k in range(19)]  # 0 to 9 dBm
POST_VSAT = {0: VSAT, 31: 0.38}
POST_N = 5  # 2.04 ns windows: at least one 2 ns time constant


def post_time(t_end, n):
    """Coarse steps up to the windows, then 48 points a cycle through both windows."""
    first = t_end - 2 * n / F0
    coarse = np.arange(0.0, first - 0.5e-9, 1e-9)
    fine = np.linspace(first - 0.2e-9, t_end, int((t_end - first + 0.2e-9) * F0 * 48) + 1)
    return np.concatenate((coarse, fine))


def vgw_of(level):
    """The synthetic varactor reading: the well 1.17 V above a line that swings 0.9 Vs_peak."""
    return -1.17 - 0.9 * source_peak_v(level)


def post_plot(state, level, t_end=25e-9, n=POST_N, drift_db=0.0, vs_scale=1.0, n_levels=None,
              vgw_node=5):
    t = post_time(t_end, n)
    vs = source_peak_v(level) * vs_scale * np.cos(W * t)
    vout = amp_out(vs / vs_scale, POST_VSAT[state])
    if drift_db:
        vout = vout * 10 ** (drift_db / (n / F0) * (t - t_end) / 20)

    def const(x):
        return np.r_[x, np.zeros(t.size - 1)]  # as ngspice writes a length-1 vector
    return SimpleNamespace(name="Transient Analysis", vectors={
        "time": t, "v(vs)": vs, "v(vout)": vout, "state": const(state), "level_dbm": const(level),
        "n_levels": const(len(POST_LEVELS) if n_levels is None else n_levels),
        "t_end": const(t_end), "n_cycles": const(n), "vgw_min": const(vgw_of(level)),
        "vgw_node": const(vgw_node), **gate_vectors(t, [(0.0, state)])})


def post_plots(levels=POST_LEVELS, **kw):
    return [post_plot(s, lv, n_levels=len(levels), **kw) for s in (0, 31) for lv in levels]


def figures(lines):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in lines if not ln.startswith("note:"))}


def compression_level(vsat):
    """The first level of POST_LEVELS at or past the hand P1dB: where the post reads vgw."""
    return min(lv for lv in POST_LEVELS if lv >= hand_p1db(POST_LEVELS, vsat))


@pytest.mark.parametrize("vsat", [{0: VSAT, 31: 0.38}, {0: 0.38, 31: VSAT}])
def test_p1db_post_prints_both_states_and_the_lower(vsat, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "POST_VSAT", vsat)
    post = load_post("p1db_post")
    lines = post.analyse(post_plots())
    fig = figures(lines)
    assert set(fig) == {"p1db_in_dbm", "p1db_state0_dbm", "p1db_state31_dbm",
                        "p1db_window_change_state0_db", "p1db_window_change_state31_db",
                        "p1db_vgw_min_state0_v", "p1db_vgw_min_state31_v", "p1db_gate_excursion_v",
                        "p1db_driver_offset_state0_v", "p1db_driver_offset_state31_v"}
    for s in (0, 31):
        assert fig[f"p1db_state{s}_dbm"] == pytest.approx(hand_p1db(POST_LEVELS, vsat[s]), abs=0.05)
        assert fig[f"p1db_vgw_min_state{s}_v"] == pytest.approx(vgw_of(compression_level(vsat[s])), abs=1e-3)
    assert fig["p1db_vgw_min_state0_v"] != fig["p1db_vgw_min_state31_v"]
    assert fig["p1db_in_dbm"] == min(fig["p1db_state0_dbm"], fig["p1db_state31_dbm"])
    assert 0 <= fig["p1db_window_change_state0_db"] < 1e-3
    assert fig["p1db_gate_excursion_v"] == pytest.approx(0.0, abs=1e-9)
    notes = [ln for ln in lines if ln.startswith("note:")]
    assert sum(n.startswith(("note: state 0 level", "note: state 31 level")) for n in notes) \
        == 2 * len(POST_LEVELS)
    assert not any(" = " in n for n in notes)  # a note is never read as a figure


def test_p1db_post_vgw_bound_notes():
    post = load_post("p1db_post")
    plots = post_plots()
    plots.reverse()  # levels in any order
    lines = post.analyse(plots)
    for bound, name in post.VGW_BOUNDS:
        first = min(lv for lv in POST_LEVELS if vgw_of(lv) < bound)
        for s in (0, 31):
            assert any(ln.startswith(f"note: state {s}: vgw first below {name} ({bound:.3f} V) at "
                                     f"{first:+.2f} dBm") and "node a5" in ln for ln in lines)
    # from +1.5 dBm straight to +20 dBm: compressed, and the first level past every bound
    levels = [lv for lv in POST_LEVELS if lv <= 1.5] + [20.0]
    lines = post.analyse(post_plots(levels=levels))
    assert any("state 0: vgw first below the long-term bound (-2.071 V) at +20.00 dBm" in ln for ln in lines)


def test_p1db_post_vgw_node_names_and_bad_readings():
    from okameas.p1db_run import node_name
    post = load_post("p1db_post")
    assert [node_name(i) for i in (0, 13, 14, 27)] == ["a0", "a13", "b0", "b13"]
    for bad in (28, -1, 3.5):
        with pytest.raises(post.PostError, match="vgw_node"):
            node_name(bad)
    plots = post_plots()
    plots[3] = post_plot(0, POST_LEVELS[3], vgw_node=28)
    with pytest.raises(post.PostError, match="vgw_node"):
        post.analyse(plots)
    plots = post_plots()
    del plots[5].vectors["vgw_min"]
    with pytest.raises(post.PostError, match="vgw_min"):
        post.analyse(plots)
    plots = post_plots()
    plots[5].vectors["vgw_min"][0] = float("nan")
    with pytest.raises(post.PostError, match="vgw_min"):
        post.analyse(plots)


@pytest.mark.parametrize("ripples, worst", [
    (((0, 3.0, 0.3), (31, 5.0, 0.2)), (0, "+3.00 dBm")),
    (((0, 3.0, 0.2), (31, 5.0, 0.3)), (31, "+5.00 dBm")),
])
def test_p1db_post_gate_excursion_is_the_largest_run(ripples, worst):
    post = load_post("p1db_post")
    plots = post_plots()
    for state, level, amp in ripples:
        p = plots[(0 if state == 0 else len(POST_LEVELS)) + POST_LEVELS.index(level)]
        p.vectors["f22_byp"] = p.vectors["f22_byp"] + amp * np.cos(W * p.vectors["time"])
    lines = post.analyse(plots)
    assert figures(lines)["p1db_gate_excursion_v"] == pytest.approx(0.3, abs=2e-3)
    assert any(f"(state {worst[0]}, {worst[1]}, f22_byp)" in ln for ln in lines)


def test_p1db_post_without_compression_fails():
    post = load_post("p1db_post")
    low = [lv for lv in POST_LEVELS if lv <= 2.0]
    with pytest.raises(post.PostError, match="never dropped by 1 dB"):
        post.analyse(post_plots(levels=low))


def test_p1db_post_missing_state_or_plot_fails():
    post = load_post("p1db_post")
    plots = post_plots()
    with pytest.raises(post.PostError, match="state 31"):
        post.analyse([p for p in plots if p.vectors["state"][0] == 0])
    with pytest.raises(post.PostError, match="state 31: .* n_levels"):
        post.analyse(plots[:-1])
    with pytest.raises(post.PostError, match="state 0: .* n_levels"):
        post.analyse(plots[1:])
    del plots[2].vectors["n_levels"]
    with pytest.raises(post.PostError, match="n_levels"):
        post.analyse(plots)


def test_p1db_post_unsettled_bracket_fails():
    post = load_post("p1db_post")
    plots = post_plots()
    plots[POST_LEVELS.index(6.5)] = post_plot(0, 6.5, drift_db=0.1)  # state 0's bracket
    with pytest.raises(post.PostError, match=r"state 0: level \+6.50 dBm is not settled"):
        post.analyse(plots)


def test_p1db_post_short_run_or_wrong_source_fails():
    post = load_post("p1db_post")
    with pytest.raises(post.PostError, match="ten time constants"):
        post.analyse([post_plot(0, 0.0, t_end=15e-9)])
    with pytest.raises(post.PostError, match="shorter than a time constant"):
        post.analyse([post_plot(0, 0.0, n=4)])
    with pytest.raises(post.PostError, match="source vs"):
        post.analyse([post_plot(0, 0.0, vs_scale=2.0)])


# --- the gate check under a large carrier (risk R2) ------------------------------------------

def rippled_gates(word, ripple, offset=None):
    """A plot whose gates sit at their rails with a carrier of ripple[gate] V peak on each."""
    t = nonuniform_time(12 / F0, 0.5e-12, 2e-12, seed=8)
    vectors = {"time": t, **gate_vectors(t, [(0.0, word)])}
    for g, amp in ripple.items():
        vectors[g] = vectors[g] + amp * np.cos(W * t + 0.3)
    for g, dc in (offset or {}).items():
        vectors[g] = vectors[g] + dc
    return SimpleNamespace(name="Transient Analysis", vectors=vectors)


@pytest.mark.parametrize("ripple, worst", [
    ({"f11_byp": 0.25, "sw2_4": 0.1}, "f11_byp"),
    ({"f11_byp": 0.1, "sw2_4": 0.25}, "sw2_4"),
])
def test_gates_mean_passes_a_rippled_rail_and_names_the_largest_excursion(ripple, worst):
    # 0.25 V peak is beyond the 10 % rail band, so a single sample at a crest would fail
    plot = rippled_gates(0, ripple)
    excursion, gate = gates_mean(plot, 0, 2 / F0, 8 / F0)
    assert gate == worst
    assert excursion == pytest.approx(0.25, abs=2e-3)


def test_gates_mean_fails_on_a_mean_off_its_rail_or_a_missing_gate():
    plot = rippled_gates(31, {"f11_byp": 0.1}, offset={"sw1_3": -0.3})
    with pytest.raises(PostError, match="sw1_3"):
        gates_mean(plot, 31, 2 / F0, 8 / F0)
    plot = rippled_gates(31, {})
    del plot.vectors["f22_cap"]
    with pytest.raises(PostError, match="f22_cap"):
        gates_mean(plot, 31, 2 / F0, 8 / F0)
    plot = rippled_gates(31, {})
    with pytest.raises(MeasurementError):
        gates_mean(plot, 31, 8 / F0, 14 / F0)  # past the data


# --- the posts end to end, through okameas.rawfile --------------------------------------------

def write_ascii_raw(path, plots):
    """An ngspice ASCII raw file (as `set filetype=ascii`, `set appendwrite` write it)."""
    with open(path, "w") as f:
        for p in plots:
            names = list(p.vectors)
            n = p.vectors["time"].size
            f.write("Title: synthetic\nDate: none\nPlotname: Transient Analysis\nFlags: real\n")
            f.write(f"No. Variables: {len(names)}\nNo. Points: {n}\nVariables:\n")
            for i, nm in enumerate(names):
                kind = "time" if nm == "time" else ("voltage" if nm.startswith("v(") else "notype dims=1")
                f.write(f"\t{i}\t{nm}\t{kind}\n")
            f.write("Values:\n")
            cols = [p.vectors[nm] for nm in names]
            for k in range(n):
                f.write(f" {k}\t{cols[0][k]:.15e}\n")
                for c in cols[1:]:
                    f.write(f"\t{c[k]:.15e}\n")
                f.write("\n")


def run_post(name, raw):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), str(raw)],
                          capture_output=True, text=True, env=env, timeout=120)


def test_p1db_post_end_to_end_and_truncated(tmp_path):
    raw = tmp_path / "p1db.raw"
    write_ascii_raw(raw, post_plots(levels=[-20.0, 0.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]))
    ok = run_post("p1db_post", raw)
    assert ok.returncode == 0, ok.stderr
    assert "p1db_in_dbm = " in ok.stdout
    text = raw.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) - 2000])
    bad = run_post("p1db_post", cut)
    assert bad.returncode != 0
    assert " = " not in bad.stdout
    assert bad.stderr.strip()


def test_settle_post_end_to_end_and_truncated(tmp_path):
    raw = tmp_path / "settle.raw"
    write_ascii_raw(raw, settle_runs([(5.0, 1e-9)] * 2, phases=((0.0, 10.0), (10.0, 0.0)), h=(3e-12, 8e-12)))
    ok = run_post("settle_post", raw)
    assert ok.returncode == 0, ok.stderr
    assert "phase_err_5ns_deg = " in ok.stdout
    text = raw.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    bad = run_post("settle_post", cut)
    assert bad.returncode != 0
    assert " = " not in bad.stdout


# --- risk R2: a level or a phase taken in the wrong state is no figure ------------------------

def test_p1db_post_swapped_gate_prints_no_figure(tmp_path):
    plots = post_plots(levels=[-20.0, 0.0, 2.0])
    plots[4].vectors["f11_byp"], plots[4].vectors["f11_cap"] = (plots[4].vectors["f11_cap"],
                                                                plots[4].vectors["f11_byp"])
    raw = tmp_path / "p1db.raw"
    write_ascii_raw(raw, plots)
    res = run_post("p1db_post", raw)
    assert res.returncode != 0
    assert " = " not in res.stdout
    assert "state 31" in res.stderr and "f11_byp" in res.stderr and "f11_cap" in res.stderr


def test_settle_post_lost_hold_prints_no_figure():
    """The latches let WORD's change at 10 ns through: state 0 before the strobe into 0."""
    post = load_post("settle_post")
    with pytest.raises(post.PostError, match="word 31"):
        post.analyse(settle_runs([(5.0, 1e-9)] * 2, hold_lost=True))
