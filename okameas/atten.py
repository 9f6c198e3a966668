from __future__ import annotations

import math

import numpy as np

from .sparams import BAND, _worst_over_band, band_select, stack_networks, worst_reflection, wrap_deg

__all__ = ["STEP_DB", "N_ATT", "attenuations", "atten_figures"]

STEP_DB = 0.5           # dB a code step (architecture, "Gain control", A2)
N_ATT = 16              # ATT = 0..15


def _db(x) -> np.ndarray:
    return 20.0 * np.log10(np.abs(x))


def attenuations(s21) -> np.ndarray:
    """A[a, f] = |S21| of state 0 less |S21| of state a, in dB: the attenuation referred to the
    physical ATT = 0."""
    g = _db(s21)
    return g[0][None, :] - g


def atten_figures(networks, band=BAND, n_states: int = N_ATT) -> dict:
    """The attenuation bench's figures, each worst over the band (ties: lowest frequency).

    networks: the 16 attenuation states at one phase state (index = ATT). Following "RMS Phase and
    Amplitude Errors" (Microwaves101): state a's error is its attenuation less a x STEP_DB, and the rms
    is over the 15 attenuated states, the reference being the physical ATT = 0; the insertion-phase
    change of state a is the angle of S21_a / S21_0, rms over the 15.

    Keys (dB, deg, Hz): att_err_rms_db, att_err_rms_freq_hz; att_err_worst_db (the largest |error| of
    any state), att_err_worst_state; att_step_min_db and att_step_min_state (the upper state of the
    least step a-1 to a), att_step_max_db; att_phase_rms_deg, att_phase_rms_freq_hz; att_phase_worst_deg;
    att_s11_db, att_s11_state, att_s22_db, att_s22_state; ref_loss_db (state 0's insertion loss) and
    att_range_db (state 15's attenuation), at their worst; att_scale_pct: the least-squares scale of the
    attenuations against a x STEP_DB, less 1, in %, at the frequency of the worst rms error."""
    freq, s = stack_networks(networks)
    if s.shape[0] != n_states:
        raise ValueError(f"{s.shape[0]} attenuation states given, {n_states} needed")
    idx = band_select(freq, band)
    f = freq[idx]
    s = s[:, idx]
    s21, s11, s22 = s[:, :, 1, 0], s[:, :, 0, 0], s[:, :, 1, 1]
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise ValueError("S21 is not finite or is zero in some state")

    a = np.arange(n_states, dtype=float)
    att = attenuations(s21)
    err = att - STEP_DB * a[:, None]
    rms = np.array([math.sqrt(math.fsum(err[1:, k] ** 2) / (n_states - 1)) for k in range(f.size)])
    w_rms = _worst_over_band(rms, f)
    k_rms = int(np.flatnonzero(f == w_rms.freq_hz)[0])
    worst_err = np.abs(err[1:])
    w_state, w_k = np.unravel_index(int(np.argmax(worst_err)), worst_err.shape)

    steps = np.diff(att, axis=0)                       # [a-1 -> a, f]
    s_state, s_k = np.unravel_index(int(np.argmin(steps)), steps.shape)

    dphi = wrap_deg(np.degrees(np.angle(s21 / s21[0][None, :])))
    prms = np.array([math.sqrt(math.fsum(dphi[1:, k] ** 2) / (n_states - 1)) for k in range(f.size)])
    w_ph = _worst_over_band(prms, f)

    r11 = worst_reflection(s11, f)
    r22 = worst_reflection(s22, f)
    ref = _worst_over_band(-_db(s21[0]), f)
    rng = _worst_over_band(-att[-1], f)                 # the least range is the worst
    nominal = STEP_DB * a[1:]
    scale = math.fsum(att[1:, k_rms] * nominal) / math.fsum(nominal ** 2) - 1.0
    return {
        "att_err_rms_db": w_rms.value,
        "att_err_rms_freq_hz": w_rms.freq_hz,
        "att_err_worst_db": float(err[1:][w_state, w_k]),
        "att_err_worst_state": int(w_state) + 1,
        "att_step_min_db": float(steps[s_state, s_k]),
        "att_step_min_state": int(s_state) + 1,
        "att_step_max_db": float(steps.max()),
        "att_phase_rms_deg": w_ph.value,
        "att_phase_rms_freq_hz": w_ph.freq_hz,
        "att_phase_worst_deg": float(np.abs(dphi).max()),
        "att_s11_db": r11.value,
        "att_s11_state": r11.state,
        "att_s22_db": r22.value,
        "att_s22_state": r22.state,
        "ref_loss_db": ref.value,
        "att_range_db": -rng.value,
        "att_scale_pct": 100.0 * scale,
    }

