from __future__ import annotations

import math
from dataclasses import dataclass
from typing import NamedTuple, Sequence

import numpy as np

R0 = 50.0  # port and source impedance, ohm
SETTLE_TOL_DB = 0.05  # DR9: two successive windows agree within this
EXPANSION_REPORT_DB = 0.2  # gain above small-signal by more than this is reported
COMPRESSION_DB = 1.0
# The data must resolve the carrier inside a window: the largest time step may be
# at most this fraction of a cycle (a sine sampled 32 times a cycle and joined by
# straight lines loses 0.03 dB of its fundamental, common to input and output).
MAX_STEP_CYCLES = 1.0 / 32.0


class MeasurementError(ValueError):
    """A measurement that cannot be made from the data given."""


class WindowError(MeasurementError):
    """A window runs past the data, or the data do not resolve the carrier in it."""


class P1dBError(MeasurementError):
    """No P1dB can be given from these levels."""


class UnsettledLevelError(P1dBError):
    """A level that the P1dB needs has two windows that differ by more than the limit."""

    def __init__(self, message: str, level_dbm: float, change_db: float):
        super().__init__(message)
        self.level_dbm = level_dbm
        self.change_db = change_db


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasurementError(
            f"time and signal must be 1-D arrays of one length (got {t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasurementError("fewer than two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or signal holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not non-decreasing")
    return t, v


def _whole_cycles(n_cycles) -> int:
    n = float(n_cycles)
    if not math.isfinite(n) or n < 1 or abs(n - round(n)) > 1e-9:
        raise MeasurementError(f"n_cycles must be a whole number of cycles >= 1 (got {n_cycles})")
    return int(round(n))


def _positive(name: str, value) -> float:
    x = float(value)
    if not math.isfinite(x) or x <= 0:
        raise MeasurementError(f"{name} must be positive and finite (got {value})")
    return x


def fundamental(t, v, f0, t_start, n_cycles) -> complex:
    """Complex peak amplitude A of the f0 component of v over [t_start, t_start + n_cycles/f0).

    v(t) = Re(A exp(j 2 pi f0 t)) + other terms; A = (2/T) int v(t) exp(-j w t) dt,
    integrated exactly over the straight segments joining the samples. The window ends
    are interpolated. A window that runs past the data raises WindowError.
    """
    t, v = _waveform(t, v)
    f0 = _positive("f0", f0)
    n = _whole_cycles(n_cycles)
    t_start = float(t_start)
    if not math.isfinite(t_start):
        raise MeasurementError(f"t_start must be finite (got {t_start})")
    period = 1.0 / f0
    span = n * period
    t_stop = t_start + span
    tol = 1e-6 * period  # ends of the data written with rounding: 0.4 fs at 2.45 GHz
    if t_start < t[0] - tol or t_stop > t[-1] + tol:
        raise WindowError(
            f"window {t_start:.6g} s to {t_stop:.6g} s runs past the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    a = max(t_start, t[0])
    b = min(t_stop, t[-1])
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    vw = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    h = np.diff(tw)
    if h.max() > MAX_STEP_CYCLES * period * (1 + 1e-9):
        raise WindowError(
            f"time step of {h.max():.4g} s in the window {t_start:.6g} s to {t_stop:.6g} s "
            f"exceeds 1/{round(1 / MAX_STEP_CYCLES)} of a carrier cycle ({MAX_STEP_CYCLES * period:.4g} s)")
    w = 2.0 * math.pi * f0
    # Each segment, about its midpoint tm with half-width h/2 and x = w h / 2:
    #   int (vm + s tau) exp(-j w (tm + tau)) dtau
    #     = exp(-j w tm) * (vm h sin(x)/x - j dv (sin x - x cos x) / (x w)),  dv = s h.
    tm = 0.5 * (tw[1:] + tw[:-1])
    vm = 0.5 * (vw[1:] + vw[:-1])
    dv = np.diff(vw)
    x = 0.5 * w * h
    sinc = np.sinc(x / math.pi)
    small = x < 1e-3
    xs = np.where(small, 1.0, x)
    g = np.where(small, x * x / 3.0 - x ** 4 / 30.0, (np.sin(xs) - xs * np.cos(xs)) / xs)
    integral = np.sum(np.exp(-1j * w * tm) * (vm * h * sinc - 1j * dv * g / w))
    return complex(2.0 * integral / span)


def _span(t, v, t_start, t_stop) -> tuple[np.ndarray, np.ndarray]:
    """The samples of v inside [t_start, t_stop], with both ends interpolated."""
    t, v = _waveform(t, v)
    a, b = float(t_start), float(t_stop)
    if not (math.isfinite(a) and math.isfinite(b)) or b <= a:
        raise MeasurementError(f"window {t_start} s to {t_stop} s is empty or not finite")
    tol = 1e-6 * (b - a)
    if a < t[0] - tol or b > t[-1] + tol:
        raise WindowError(f"window {a:.6g} s to {b:.6g} s runs past the data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    a, b = max(a, t[0]), min(b, t[-1])
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    vw = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return tw, vw


def window_mean(t, v, t_start, t_stop) -> float:
    """Time average of v over [t_start, t_stop], the straight segments integrated exactly."""
    tw, vw = _span(t, v, t_start, t_stop)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def peak_deviation(t, v, ref, t_start, t_stop) -> float:
    """Largest |v - ref| over [t_start, t_stop]; ref is a number or a waveform on the same times."""
    t, v = _waveform(t, v)
    r = np.asarray(ref, dtype=float)
    _, r = _waveform(t, np.full(t.size, float(r)) if r.ndim == 0 else r)
    _, dev = _span(t, v - r, t_start, t_stop)
    return float(np.max(np.abs(dev)))


class LevelReading(NamedTuple):
    """Output amplitude (peak, V) in the earlier and the later window, and late/early in dB."""
    early: float
    late: float
    change_db: float


def read_level(t, vout, f0, t_end, n_cycles) -> LevelReading:
    """Output amplitude in the last two windows of n_cycles before t_end.

    The earlier window is [t_end - 2 n/f0, t_end - n/f0), the later one
    [t_end - n/f0, t_end). change_db = 20 log10(late / early).
    """
    f0 = _positive("f0", f0)
    n = _whole_cycles(n_cycles)
    t_end = float(t_end)
    span = n / f0
    early = abs(fundamental(t, vout, f0, t_end - 2 * span, n))
    late = abs(fundamental(t, vout, f0, t_end - span, n))
    if early <= 0 or late <= 0:
        raise MeasurementError("no f0 component in the output in one of the windows")
    return LevelReading(early, late, 20.0 * math.log10(late / early))


def source_power_dbm(vs_peak: float) -> float:
    """Available power of a 50-ohm source of open-circuit peak amplitude vs_peak, in dBm."""
    return 10.0 * math.log10(vs_peak ** 2 / (8.0 * R0) / 1e-3)


def load_power_dbm(vout_peak: float) -> float:
    """Power into the 50-ohm load for a peak output amplitude vout_peak, in dBm."""
    return 10.0 * math.log10(vout_peak ** 2 / (2.0 * R0) / 1e-3)


def source_peak_v(p_dbm: float) -> float:
    """Open-circuit peak amplitude of a 50-ohm source whose available power is p_dbm."""
    return math.sqrt(8.0 * R0 * 1e-3 * 10.0 ** (p_dbm / 10.0))


@dataclass(frozen=True)
class P1dBResult:
    p1db_dbm: float  # input P1dB; the highest level run when lower_bound is set
    lower_bound: bool  # the gain never dropped by 1 dB over the levels run
    small_signal_gain_db: float  # gain at the lowest level
    compression_level_dbm: float  # first level compressed by >= 1 dB, or the highest level run
    compression_change_db: float  # window-to-window change at that level (signed)
    expansion_db: float  # largest gain rise above small-signal over the levels used (>= 0)
    expansion_level_dbm: float  # level where that rise is largest

    @property
    def expanded(self) -> bool:
        return self.expansion_db > EXPANSION_REPORT_DB


def p1db(levels_dbm: Sequence[float], gains_db: Sequence[float], settled: Sequence[float],
         tol_db: float = SETTLE_TOL_DB) -> P1dBResult:
    """Input 1 dB compression point from a sweep of input levels.

    levels_dbm: available input power of each level; gains_db: gain at each level;
    settled: each level's window-to-window change in dB (read_level's change_db);
    a level is settled when |change| <= tol_db. Levels may come in any order.

    The small-signal gain is the gain at the lowest level. The P1dB is interpolated
    linearly in dB between the two levels that bracket gain = small-signal - 1 dB
    (the first crossing). Every level up to and including the upper bracket must be
    settled, or UnsettledLevelError names the lowest one that is not. If the gain
    never drops by 1 dB, the highest level is returned with lower_bound set; every
    level must then be settled. Expansion (gain above small-signal) is reported in
    the result, never refused.
    """
    lv = np.asarray(levels_dbm, dtype=float)
    gn = np.asarray(gains_db, dtype=float)
    settled_arr = np.asarray(settled)
    if settled_arr.dtype == bool:
        raise TypeError("settled must hold each level's window-to-window change in dB, not booleans")
    ch = settled_arr.astype(float)
    if not (lv.ndim == gn.ndim == ch.ndim == 1 and lv.size == gn.size == ch.size):
        raise P1dBError("levels, gains and window changes must be 1-D and of one length")
    if lv.size < 2:
        raise P1dBError(f"a P1dB needs at least two levels (got {lv.size})")
    if not (np.all(np.isfinite(lv)) and np.all(np.isfinite(gn)) and np.all(np.isfinite(ch))):
        raise P1dBError("a level, gain or window change is not finite")
    order = np.argsort(lv, kind="stable")
    lv, gn, ch = lv[order], gn[order], ch[order]
    if np.any(np.diff(lv) <= 0):
        dup = lv[1:][np.diff(lv) <= 0][0]
        raise P1dBError(f"level {dup:+.2f} dBm appears twice")

    g0 = gn[0]
    target = g0 - COMPRESSION_DB
    below = np.nonzero(gn[1:] <= target)[0]
    if below.size:
        i = int(below[0]) + 1  # upper bracket; gn[i-1] > target >= gn[i]
        used = slice(0, i + 1)
    else:
        i = lv.size - 1
        used = slice(0, lv.size)

    unsettled = [k for k in range(used.stop) if abs(ch[k]) > tol_db]
    if unsettled:
        k = unsettled[0]
        others = ", ".join(f"{lv[j]:+.2f} dBm ({ch[j]:+.4f} dB)" for j in unsettled[1:])
        why = ("at or below the 1 dB compression bracket" if below.size
               else "the gain never dropped by 1 dB, so every level bounds the P1dB")
        msg = (f"level {lv[k]:+.2f} dBm is not settled: its two windows differ by "
               f"{ch[k]:+.4f} dB (limit {tol_db} dB); the P1dB needs it ({why})")
        if others:
            msg += f"; also not settled: {others}"
        raise UnsettledLevelError(msg, float(lv[k]), float(ch[k]))

    rise = gn[used] - g0
    j = int(np.argmax(rise))
    expansion = float(max(rise[j], 0.0))

    if below.size:
        x0, x1, y0, y1 = lv[i - 1], lv[i], gn[i - 1], gn[i]
        p = x0 + (target - y0) * (x1 - x0) / (y1 - y0)
        lower = False
    else:
        p = lv[-1]
        lower = True
    return P1dBResult(
        p1db_dbm=float(p),
        lower_bound=lower,
        small_signal_gain_db=float(g0),
        compression_level_dbm=float(lv[i]),
        compression_change_db=float(ch[i]),
        expansion_db=expansion,
        expansion_level_dbm=float(lv[j]),
    )
