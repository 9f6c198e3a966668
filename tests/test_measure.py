import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from okameas import synth
from okameas.bench import load_run
from okameas.post import main as post_main
from okameas.gates import GATE_NAMES, GateError, check_gates, gate_rule
from okameas.sparams import (F0, STEP_DEG, Z0, figures, gain_rms, il_avg, phase_errors,
                             phase_rms, phase_rms_ref0, phase_stats, rms_about_mean, two_port,
                             worst_reflection, wrap_deg, match_centre)

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "sparams_post.py"
FREQ = np.linspace(2.40e9, 2.50e9, 11)
W = np.arange(32)
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$")


def make_s21(err_deg, freq=FREQ, base_deg=0.0, gain_db=-5.0):
    """S21[w, f] with phi_w = base + w 11.25 deg f/F0 + err (err per state, or [state, f])."""
    err = np.asarray(err_deg, float)
    err = err[:, None] if err.ndim == 1 else err
    base = np.broadcast_to(np.asarray(base_deg, float), (len(freq),))
    phi = base[None, :] + W[:, None] * STEP_DEG * freq[None, :] / F0 + err
    g = np.broadcast_to(np.asarray(gain_db, float), (32,))[:, None]
    return 10 ** (g / 20) * np.exp(-1j * np.deg2rad(phi))


def networks(s21, s11=0.05, s22=0.05, freq=FREQ):
    s = np.zeros((32, len(freq), 2, 2), complex)
    s[:, :, 1, 0] = s[:, :, 0, 1] = s21
    s[:, :, 0, 0] = s11
    s[:, :, 1, 1] = s22
    fr = skrf.Frequency.from_f(freq, unit="Hz")
    return [skrf.Network(frequency=fr, s=s[w], z0=Z0) for w in range(32)]


# ---------------------------------------------------------------- wrapping
def test_wrap_range():
    x = np.array([-540.0, -180.0, -179.999, 0.0, 180.0, 180.001, 359.0, 540.0, -1e-17])
    y = wrap_deg(x)
    assert np.all((y > -180) & (y <= 180))
    np.testing.assert_allclose(y, [180, 180, -179.999, 0, 180, -179.999, -1, 180, -1e-17],
                               atol=1e-9)


# ---------------------------------------------------------------- known rms
RNG = np.random.default_rng(20261220)
E = RNG.normal(0.0, 3.0, 32)


def test_known_rms_error():
    s21 = make_s21(E)
    assert phase_rms(s21, FREQ).value == pytest.approx(np.std(E), abs=1e-9)
    ref0 = np.sqrt(np.mean((E - E[0]) ** 2))
    assert phase_rms_ref0(s21, FREQ).value == pytest.approx(ref0, abs=1e-9)
    figs = figures(networks(s21))
    assert figs["phase_rms_deg"] == pytest.approx(np.std(E), abs=1e-9)
    assert figs["phase_rms_ref0_deg"] == pytest.approx(ref0, abs=1e-9)


def test_known_rms_error_varies_over_band():
    scale = 1 + 0.5 * (FREQ - 2.45e9) / 0.05e9            # 0.5 .. 1.5, worst at 2.50 GHz
    s21 = make_s21(np.outer(E, scale))
    w = phase_rms(s21, FREQ)
    assert w.value == pytest.approx(1.5 * np.std(E), abs=1e-9)
    assert w.freq_hz == 2.50e9
    s21 = make_s21(np.outer(E, scale[::-1]))               # worst at 2.40 GHz
    w = phase_rms(s21, FREQ)
    assert (w.value, w.freq_hz) == (pytest.approx(1.5 * np.std(E), abs=1e-9), 2.40e9)


# ---------------------------------------------------------------- wrapping across +-180
def test_phases_wrapping_across_180():
    """A base phase that makes the S21 phases of the states straddle +-180 changes nothing."""
    ref = phase_rms(make_s21(E), FREQ).value
    for off in np.arange(0.0, 360.0, 15.0):
        s21 = make_s21(E, base_deg=off + 1000.0 * FREQ / F0)
        ang = np.angle(s21, deg=True)
        assert ang.max() > 150 and ang.min() < -150
        assert phase_rms(s21, FREQ).value == pytest.approx(ref, abs=1e-9)


def test_error_set_with_mean_near_180():
    """State 0 against 31 states near 180 deg: the errors straddle the cut."""
    k = np.concatenate([[0.0], 178.0 + RNG.normal(0.0, 1.0, 31)])
    e = phase_errors(make_s21(k), FREQ)
    assert np.any(e > 170) and np.any(e < -170)            # they do straddle it
    circ = np.degrees(np.angle(np.mean(np.exp(1j * np.deg2rad(k)))))
    assert np.all(np.abs(k - circ) < 180)                  # k is the set unwrapped about it
    assert phase_rms(make_s21(k), FREQ).value == pytest.approx(np.std(k), abs=1e-9)
    # The same set, states moved by whole turns: same figure.
    k2 = k + 360.0 * RNG.integers(-2, 3, 32)
    assert phase_rms(make_s21(k2), FREQ).value == pytest.approx(np.std(k), abs=1e-9)
    # The state-0-referred figure wraps: about 180 deg for most states.
    assert phase_rms_ref0(make_s21(k), FREQ).value == pytest.approx(
        np.sqrt(np.mean(wrap_deg(k) ** 2)), abs=1e-9)


def test_rms_about_mean_does_not_depend_on_the_cut():
    sym = np.array([179.0, -179.0, 178.0, -178.0, 180.0, -177.0, 177.0, 176.5])
    known = np.std(np.where(sym < 0, sym + 360, sym))      # mean near 180
    assert rms_about_mean(sym) == pytest.approx(known, abs=1e-9)
    for c in np.linspace(-360.0, 360.0, 97):
        assert rms_about_mean(wrap_deg(E + c)) == pytest.approx(np.std(E), abs=1e-9)
        assert rms_about_mean(wrap_deg(sym + c)) == pytest.approx(known, abs=1e-9)


# ---------------------------------------------------------------- DR5: sign, DR7: ramp
def test_ideal_delay_scores_zero_and_its_mirror_fails():
    tau0 = STEP_DEG / 360.0 / F0
    tau = 0.4e-9 + W[:, None] * tau0
    ideal = 0.3 * np.exp(-1j * 2 * np.pi * FREQ[None, :] * tau)   # a delay: phi grows
    figs = figures(networks(ideal))
    assert figs["phase_rms_deg"] < 1e-9 and figs["phase_rms_ref0_deg"] < 1e-9
    assert abs(figs["phase_ramp_pct"]) < 1e-9 and figs["phase_residual_rms_deg"] < 1e-9
    mirror = 0.3 * np.exp(+1j * 2 * np.pi * FREQ[None, :] * W[:, None] * tau0)
    assert figures(networks(mirror))["phase_rms_deg"] > 60.0      # limit 6 deg


def test_ramp_and_residual():
    """1 % too much delay is a 1 % ramp with no residual; a ramp plus a known pattern."""
    s21 = make_s21(np.outer(W, 0.01 * STEP_DEG * FREQ / F0))
    figs = figures(networks(s21))
    assert figs["phase_ramp_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figs["phase_residual_rms_deg"] < 1e-9 and figs["phase_residual_worst_deg"] < 1e-9
    assert figs["phase_rms_deg"] == pytest.approx(0.01 * STEP_DEG * 2.5 / 2.45 * np.std(W),
                                                  abs=1e-9)
    assert figs["phase_rms_freq_hz"] == 2.50e9
    pattern = np.where(W % 2 == 0, 1.0, -1.0) - 0.5 * (W == 0)      # not a line
    fit = np.polyfit(W, pattern, 1)
    resid = pattern - np.polyval(fit, W)
    s21 = make_s21(np.outer(W, -0.02 * STEP_DEG * FREQ / F0) + pattern[:, None])
    figs = figures(networks(s21))
    k = figs["phase_rms_freq_hz"]
    assert figs["phase_ramp_pct"] == pytest.approx(-2.0 + 100 * fit[0] / (STEP_DEG * k / F0),
                                                   abs=1e-9)
    assert figs["phase_residual_rms_deg"] == pytest.approx(np.sqrt(np.mean(resid ** 2)), abs=1e-9)


# ---------------------------------------------------------------- picks in both orders
def test_worst_reflection_state_first_and_last_and_reversed():
    s11 = np.full((32, 11), 0.1 + 0j)
    s11[0, 4] = 0.4                                        # worst state first
    nets = networks(make_s21(E), s11=s11)
    figs = figures(nets)
    assert (figs["s11_state"], figs["s11_freq_hz"]) == (0, FREQ[4])
    assert figs["s11_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-12)
    figs_rev = figures(nets[::-1])                         # the same state now last
    assert (figs_rev["s11_state"], figs_rev["s11_freq_hz"]) == (31, FREQ[4])
    s22 = np.full((32, 11), 0.1 + 0j)
    s22[31, 10] = -0.5j                                    # worst S22 in the last state
    figs = figures(networks(make_s21(E), s22=s22))
    assert (figs["s22_state"], figs["s22_freq_hz"]) == (31, 2.50e9)


def test_worst_pick_ties():
    s11 = np.full((32, 11), 0.1 + 0j)
    s11[[3, 17, 30], :] = 0.3                              # equal in three states, all freqs
    s11[3, :4] = 0.3j                                      # same magnitude, other phase
    w = worst_reflection(s11, FREQ)
    assert (w.state, w.freq_hz) == (3, 2.40e9)
    w = worst_reflection(s11[::-1], FREQ)                  # states reversed: 1, 14, 28
    assert (w.state, w.freq_hz) == (1, 2.40e9)
    w = worst_reflection(s11[:, ::-1], FREQ[::-1])         # frequencies reversed
    assert (w.state, w.freq_hz) == (3, 2.40e9)
    # Gain and loss ties over the band go to the lowest frequency, whatever the order.
    mag = np.tile(10 ** (np.linspace(-5.5, -4.5, 32) / 20)[:, None], (1, 11))
    for f, m in ((FREQ, mag), (FREQ[::-1], mag[:, ::-1])):
        assert gain_rms(m, f).freq_hz == 2.40e9 and il_avg(m, f).freq_hz == 2.40e9
        assert gain_rms(m, f).value == pytest.approx(np.std(np.linspace(-5.5, -4.5, 32)), abs=1e-12)
        assert il_avg(m, f).value == pytest.approx(5.0, abs=1e-12)


def test_frequency_order_and_state_order_do_not_change_figures():
    scale = 1 + 0.3 * np.sin(np.arange(11))
    s21 = make_s21(np.outer(E, scale), gain_db=-5 + 0.1 * E)
    fwd = phase_stats(s21, FREQ)
    rev = phase_stats(s21[:, ::-1], FREQ[::-1])
    for key in ("rms", "ref0", "ramp_pct", "residual_rms"):
        assert np.array_equal(fwd[key], rev[key])
    for fn in (phase_rms, phase_rms_ref0, gain_rms, il_avg):
        assert fn(s21, FREQ) == fn(s21[:, ::-1], FREQ[::-1])
    nets = networks(s21, s11=RNG.normal(0, 0.1, (32, 11)) + 0j)
    order = RNG.permutation(32)
    shuffled = {int(w): nets[w] for w in order}            # a dict in shuffled order
    assert figures(shuffled) == figures(nets)


def test_gain_and_loss_known():
    g = -6.0 + RNG.normal(0, 0.4, 32)
    s21 = make_s21(E, gain_db=g)
    assert gain_rms(s21, FREQ).value == pytest.approx(np.std(g), abs=1e-9)
    assert il_avg(s21, FREQ).value == pytest.approx(-np.mean(g), abs=1e-9)


def test_figures_need_32_states_and_finite_data():
    nets = networks(make_s21(E))
    with pytest.raises(ValueError, match="31 states"):
        figures(nets[:31])
    s21 = make_s21(E)
    s21[5, 3] = np.nan
    with pytest.raises(ValueError, match="state 5"):
        phase_rms(s21, FREQ)


def test_figures_use_the_band_only():
    f = np.linspace(2.30e9, 2.60e9, 31)
    err = np.outer(E, np.where((f >= 2.40e9 - 1) & (f <= 2.50e9 + 1), 1.0, 10.0))
    figs = figures(networks(make_s21(err, freq=f), freq=f))
    assert figs["phase_rms_deg"] == pytest.approx(np.std(E), abs=1e-9)
    with pytest.raises(ValueError, match="does not cover"):
        figures(networks(make_s21(E, freq=FREQ[:-1]), freq=FREQ[:-1]))


# ---------------------------------------------------------------- two-port from the sp vectors
def test_two_port_places_each_parameter():
    """Four different complex values, none the transpose of another: S21 is b2 / a1."""
    f = np.array([2.40e9, 2.45e9, 2.50e9])
    s11, s21, s12, s22 = (np.full(3, v) for v in (0.1 + 0.2j, -0.6 + 0.1j, 0.02 - 0.03j, -0.3j))
    net = two_port(f, s11, s21, s12, s22)
    assert isinstance(net, skrf.Network) and np.allclose(net.z0, 50.0)
    np.testing.assert_array_equal(net.s[:, 1, 0], s21)
    np.testing.assert_array_equal(net.s[:, 0, 1], s12)
    np.testing.assert_array_equal(net.s[:, 0, 0], s11)
    np.testing.assert_array_equal(net.s[:, 1, 1], s22)
    np.testing.assert_array_equal(net.f, f)


def test_two_port_rejects_nan_and_wrong_length():
    f = FREQ
    good = [np.full(11, 0.1 + 0j), np.full(11, 0.5 + 0j), np.full(11, 0.5 + 0j), np.full(11, 0.1 + 0j)]
    bad = [v.copy() for v in good]
    bad[3][4] = np.nan
    with pytest.raises(ValueError, match="s22 is not finite.*2.4400 GHz"):
        two_port(f, *bad)
    with pytest.raises(ValueError, match=r"s12 has shape \(10,\)"):
        two_port(f, good[0], good[1], good[2][:10], good[3])
    with pytest.raises(ValueError, match="frequencies must be finite and positive"):
        two_port(-f, *good)


# ---------------------------------------------------------------- gate check
def rail_values(word, vdd=1.8, j=3):
    return {g: (vdd if on else 0.0) for g, on in gate_rule(word, j).items()}


def test_rule_spot_words():
    r = gate_rule(0)
    assert [r[f"sw1_{i}"] for i in range(14)] == [True, False, False, False] + [True] * 10
    assert [r[f"sw2_{i}"] for i in range(14)] == [False] + [True] * 13
    assert (r["f11_byp"], r["f11_cap"], r["f22_byp"], r["f22_cap"]) == (True, False, True, False)
    r = gate_rule(31)                                      # k = 7: cells 8..10 stub, 11..13 short
    assert [r[f"sw1_{i}"] for i in range(14)] == [False] * 7 + [True] + [False] * 3 + [True] * 3
    assert (r["f11_byp"], r["f11_cap"], r["f22_byp"], r["f22_cap"]) == (False, True, False, True)
    r = gate_rule(31, j=4)
    assert [r[f"sw1_{i}"] for i in range(14)] == [False] * 7 + [True] + [False] * 4 + [True] * 2


def test_gate_check_passes_every_correct_word():
    for w in range(32):
        assert check_gates(w, rail_values(w), 1.8) == []
        # 9 % of vdd off either rail still counts as the rail.
        near = {g: (v - 0.162 if v else 0.162) for g, v in rail_values(w).items()}
        assert check_gates(w, near, 1.8) == []


def test_gate_check_reports_f11_swapped():
    v = rail_values(5)                                     # bit0 = 1: cap on, bypass off
    v["f11_byp"], v["f11_cap"] = v["f11_cap"], v["f11_byp"]
    lines = check_gates(5, v, 1.8)
    assert len(lines) == 2
    assert "f11_byp" in lines[0] and "1.800 V" in lines[0] and "the other rail" in lines[0]
    assert "rule gives off" in lines[0]
    assert "f11_cap" in lines[1] and "0.000 V" in lines[1] and "rule gives on" in lines[1]


def test_gate_check_mid_rail_and_nan():
    v = rail_values(9)
    v["sw2_3"] = 0.9
    v["sw1_0"] = float("nan")
    v["sw2_0"] = 0.2                                       # 11 % of vdd from 0
    lines = check_gates(9, v, 1.8)
    assert len(lines) == 3 and all("neither rail" in ln for ln in lines)


def test_gate_check_missing_name_errors():
    v = rail_values(7)
    del v["f22_cap"]
    with pytest.raises(GateError, match="f22_cap"):
        check_gates(7, v, 1.8)
    with pytest.raises(GateError, match="vdd"):
        check_gates(7, rail_values(7), float("nan"))


# ---------------------------------------------------------------- the post script
def run_post(run_dir, env_dir=True):
    env = {"PATH": "/usr/bin:/bin", "PYTHONDONTWRITEBYTECODE": "1"}
    args = [sys.executable, str(POST)]
    if env_dir:
        env["SIGNOFF_DIR"] = str(run_dir)
    elif run_dir is not None:
        args.append(str(run_dir))
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def post_inproc(run_dir, capsys):
    """okameas.post.main, as the script calls it, in this process (faster than a subprocess)."""
    capsys.readouterr()
    rc = post_main(str(run_dir))
    out = capsys.readouterr()
    return Result(rc, out.out, out.err)


def figure_lines(stdout):
    return [ln for ln in stdout.splitlines() if FIGURE_LINE.match(ln)]


def shifter():
    err = 2.0 * np.sin(2 * np.pi * W / 7.0) + 0.05 * W
    gain = -5.0 - 0.02 * W
    s11 = np.full((32, 11), 0.08 + 0j)
    s11[12, 10] = 0.2
    s = synth.shifter_s(FREQ, err, gain, s11=0.08)
    s[:, :, 0, 0] = s11
    return s


@pytest.fixture(scope="module")
def good_text():
    return synth.sparams_raw_text(FREQ, shifter())


def test_post_prints_figures(tmp_path, good_text):
    (tmp_path / "sparams.raw").write_text(good_text)
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    lines = figure_lines(res.stdout)
    names = [ln.split("=")[0].strip() for ln in lines]
    assert names == ["gate_failures", "phase_rms_deg", "gain_rms_db", "il_avg_db", "s11_db", "s22_db",
                     "phase_rms_ref0_deg", "phase_ramp_pct", "phase_residual_rms_deg",
                     "s11_least_db", "s11_low_edge_db", "s11_high_edge_db",
                     "s22_least_db", "s22_low_edge_db", "s22_high_edge_db", "s11_centre_ghz", "s22_centre_ghz"]
    got = {n: float(ln.split("=")[1]) for n, ln in zip(names, lines)}
    for port in ("s11", "s22"):
        got[f"{port}_centre_hz"] = got.pop(f"{port}_centre_ghz") * 1e9
    names = [n.replace("_ghz", "_hz") for n in names]
    assert got.pop("gate_failures") == 0
    names = names[1:]
    s = shifter()
    ref = figures([skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="Hz"), s=s[w], z0=50)
                   for w in range(32)])
    for n in names:
        assert got[n] == pytest.approx(ref[n], abs=2e-6), n
    assert "note: worst S11 in state 12 at 2.500 GHz" in res.stdout
    csv = (tmp_path / "phase_error.csv").read_text().splitlines()
    assert len(csv) == 12 and csv[0].split(",")[:2] == ["freq_hz", "e_00_deg"]
    assert len(csv[1].split(",")) == 33
    # The run folder may also be given as the first argument.
    res = run_post(tmp_path, env_dir=False)
    assert res.returncode == 0 and figure_lines(res.stdout) == lines


def test_post_states_in_any_order(tmp_path, capsys):
    order = list(RNG.permutation(32))
    (tmp_path / "sparams.raw").write_text(synth.sparams_raw_text(FREQ, shifter(), order=order))
    res = post_inproc(tmp_path, capsys)
    assert res.returncode == 0, res.stderr
    assert "note: worst S11 in state 12 at 2.500 GHz" in res.stdout


def _cuts(text):
    """A file cut mid-plot, mid-number and in a header."""
    mid_plot = text.index(" 5\t", text.index("Plotname: SP Analysis", len(text) // 2))
    number = text.index("e+09", len(text) // 3) - 6
    header = text.index("No. Points", len(text) // 2)
    return {"mid-plot": text[:mid_plot], "mid-number": text[:number], "header": text[:header]}


@pytest.mark.parametrize("where", ["mid-plot", "mid-number", "header"])
def test_post_truncated_file_prints_no_figure(tmp_path, good_text, where):
    (tmp_path / "sparams.raw").write_text(_cuts(good_text)[where])
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert figure_lines(res.stdout) == []
    assert "error" in res.stderr and "plot" in res.stderr
    assert not (tmp_path / "phase_error.csv").exists()


def test_post_cut_between_plots_is_a_missing_state(tmp_path, good_text, capsys):
    cut = good_text.index("Title:", len(good_text) // 2)
    (tmp_path / "sparams.raw").write_text(good_text[:cut])
    res = run_post(tmp_path, capsys)
    assert res.returncode == 2 and figure_lines(res.stdout) == []
    assert "missing" in res.stderr and "state 31" in res.stderr


def test_post_duplicate_state(tmp_path, capsys):
    text = synth.sparams_raw_text(FREQ, shifter(), order=list(range(32)) + [7])
    (tmp_path / "sparams.raw").write_text(text)
    res = post_inproc(tmp_path, capsys)
    assert res.returncode == 2 and figure_lines(res.stdout) == []
    assert "second" in res.stderr and "state 7" in res.stderr


def test_post_rejects_other_plots(tmp_path, good_text, capsys):
    """The gate levels must come from the sp analysis' own operating point, and every plot must be
    one of the two the bench writes."""
    cases = {
        "separate op": (good_text.replace("Plotname: AC Operating Point", "Plotname: Operating Point", 1),
                        "neither"),
        "two .ac runs": (good_text.replace("Plotname: SP Analysis", "Plotname: AC Analysis", 1), "neither"),
        "no S12": (good_text.replace("\ts_1_2\ts-param", "\ts_1_9\ts-param", 1), "no vector s_1_2"),
        "no vdd": (good_text.replace("\t4\tv(vdd)\tvoltage", "\t4\tv(vdx)\tvoltage", 1), "no vector vdd"),
    }
    for name, (text, message) in cases.items():
        assert text != good_text, name
        (tmp_path / "sparams.raw").write_text(text)
        res = post_inproc(tmp_path, capsys)
        assert res.returncode == 2 and figure_lines(res.stdout) == [], name
        assert message in res.stderr, (name, res.stderr)


def test_post_missing_operating_point(tmp_path, capsys):
    plots = [synth.state_plots(w, FREQ, shifter()[w]) for w in range(32)]
    plots[5] = plots[5][:1]
    (tmp_path / "sparams.raw").write_text("".join(sum(plots, [])))
    res = post_inproc(tmp_path, capsys)
    assert res.returncode == 2 and figure_lines(res.stdout) == []
    assert "1 plot(s) missing: state 5: AC Operating Point" in res.stderr


def test_post_gate_swap_prints_no_figure(tmp_path, capsys):
    gates = {5: {"f11_byp": 1.8, "f11_cap": 0.0}, 22: {"sw1_6": 1.8}}
    (tmp_path / "sparams.raw").write_text(synth.sparams_raw_text(FREQ, shifter(), gates=gates))
    res = post_inproc(tmp_path, capsys)
    # The gate count is the figure of its own row; no RF figure is printed.
    assert res.returncode == 0
    assert figure_lines(res.stdout) == ["gate_failures = 3.000000"]
    out = [ln for ln in res.stdout.splitlines() if ln.startswith("gate check:")]
    assert len(out) == 3
    assert any("word  5" in ln and "f11_byp" in ln for ln in out)
    assert any("word  5" in ln and "f11_cap" in ln for ln in out)
    assert any("word 22" in ln and "sw1_6" in ln for ln in out)


def test_post_missing_gate(tmp_path, capsys):
    text = synth.sparams_raw_text(FREQ, shifter(), gates={3: {"f22_cap": None}})
    (tmp_path / "sparams.raw").write_text(text)
    res = post_inproc(tmp_path, capsys)
    assert res.returncode == 2 and figure_lines(res.stdout) == []
    assert "f22_cap" in res.stderr


def test_post_nan(tmp_path, good_text, capsys):
    i = good_text.index("s_2_2", len(good_text) // 2)
    i = good_text.index(" 3\t", i)
    lines = good_text[i:].split("\n")
    lines[6] = "\tnan,nan"                                 # S22 of that point
    (tmp_path / "sparams.raw").write_text(good_text[:i] + "\n".join(lines))
    res = run_post(tmp_path, capsys)
    assert res.returncode == 2 and figure_lines(res.stdout) == []
    assert "s22 is not finite" in res.stderr


def test_post_grid_must_cover_band_and_match(tmp_path, capsys):
    f = np.linspace(2.40e9, 2.49e9, 10)
    (tmp_path / "sparams.raw").write_text(synth.sparams_raw_text(f, shifter()[:, :10]))
    res = post_inproc(tmp_path, capsys)
    assert res.returncode == 2 and "does not cover" in res.stderr
    text = synth.sparams_raw_text(FREQ, shifter())
    i = text.index("2.450000000000000e+09", len(text) // 2)
    text = text[:i] + "2.450000000000001e+09" + text[i + 21:]
    (tmp_path / "sparams.raw").write_text(text)
    res = post_inproc(tmp_path, capsys)
    assert res.returncode == 2 and "grid differs" in res.stderr


def test_post_without_run_folder(tmp_path):
    res = run_post(None, env_dir=False)
    assert res.returncode == 2 and "SIGNOFF_DIR" in res.stderr
    res = run_post(tmp_path)                               # no sparams.raw there
    assert res.returncode == 2 and "not found" in res.stderr


# ---------------------------------------------------------------- with ngspice itself
ZL, TD0 = 60.0, 100e-12


def ngspice_deck(n_points=11, filetype="ascii", network=None):
    """A deck that writes the bench's layout: sp through two 50-ohm port sources, then the gate
    levels from the operating point that sp kept, set by sources at the rule's rails. By default the
    network is a lossless 60-ohm line whose delay steps by 11.25 deg at F0."""
    tau0 = STEP_DEG / 360.0 / F0
    if network is None:
        network = [f"T1 p1 0 p2 0 z0={ZL} td={TD0}"]
        steps = [[f"alter T1 td = {TD0 + w * tau0:.15e}"] for w in range(32)]
    else:
        steps = [[] for _ in range(32)]
    lines = ["* okameas test: sparams layout written by ngspice",
             "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
             *network, "Vdd vdd 0 dc 1.8"]
    lines += [f"V{g} {g} 0 dc 0" for g in GATE_NAMES]
    lines += [".option keepopinfo", ".control", "set num_threads=1", f"set filetype={filetype}",
              "set appendwrite"]
    for w in range(32):
        lines += [f"alter V{g} dc = {1.8 if on else 0}" for g, on in gate_rule(w).items()]
        lines += steps[w]
        lines += [f"sp lin {n_points} 2.4g 2.5g", f"let word = {w}*unitvec(length(frequency))",
                  "write sparams.raw frequency word s_1_1 s_2_1 s_1_2 s_2_2",
                  "setplot previous", f"let word = {w}",
                  "write sparams.raw word vdd " + " ".join(GATE_NAMES), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_s(f, td, zl=ZL, z0=Z0):
    th = 2 * np.pi * f * td
    d = 2 * zl * z0 * np.cos(th) + 1j * (zl ** 2 + z0 ** 2) * np.sin(th)
    s11 = 1j * (zl ** 2 - z0 ** 2) * np.sin(th) / d
    s21 = 2 * zl * z0 / d
    return np.moveaxis(np.array([[s11, s21], [s21, s11]]), -1, 0)


def _run_ngspice(d, filetype, network=None):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    (d / "sparams.cir").write_text(ngspice_deck(filetype=filetype, network=network))
    res = subprocess.run([exe, "-b", "sparams.cir"], cwd=d, capture_output=True, text=True,
                         timeout=120)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    assert (d / "sparams.raw").is_file()
    return d


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    return _run_ngspice(tmp_path_factory.mktemp("ngspice_sparams"), "ascii")


def test_ngspice_run_gives_the_line_s_parameters(ngspice_run):
    run = load_run(ngspice_run / "sparams.raw")
    assert run.gate_failures == []
    tau0 = STEP_DEG / 360.0 / F0
    assert np.allclose(run.freq_hz, FREQ, rtol=1e-9, atol=0)
    for w in (0, 13, 31):
        np.testing.assert_allclose(run.networks[w].s, line_s(run.freq_hz, TD0 + w * tau0),
                                   atol=1e-9)


def test_ngspice_unilateral_two_port(tmp_path):
    """Port 1 shunted by 100 ohm drives a 30 mS transconductance into port 2, shunted by 25 ohm:
    S11 = 1/3, S22 = -1/3, S12 = 0 and S21 = -gm (25 || 50 ohm) (1 + S11) = -2/3. A swapped index,
    a lost sign or a factor of 2 in the waves each shows here."""
    network = ["R1 p1 0 100", "G1 p2 0 p1 0 0.03", "R2 p2 0 25"]
    run = load_run(_run_ngspice(tmp_path, "ascii", network) / "sparams.raw")
    assert run.gate_failures == []
    for w in (0, 31):
        s = run.networks[w].s
        np.testing.assert_allclose(s[:, 0, 0], 1 / 3, atol=1e-9)
        np.testing.assert_allclose(s[:, 1, 0], -2 / 3, atol=1e-9)
        np.testing.assert_allclose(s[:, 0, 1], 0, atol=1e-9)
        np.testing.assert_allclose(s[:, 1, 1], -1 / 3, atol=1e-9)


def test_post_on_ngspice_run(ngspice_run):
    res = run_post(ngspice_run)
    assert res.returncode == 0, res.stderr
    got = {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in figure_lines(res.stdout)}
    assert got.pop("gate_failures") == 0
    for port in ("s11", "s22"):
        got[f"{port}_centre_hz"] = got.pop(f"{port}_centre_ghz") * 1e9
    tau0 = STEP_DEG / 360.0 / F0
    ref = figures([skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="Hz"),
                                s=line_s(FREQ, TD0 + w * tau0), z0=50) for w in range(32)])
    for n in got:
        assert got[n] == pytest.approx(ref[n], abs=1e-5 if "centre" not in n else 1e3), n
    # A 60-ohm line in 50 ohm: |S11| peaks at (60^2 - 50^2) / (60^2 + 50^2), -14.9 dB.
    peak = 20 * np.log10((ZL ** 2 - Z0 ** 2) / (ZL ** 2 + Z0 ** 2))
    assert peak - 0.5 < got["s11_db"] <= peak + 1e-6


def test_post_on_ngspice_binary_run(ngspice_run, tmp_path):
    """The same deck written as a binary raw file gives the same figures."""
    _run_ngspice(tmp_path, "binary")
    assert not (tmp_path / "sparams.raw").read_bytes().isascii()
    res_bin, res_asc = run_post(tmp_path), run_post(ngspice_run)
    assert res_bin.returncode == 0, res_bin.stderr
    assert figure_lines(res_bin.stdout) == figure_lines(res_asc.stdout) != []


# ---------------------------------------------------------------- plots
def png_size(path):
    head = Path(path).read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def test_plots_command(tmp_path, good_text):
    (tmp_path / "sparams.raw").write_text(good_text)
    out = tmp_path / "png"
    res = subprocess.run([sys.executable, "-m", "okameas.plots", str(tmp_path), str(out),
                          "--label", "sparams, synthetic"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert res.returncode == 0, res.stderr
    for name in ("sparams_phase.png", "sparams_il.png"):
        p = out / name
        assert p.stat().st_size < 100_000
        assert png_size(p) == (800, 500)


def test_match_centre_reads_the_envelope_over_the_states():
    f = np.linspace(2.40e9, 2.50e9, 11)
    # state 0 best at 2.42 GHz, state 1 best at 2.48 GHz, each |S11| linear in frequency off its best
    s = np.array([0.05 + 2e-9 * np.abs(f - 2.42e9), 0.05 + 2e-9 * np.abs(f - 2.48e9)])
    c = match_centre(s, f)
    assert c["centre_hz"] == pytest.approx(2.45e9)
    assert c["least_db"] == pytest.approx(20 * np.log10(0.05 + 2e-9 * 0.03e9))
    assert c["low_edge_db"] == pytest.approx(20 * np.log10(0.05 + 2e-9 * 0.08e9))
    assert c["high_edge_db"] == pytest.approx(c["low_edge_db"])


def test_match_centre_takes_a_perfect_match_and_any_frequency_order():
    f = np.array([2.50e9, 2.40e9, 2.45e9])
    s = np.array([[0.2, 0.2, 0.0], [0.1, 0.3, 0.05]])
    c = match_centre(s, f)
    assert c["centre_hz"] == pytest.approx(2.45e9)
    assert c["low_edge_db"] == pytest.approx(20 * np.log10(0.3))
    assert c["high_edge_db"] == pytest.approx(20 * np.log10(0.2))
    with pytest.raises(ValueError, match="not finite"):
        match_centre(np.array([[np.nan, 0.1, 0.1]]), f)
