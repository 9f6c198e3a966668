"""The gain control's measurement code: the attenuation figures, the attenuation code with EQ, the gate
rule's attenuator bits, the sweep over ATT in a raw file, and the
STROBE-to-gate latency."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from okameas.atten import STEP_DB, atten_figures, attenuations
from okameas.bench import BenchError, load_run
from okameas.eq_table import EqTableError, eq_codes, read_hex
from okameas.gates import ATT_MAX, GATE_NAMES, GateError, attenuation_code, check_gates, gate_rule
from okameas.settle import SettleError, gate_latency
from okameas.sparams import two_port
from okameas.synth import plot_text, state_plots

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.linspace(2.40e9, 2.50e9, 11)
TABLE = [5, 6, 5, 6, 5, 5, 5, 5, 4, 5, 4, 4, 3, 3, 3, 3, 2, 2, 2, 3, 1, 2, 2, 2, 1, 1, 1, 1, 0, 0, 0, 1]


def attenuator_s(scale=0.0, phase_deg=None, ref_db=-1.3, s11=0.03, tilt=0.0):
    """S [16, f, 2, 2] of a made-up attenuator: state a loses a x 0.5 dB x (1 + scale) more than state 0
    (plus tilt dB a state across the band), with phase_deg[a] of insertion-phase change."""
    ph = np.zeros(16) if phase_deg is None else np.asarray(phase_deg, float)
    a = np.arange(16)[:, None]
    x = (FREQ - FREQ[0]) / (FREQ[-1] - FREQ[0])
    loss = -ref_db + STEP_DB * a * (1 + scale) + tilt * a * x[None, :]
    s21 = 10 ** (-loss / 20) * np.exp(1j * np.deg2rad(ph[:, None] - 60.0))
    s = np.zeros((16, FREQ.size, 2, 2), complex)
    s[:, :, 0, 1] = s[:, :, 1, 0] = s21
    s[:, :, 0, 0] = s[:, :, 1, 1] = s11
    return s


def networks(s):
    return [two_port(FREQ, s[a, :, 0, 0], s[a, :, 1, 0], s[a, :, 0, 1], s[a, :, 1, 1]) for a in range(s.shape[0])]


# --- the figures ------------------------------------------------------------------------------------

def test_exact_attenuator_has_no_error():
    fig = atten_figures(networks(attenuator_s()))
    assert fig["att_err_rms_db"] == pytest.approx(0.0, abs=1e-9)
    assert fig["att_step_min_db"] == pytest.approx(0.5, abs=1e-9)
    assert fig["att_step_max_db"] == pytest.approx(0.5, abs=1e-9)
    assert fig["att_phase_rms_deg"] == pytest.approx(0.0, abs=1e-9)
    assert fig["ref_loss_db"] == pytest.approx(1.3, abs=1e-9)
    assert fig["att_range_db"] == pytest.approx(7.5, abs=1e-9)
    assert fig["att_s11_db"] == pytest.approx(20 * math.log10(0.03), abs=1e-9)
    assert fig["att_scale_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_scale_error_counts_over_the_fifteen_attenuated_states():
    fig = atten_figures(networks(attenuator_s(scale=-0.04)))
    # error a x 0.5 x -0.04, rms over a = 1..15: 0.02 sqrt(mean(a^2)), mean(a^2) = 1240 / 15
    assert fig["att_err_rms_db"] == pytest.approx(0.02 * math.sqrt(1240 / 15), rel=1e-9)
    assert fig["att_scale_pct"] == pytest.approx(-4.0, rel=1e-9)
    assert fig["att_err_worst_state"] == 15
    assert fig["att_err_worst_db"] == pytest.approx(-0.3, rel=1e-9)
    assert fig["att_step_min_db"] == pytest.approx(0.48, rel=1e-9)


def test_the_worst_frequency_is_taken():
    fig = atten_figures(networks(attenuator_s(tilt=0.01)))
    assert fig["att_err_rms_freq_hz"] == pytest.approx(2.50e9)
    assert fig["att_err_rms_db"] == pytest.approx(0.01 * math.sqrt(1240 / 15), rel=1e-9)
    assert fig["att_step_max_db"] == pytest.approx(0.51, rel=1e-9)


def test_phase_change_and_a_negative_step():
    ph = np.zeros(16)
    ph[1:] = 2.0
    s = attenuator_s(phase_deg=ph)
    s[8, :, 1, 0] *= 10 ** (0.7 / 20)             # state 8 loses 0.7 dB less: 3.3 dB below state 7's 3.5
    fig = atten_figures(networks(s))
    assert fig["att_phase_rms_deg"] == pytest.approx(2.0, rel=1e-9)
    assert fig["att_step_min_db"] == pytest.approx(-0.2, rel=1e-9)
    assert fig["att_step_min_state"] == 8


def test_phase_change_wraps():
    ph = np.zeros(16)
    ph[3] = 359.0                                  # one degree below state 0, not 359 above
    fig = atten_figures(networks(attenuator_s(phase_deg=ph)))
    assert fig["att_phase_worst_deg"] == pytest.approx(1.0, rel=1e-9)


def test_attenuations_are_referred_to_state_0():
    s21 = attenuator_s()[:, :, 1, 0]
    np.testing.assert_allclose(attenuations(s21)[:, 0], STEP_DB * np.arange(16), atol=1e-12)


def test_wrong_state_count_or_zero_transmission_raises():
    with pytest.raises(ValueError, match="16 needed"):
        atten_figures(networks(attenuator_s())[:15])
    s = attenuator_s()
    s[4, 3, 1, 0] = 0
    with pytest.raises(ValueError, match="zero"):
        atten_figures(networks(s))


# --- the attenuation code and the gate rule ------------------------------------------------------------

def test_attenuation_code_adds_eq_and_clamps():
    assert attenuation_code(7, 9, 0, TABLE) == 9
    assert attenuation_code(1, 9, 1, TABLE) == 15          # 9 + 6
    assert attenuation_code(1, 10, 1, TABLE) == 15         # 16, clamped
    assert attenuation_code(28, 0, 1, TABLE) == 0
    assert attenuation_code(31, 15, 1, TABLE) == ATT_MAX
    for bad in ((32, 0, 0), (0, 16, 0), (0, 0, 2), (-1, 0, 0)):
        with pytest.raises(GateError):
            attenuation_code(*bad, TABLE)
    with pytest.raises(GateError):
        attenuation_code(0, 1.5, 0, TABLE)


def test_attenuation_code_reads_the_generated_table_by_default():
    codes = read_hex(ROOT / "rtl" / "gen" / "okaphase_eq_table.hex")
    assert [attenuation_code(w, 0, 1) for w in range(32)] == list(codes) == list(eq_codes())


def test_gate_rule_attenuator_bits():
    for att in range(16):
        rule = gate_rule(0, att=att)
        for b in range(4):
            pad = bool((att >> b) & 1)
            assert rule[f"att{b}_sh"] is pad and rule[f"att{b}_byp"] is (not pad)
    assert {g for g in GATE_NAMES if g.startswith("att")} == {f"att{b}_{s}" for b in range(4) for s in ("byp", "sh")}
    with pytest.raises(GateError):
        gate_rule(0, att=16)


def test_check_gates_names_the_attenuation_code():
    v = {g: (1.8 if on else 0.0) for g, on in gate_rule(3, att=5).items()}
    assert check_gates(3, v, 1.8, att=5) == []
    lines = check_gates(3, v, 1.8, att=4)
    assert len(lines) == 2 and all("attenuation code  4" in line for line in lines)
    assert any("att0_byp" in line for line in lines) and any("att0_sh" in line for line in lines)


# --- the raw file of a sweep over ATT ------------------------------------------------------------------

def atten_raw(path, s, word=0, eq=0, gates=None):
    text = "".join("".join(state_plots(word, FREQ, s[a], att=a, eq=eq, eq_table=TABLE,
                                       gates=(gates or {}).get(a))) for a in range(s.shape[0]))
    path.write_text(text)
    return path


def test_load_run_sweeps_att(tmp_path):
    raw = atten_raw(tmp_path / "sparams.raw", attenuator_s(scale=0.02))
    run = load_run(raw, sweep="att", eq_table=TABLE)
    assert run.gate_failures == [] and len(run.networks) == 16
    assert run.att == {a: a for a in range(16)} and set(run.word.values()) == {0}
    assert atten_figures(run.networks)["att_scale_pct"] == pytest.approx(2.0, rel=1e-9)


def test_load_run_catches_an_attenuator_gate(tmp_path):
    raw = atten_raw(tmp_path / "sparams.raw", attenuator_s(), gates={6: {"att1_sh": 0.0}})
    run = load_run(raw, sweep="att", eq_table=TABLE)
    assert len(run.gate_failures) == 1 and "att1_sh" in run.gate_failures[0]
    assert run.networks == []


def test_load_run_of_an_att_sweep_needs_the_pins(tmp_path):
    lines = []
    for a in range(16):
        sp, op = state_plots(0, FREQ, attenuator_s()[a], att=a)
        lines += [sp, op.replace("\teqpin\t", "\teqp\t")]
    raw = tmp_path / "sparams.raw"
    raw.write_text("".join(lines))
    with pytest.raises(BenchError, match="eqpin"):
        load_run(raw, sweep="att")
    with pytest.raises(BenchError, match="sweep"):
        load_run(raw, sweep="state")


def test_eq_run_is_checked_with_the_table(tmp_path):
    """EQ high in a phase sweep: each state's attenuator gates at the bits of E(w)."""
    from okameas.synth import shifter_s
    s = shifter_s(FREQ)
    raw = tmp_path / "sparams.raw"
    raw.write_text("".join("".join(state_plots(w, FREQ, s[w], eq=1, eq_table=TABLE)) for w in range(32)))
    run = load_run(raw, eq_table=TABLE)
    assert run.gate_failures == [] and run.code == dict(enumerate(TABLE))
    # the same run read as if the table were all zeros: every state with a non-zero code fails
    flat = load_run(raw, eq_table=[0] * 32)
    assert {int(line.split(":")[0].split()[1].rstrip(",")) for line in flat.gate_failures} \
        == {w for w, c in enumerate(TABLE) if c}


def test_atten_post_end_to_end(tmp_path):
    atten_raw(tmp_path / "sparams.raw", attenuator_s(scale=-0.03, ref_db=-1.4))
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "atten_post.py"), str(tmp_path)],
                          capture_output=True, text=True, env=env, timeout=120)
    assert done.returncode == 0, done.stderr
    fig = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and not line.startswith("note:"))
    assert float(fig["gate_failures"]) == 0
    assert float(fig["att_scale_pct"]) == pytest.approx(-3.0, abs=1e-5)
    assert float(fig["ref_loss_db"]) == pytest.approx(1.4, abs=1e-5)
    # a sweep taken at another phase state is not the bench's
    atten_raw(tmp_path / "sparams.raw", attenuator_s(), word=5)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "atten_post.py"), str(tmp_path)],
                          capture_output=True, text=True, env=env, timeout=120)
    assert done.returncode == 2 and "att_err_rms_db" not in done.stdout and "WORD = 0" in done.stderr


# --- the STROBE-to-gate latency ------------------------------------------------------------------------

def test_gate_latency_is_the_last_gate_to_cross_half_vdd():
    t = np.linspace(0, 40e-9, 4001)
    edge = 10e-9
    rise = lambda t0: np.clip((t - t0) / 0.2e-9, 0, 1) * 1.8          # noqa: E731
    waves = {"a": rise(edge + 1.0e-9), "b": 1.8 - rise(edge + 2.5e-9), "c": np.full(t.size, 1.8)}
    value, name, n = gate_latency(t, waves, 1.8, edge)
    assert name == "b" and n == 2
    assert value == pytest.approx(2.6e-9, abs=1e-12)
    assert math.isnan(gate_latency(t, {"c": waves["c"]}, 1.8, edge)[0])
    with pytest.raises(SettleError):
        gate_latency(t, waves, 1.8, -1e-9)


def test_plot_text_is_what_the_synthetic_runs_use():
    # state_plots writes the pins into both plots
    sp, op = state_plots(3, FREQ, attenuator_s()[2], att=2, eq=1, eq_table=TABLE)
    assert "\tatt\t" in sp and "\tatt\t" in op and "\teqpin\t" in op
    assert plot_text("x", [("a", "notype")], [np.array([1.0])], False).startswith("Title:")
