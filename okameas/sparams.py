from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np
import skrf

__all__ = [
    "phase_shift_rms", "real_frequency",
    "F0", "STEP_DEG", "BAND", "Z0", "N_STATES", "Worst",
    "wrap_deg", "rms_about_mean", "two_port", "stack_networks", "band_select", "phase_errors",
    "phase_stats", "phase_rms", "phase_rms_ref0", "gain_rms", "il_avg",
    "worst_reflection", "figures",
]

F0 = 2.45e9             # Hz, centre of the band; the step is defined here
STEP_DEG = 11.25        # deg per state at F0
BAND = (2.40e9, 2.50e9)  # Hz
Z0 = 50.0               # ohm, the ports' reference impedance
N_STATES = 32
BAND_TOL = 1e-6         # relative: a grid point within this of a band edge counts as on it


@dataclass(frozen=True)
class Worst:
    """A worst-case figure and where it occurs (state is None for per-band figures)."""
    value: float
    freq_hz: float
    state: int | None = None


def wrap_deg(x):
    """Wrap angles in degrees into (-180, 180]."""
    x = np.asarray(x, dtype=float)
    y = 180.0 - np.mod(180.0 - x, 360.0)
    # np.mod can round up to exactly 360 for a tiny negative argument.
    return np.where(y <= -180.0, y + 360.0, y)


def real_frequency(freq_hz, what: str, least: int = 1) -> np.ndarray:
    """An AC or sp scale as a real 1-D array of at least `least` finite, positive frequencies.

    ngspice writes the scale of those plots as complex numbers with no imaginary part."""
    f = np.asarray(freq_hz)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise ValueError(f"{what}: frequency has an imaginary part")
        f = f.real
    f = f.astype(float)
    if f.ndim != 1 or f.size < least:
        raise ValueError(f"{what}: frequency must be a 1-D array of {least} point(s) or more, "
                         f"got shape {f.shape}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError(f"{what}: frequencies must be finite and positive")
    return f


# --------------------------------------------------------------------------
# two-port from the sp analysis
# --------------------------------------------------------------------------
S_ORDER = (("s11", 0, 0), ("s21", 1, 0), ("s12", 0, 1), ("s22", 1, 1))


def two_port(freq_hz, s11, s21, s12, s22) -> skrf.Network:
    """A 2-port Network (z0 = 50 ohm) from the four S-parameters of an sp analysis.

    Each is a complex array over freq_hz. sij = b_i / a_j, as ngspice names it S_i_j, so s21 is the
    transmission from port 1 to port 2 and lands in Network.s[:, 1, 0].
    """
    f = real_frequency(freq_hz, "two_port", least=1)
    given = {"s11": s11, "s21": s21, "s12": s12, "s22": s22}
    s_mat = np.empty((f.size, 2, 2), complex)
    for name, row, col in S_ORDER:
        v = np.asarray(given[name])
        if v.shape != (f.size,):
            raise ValueError(f"two_port: {name} has shape {v.shape}, expected ({f.size},)")
        v = v.astype(complex)
        if not np.all(np.isfinite(v)):
            k = int(np.argmax(~np.isfinite(v)))
            raise ValueError(f"two_port: {name} is not finite (NaN or inf) at {f[k] / 1e9:.4f} GHz")
        s_mat[:, row, col] = v
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s_mat, z0=Z0)


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------
def stack_networks(networks) -> tuple[np.ndarray, np.ndarray]:
    """(freq [f], S [state, f, 2, 2]) from a list (index = state) or a dict {state: Network}.

    Every state must share one frequency grid. The states must be 0..n-1."""
    if isinstance(networks, Mapping):
        states = sorted(networks)
        if states != list(range(len(states))):
            raise ValueError(f"states must be 0..{len(states) - 1}, got {states}")
        nets = [networks[w] for w in states]
    else:
        nets = list(networks)
    if not nets:
        raise ValueError("no network given")
    freq = np.asarray(nets[0].f, dtype=float)
    s = []
    for w, n in enumerate(nets):
        if n.nports != 2:
            raise ValueError(f"state {w}: {n.nports}-port network, a 2-port is needed")
        if n.f.shape != freq.shape or np.any(n.f != freq):
            raise ValueError(f"state {w}: frequency grid differs from state 0's")
        s.append(np.asarray(n.s))
    return freq, np.stack(s)


def band_select(freq, band=BAND) -> np.ndarray:
    """Indices of the grid inside the band, in ascending frequency.

    Raises ValueError if the grid does not cover the band."""
    f = np.asarray(freq, dtype=float)
    lo, hi = band
    tol = BAND_TOL * hi
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise ValueError("frequency grid is empty or not finite")
    if f.min() > lo + tol or f.max() < hi - tol:
        raise ValueError(f"frequency grid {f.min() / 1e9:.4f} to {f.max() / 1e9:.4f} GHz does not "
                         f"cover the band {lo / 1e9:.2f} to {hi / 1e9:.2f} GHz")
    idx = np.flatnonzero((f >= lo - tol) & (f <= hi + tol))
    idx = idx[np.argsort(f[idx], kind="stable")]
    if idx.size < 2:
        raise ValueError("fewer than two grid points inside the band")
    if np.any(np.diff(f[idx]) == 0):
        raise ValueError("frequency grid repeats a point")
    return idx


def _prepare(s21, freq):
    """Validate and sort by frequency: (s21 [state, f] complex, freq [f] float)."""
    s21 = np.asarray(s21, dtype=complex)
    f = np.asarray(freq, dtype=float)
    if s21.ndim != 2 or f.ndim != 1 or s21.shape[1] != f.size:
        raise ValueError(f"S21 must be [state, f] with {f.size} frequencies, got {s21.shape}")
    if s21.shape[0] < 2:
        raise ValueError("at least two states are needed")
    if not np.all(np.isfinite(s21)):
        w, k = np.argwhere(~np.isfinite(s21))[0]
        raise ValueError(f"S21 of state {w} at {f[k] / 1e9:.4f} GHz is not finite")
    if np.any(s21 == 0):
        w, k = np.argwhere(s21 == 0)[0]
        raise ValueError(f"S21 of state {w} at {f[k] / 1e9:.4f} GHz is zero")
    if not np.all(np.isfinite(f)):
        raise ValueError("frequency grid is not finite")
    order = np.argsort(f, kind="stable")
    if np.any(np.diff(f[order]) == 0):
        raise ValueError("frequency grid repeats a point")
    return s21[:, order], f[order]


# --------------------------------------------------------------------------
# phase
# --------------------------------------------------------------------------
def phase_errors(s21, freq) -> np.ndarray:
    """e[w, f] = wrap(phi_w - phi_0 - w 11.25 deg f / 2.45 GHz) in deg, phi = -arg S21.

    Columns in ascending frequency."""
    s21, f = _prepare(s21, freq)
    rel = -np.angle(s21 / s21[0], deg=True)           # phi_w - phi_0, mod 360
    w = np.arange(s21.shape[0])[:, None]
    return wrap_deg(rel - w * STEP_DEG * f[None, :] / F0)


def _mean(values) -> float:
    return math.fsum(values) / len(values)


def _column_stats(e: np.ndarray, f_hz: float) -> dict:
    """Statistics of one frequency's errors e[w] (deg)."""
    n = e.size
    rad = np.deg2rad(e)
    c, s = math.fsum(np.cos(rad)), math.fsum(np.sin(rad))
    m = math.degrees(math.atan2(s, c)) if (c, s) != (0.0, 0.0) else 0.0
    d = wrap_deg(e - m)                               # deviations, unwrapped about m
    u = m + d
    ubar = _mean(u)
    rms = math.sqrt(math.fsum((u - ubar) ** 2) / n)
    ref0 = math.sqrt(math.fsum(e ** 2) / n)
    x = np.arange(n, dtype=float)
    xbar = _mean(x)
    sxx = math.fsum((x - xbar) ** 2)
    slope = math.fsum((x - xbar) * (u - ubar)) / sxx
    icpt = ubar - slope * xbar
    resid = u - (icpt + slope * x)
    return {
        "circ_mean": m,
        "resultant": math.hypot(c, s) / n,
        "mean": ubar,
        "dev": u - ubar,
        "rms": rms,
        "ref0": ref0,
        "slope": slope,
        "ramp_pct": 100.0 * slope / (STEP_DEG * f_hz / F0),
        "residual_rms": math.sqrt(math.fsum(resid ** 2) / n),
    }


def rms_about_mean(errors_deg) -> float:
    """rms of one frequency's phase errors about their mean (deg), independent of the
    +-180 deg cut: unwrapped about the circular mean, then the population standard
    deviation. wrap(errors + c) gives the same figure for every c."""
    e = wrap_deg(np.asarray(errors_deg, dtype=float))
    if e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)):
        raise ValueError("rms_about_mean: need a 1-D finite array of at least two errors")
    return _column_stats(e, F0)["rms"]


def phase_stats(s21, freq) -> dict:
    """Per-frequency phase statistics, ascending frequency.

    Keys: freq_hz, e (= phase_errors), dev (u_w minus its mean, [w, f]), circ_mean,
    resultant (length of the mean unit vector, 1 = all equal), mean, rms, ref0,
    ramp_pct, residual_rms (arrays over f)."""
    s21, f = _prepare(s21, freq)
    e = phase_errors(s21, f)
    cols = [_column_stats(e[:, k], f[k]) for k in range(f.size)]
    out = {"freq_hz": f, "e": e, "dev": np.stack([c["dev"] for c in cols], axis=1)}
    for key in ("circ_mean", "resultant", "mean", "rms", "ref0", "slope", "ramp_pct",
                "residual_rms"):
        out[key] = np.array([c[key] for c in cols])
    return out


def _worst_over_band(values, f) -> Worst:
    """Largest value; a tie goes to the lowest frequency (f ascending)."""
    values = np.asarray(values, dtype=float)
    k = int(np.flatnonzero(values == values.max())[0])
    return Worst(float(values[k]), float(f[k]))


def phase_rms(s21, freq) -> Worst:
    """Worst rms phase error (deg) over the frequencies given; tie: lowest frequency."""
    st = phase_stats(s21, freq)
    return _worst_over_band(st["rms"], st["freq_hz"])


def phase_rms_ref0(s21, freq) -> Worst:
    """Worst state-0-referred rms phase error sqrt(mean(e_w^2)) (deg); tie: lowest frequency."""
    st = phase_stats(s21, freq)
    return _worst_over_band(st["ref0"], st["freq_hz"])


# --------------------------------------------------------------------------
# gain, loss, reflection
# --------------------------------------------------------------------------
def phase_shift_rms(s21_a, s21_b, freq) -> Worst:
    """Worst rms over the states of one netlist's phase error less another's (deg), state 0 held.

    d_w = wrap(e_w(a) - e_w(b)), so d_0 = 0, and the rms is taken about zero: a shift that grows with
    w, as extra wiring on every line node gives, counts whole. Tie: lowest frequency."""
    a, f = _prepare(s21_a, freq)
    b, g = _prepare(s21_b, freq)
    if a.shape != b.shape:
        raise ValueError(f"phase_shift_rms: {a.shape} states x frequencies against {b.shape}")
    d = wrap_deg(phase_errors(a, f) - phase_errors(b, g))
    rms = np.array([math.sqrt(math.fsum(d[:, k] ** 2) / d.shape[0]) for k in range(f.size)])
    return _worst_over_band(rms, f)


def _db(x) -> np.ndarray:
    return 20.0 * np.log10(np.abs(x))


def gain_rms(s21, freq) -> Worst:
    """Worst population standard deviation of 20log10|S21| over the states (dB);
    tie: lowest frequency."""
    s21, f = _prepare(s21, freq)
    g = _db(s21)
    vals = []
    for k in range(f.size):
        mu = _mean(g[:, k])
        vals.append(math.sqrt(math.fsum((g[:, k] - mu) ** 2) / g.shape[0]))
    return _worst_over_band(vals, f)


def il_avg(s21, freq) -> Worst:
    """Worst (largest) -mean over states of 20log10|S21| (dB); tie: lowest frequency."""
    s21, f = _prepare(s21, freq)
    g = _db(s21)
    return _worst_over_band([-_mean(g[:, k]) for k in range(f.size)], f)


def worst_reflection(sii, freq) -> Worst:
    """Largest 20log10|Sii| over states and frequencies, sii[state, f].

    A tie goes to the lowest state index, then to the lowest frequency."""
    sii = np.asarray(sii, dtype=complex)
    f = np.asarray(freq, dtype=float)
    if sii.ndim != 2 or sii.shape[1] != f.size:
        raise ValueError(f"Sii must be [state, f] with {f.size} frequencies, got {sii.shape}")
    if not np.all(np.isfinite(sii)):
        w, k = np.argwhere(~np.isfinite(sii))[0]
        raise ValueError(f"Sii of state {w} at {f[k] / 1e9:.4f} GHz is not finite")
    with np.errstate(divide="ignore"):
        db = _db(sii)
    top = db.max()
    hits = np.argwhere(db == top)                       # all ties, as (state, f index)
    w = int(hits[:, 0].min())
    k = int(min(hits[hits[:, 0] == w, 1], key=lambda j: f[j]))
    return Worst(float(top), float(f[k]), w)


def match_centre(sii, freq) -> dict:
    """Where the match sits in the band: the envelope over the states of 20log10|Sii| (each frequency's
    worst state), its least value and that frequency, and its values at the band's two edges (dB, Hz).

    A match centred in the band has its least envelope inside the band and the two edges alike; one
    whose worst point sits at one edge in every state is off centre (design review E2). A tie goes to
    the lowest frequency."""
    sii = np.asarray(sii, dtype=complex)
    f = np.asarray(freq, dtype=float)
    if sii.ndim != 2 or sii.shape[1] != f.size:
        raise ValueError(f"Sii must be [state, f] with {f.size} frequencies, got {sii.shape}")
    if not (np.all(np.isfinite(sii)) and np.all(np.isfinite(f))):
        raise ValueError("Sii or its frequency grid is not finite")
    order = np.argsort(f, kind="stable")
    sii, f = sii[:, order], f[order]
    with np.errstate(divide="ignore"):
        env = _db(sii).max(axis=0)      # a perfect match in one state at one point reads -inf there
    k = int(np.flatnonzero(env == env.min())[0])
    return {"centre_hz": float(f[k]), "least_db": float(env[k]),
            "low_edge_db": float(env[0]), "high_edge_db": float(env[-1])}


# --------------------------------------------------------------------------
# all figures
# --------------------------------------------------------------------------
def figures(networks, band=BAND, n_states: int | None = N_STATES) -> dict:
    """Every figure of the sparams bench, worst over the band, with its picks.

    networks: a list of 2-port Networks (index = state) or a dict {state: Network},
    one frequency grid. Only grid points inside `band` count. Ties: lowest state,
    then lowest frequency.

    Keys (deg, dB, Hz, %): phase_rms_deg, phase_rms_freq_hz, phase_worst_state
    (largest |deviation| at that frequency), phase_rms_ref0_deg, phase_rms_ref0_freq_hz,
    phase_ramp_pct and phase_residual_rms_deg (at phase_rms_freq_hz),
    phase_residual_worst_deg, phase_residual_worst_freq_hz, gain_rms_db,
    gain_rms_freq_hz, il_avg_db, il_avg_freq_hz, s11_db, s11_state, s11_freq_hz,
    s22_db, s22_state, s22_freq_hz; for each of s11 and s22, the match's centre (match_centre):
    s11_centre_hz, s11_least_db, s11_low_edge_db, s11_high_edge_db.
    """
    freq, s = stack_networks(networks)
    if n_states is not None and s.shape[0] != n_states:
        raise ValueError(f"{s.shape[0]} states given, {n_states} needed")
    idx = band_select(freq, band)
    f = freq[idx]
    s = s[:, idx]
    s21, s11, s22 = s[:, :, 1, 0], s[:, :, 0, 0], s[:, :, 1, 1]

    st = phase_stats(s21, f)
    ph = _worst_over_band(st["rms"], f)
    k = int(np.flatnonzero(f == ph.freq_hz)[0])
    dev = np.abs(st["dev"][:, k])
    r0 = _worst_over_band(st["ref0"], f)
    res = _worst_over_band(st["residual_rms"], f)
    g = gain_rms(s21, f)
    il = il_avg(s21, f)
    r11 = worst_reflection(s11, f)
    r22 = worst_reflection(s22, f)
    c11 = match_centre(s11, f)
    c22 = match_centre(s22, f)
    return {
        "phase_rms_deg": ph.value,
        "phase_rms_freq_hz": ph.freq_hz,
        "phase_worst_state": int(np.flatnonzero(dev == dev.max())[0]),
        "phase_rms_ref0_deg": r0.value,
        "phase_rms_ref0_freq_hz": r0.freq_hz,
        "phase_ramp_pct": float(st["ramp_pct"][k]),
        "phase_residual_rms_deg": float(st["residual_rms"][k]),
        "phase_residual_worst_deg": res.value,
        "phase_residual_worst_freq_hz": res.freq_hz,
        "gain_rms_db": g.value,
        "gain_rms_freq_hz": g.freq_hz,
        "il_avg_db": il.value,
        "il_avg_freq_hz": il.freq_hz,
        "s11_db": r11.value,
        "s11_state": r11.state,
        "s11_freq_hz": r11.freq_hz,
        "s22_db": r22.value,
        "s22_state": r22.state,
        "s22_freq_hz": r22.freq_hz,
        **{f"s11_{key}": value for key, value in c11.items()},
        **{f"s22_{key}": value for key, value in c22.items()},
    }
