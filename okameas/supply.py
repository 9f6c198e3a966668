from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .sparams import BAND, _prepare, band_select, wrap_deg

__all__ = ["PhaseChange", "phase_change"]


@dataclass(frozen=True)
class PhaseChange:
    """How far each state's insertion phase moves from one run to another, in deg, over the band."""
    per_state: np.ndarray          # worst |change| over the band, index = state
    worst_state: int
    worst_deg: float
    worst_freq_hz: float
    common_deg: float              # mean change over the states and the band, signed (+: more lag)
    rms_deg: float                 # rms over the states, worst over the band
    rms_about_mean_deg: float      # the same less the change common to every state at that frequency


def phase_change(s21_to, s21_from, freq, band=BAND) -> PhaseChange:
    """Insertion phase (-arg S21) of each state in one run less that in another.

    s21_* are [state, f] over the same grid. Ties go to the lower state and the lower frequency."""
    a, f = _prepare(s21_to, freq)
    b, g = _prepare(s21_from, freq)
    if a.shape != b.shape or np.any(f != g):
        raise ValueError(f"phase_change: {a.shape} states x frequencies against {b.shape}")
    sel = band_select(f, band)
    a, b, f = a[:, sel], b[:, sel], f[sel]
    d = wrap_deg(np.degrees(np.angle(b)) - np.degrees(np.angle(a)))
    size = np.abs(d)
    per_state = size.max(axis=1)
    worst_state = int(np.argmax(per_state))
    rms = np.sqrt(np.mean(d ** 2, axis=0))
    spread = np.sqrt(np.mean((d - d.mean(axis=0)) ** 2, axis=0))
    return PhaseChange(per_state=per_state, worst_state=worst_state,
                       worst_deg=float(per_state[worst_state]),
                       worst_freq_hz=float(f[int(np.argmax(size[worst_state]))]),
                       common_deg=float(d.mean()), rms_deg=float(rms.max()),
                       rms_about_mean_deg=float(spread.max()))
