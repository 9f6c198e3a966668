from __future__ import annotations

import cmath
import math
from typing import NamedTuple

import numpy as np

from okameas.p1db import MeasurementError, _positive, _span, _waveform, fundamental

SETTLE_DELAY_S = 5e-9  # the stretch row: phase read 5 ns after the strobe
WINDOW_CYCLES = 2  # carrier cycles in each phase window
EDGE_HYSTERESIS = 0.1  # of vdd: an edge counts only after STROBE was below vdd/2 - 0.1 vdd


class SettleError(MeasurementError):
    """The settle measurement cannot be made from this run."""


def wrap_deg(d):
    """Wrap degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(d, dtype=float), 360.0)


def rising_edges(t, v, threshold: float, hysteresis: float = 0.0) -> np.ndarray:
    """Times where v crosses threshold upwards, interpolated linearly.

    A crossing counts only when v has been below threshold - hysteresis since the
    last counted one (or since the start), so ringing near the threshold makes one
    edge. A signal that starts above the threshold has no edge there.
    """
    t, v = _waveform(t, v)
    th = float(threshold)
    low = th - abs(float(hysteresis))
    ups = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    idx = np.arange(v.size)
    last_low = np.maximum.accumulate(np.where(v < low, idx, -1))
    edges = []
    last = -1
    for k in ups:
        if last_low[k] > last:
            frac = (th - v[k]) / (v[k + 1] - v[k])
            edges.append(t[k] + frac * (t[k + 1] - t[k]))
            last = k
    return np.asarray(edges, dtype=float)


def phase_deg(t, vs, vout, f0, t_start, n_cycles=WINDOW_CYCLES) -> float:
    """arg(Vout_f0 / Vs_f0) in degrees over n_cycles from t_start."""
    f0 = _positive("f0", f0)
    a_s = fundamental(t, vs, f0, t_start, n_cycles)
    a_o = fundamental(t, vout, f0, t_start, n_cycles)
    if a_s == 0 or a_o == 0:
        raise SettleError(f"no carrier in the source or the output in the window from {t_start:.6g} s")
    return math.degrees(cmath.phase(a_o / a_s))


def droop(t, v, t_start, t_stop) -> tuple[float, float]:
    """How far v falls below its value at t_start within [t_start, t_stop], and when it is lowest."""
    tw, vw = _span(t, v, t_start, t_stop)
    k = int(np.argmin(vw))
    return float(vw[0] - vw[k]), float(tw[k])


class Transition(NamedTuple):
    edge_s: float  # STROBE rising edge (crossing vdd/2)
    phase_delayed_deg: float  # arg(Vout/Vs) in the window that starts `delay` after the edge
    phase_final_deg: float  # arg(Vout/Vs) in the last window before the next edge or the end
    err_deg: float  # phase_delayed - phase_final, wrapped into (-180, 180]
    next_s: float  # the next rising edge, or the end of the run


def settle_errors(t, vs, vout, strobe, vdd, f0, delay=SETTLE_DELAY_S,
                  n_cycles=WINDOW_CYCLES, n_edges=2, final_after=0.0) -> list[Transition]:
    """Phase error `delay` after each STROBE rising edge, in time order.

    Raises SettleError when the run has other than n_edges rising edges, or when a
    window does not fit: the delayed window must lie inside the run and end before
    the final window starts, and the final window must start at least final_after
    after the edge.
    """
    t, vs = _waveform(t, vs)
    _, vout = _waveform(t, vout)
    _, strobe = _waveform(t, strobe)
    vdd = _positive("vdd", vdd)
    f0 = _positive("f0", f0)
    delay = float(delay)
    final_after = float(final_after)
    edges = rising_edges(t, strobe, 0.5 * vdd, EDGE_HYSTERESIS * vdd)
    if edges.size != n_edges:
        where = ", ".join(f"{e * 1e9:.3f} ns" for e in edges) or "none"
        raise SettleError(f"found {edges.size} STROBE rising edges (expected {n_edges}): {where}")
    span = n_cycles / f0
    out = []
    for k, edge in enumerate(edges):
        t_next = edges[k + 1] if k + 1 < edges.size else t[-1]
        delayed_lo = edge + delay
        delayed_hi = delayed_lo + span
        final_lo = t_next - span
        if delayed_hi > t[-1]:
            raise SettleError(
                f"run too short: the window {delay * 1e9:g} ns after the edge at {edge * 1e9:.3f} ns "
                f"ends at {delayed_hi * 1e9:.3f} ns, past the end of the run ({t[-1] * 1e9:.3f} ns)")
        if delayed_hi > final_lo or final_lo < edge + max(final_after, 0.0):
            raise SettleError(
                f"run too short after the edge at {edge * 1e9:.3f} ns: the final window "
                f"({final_lo * 1e9:.3f} to {t_next * 1e9:.3f} ns) must start after the window "
                f"{delay * 1e9:g} ns after it ({delayed_lo * 1e9:.3f} to {delayed_hi * 1e9:.3f} ns) "
                f"and at least {final_after * 1e9:g} ns after the edge")
        p_delayed = phase_deg(t, vs, vout, f0, delayed_lo, n_cycles)
        p_final = phase_deg(t, vs, vout, f0, final_lo, n_cycles)
        out.append(Transition(float(edge), p_delayed, p_final,
                              float(wrap_deg(p_delayed - p_final)), float(t_next)))
    return out


def gate_latency(t, waves: dict, vdd: float, edge_s: float, end_s: float | None = None) -> tuple[float, str, int]:
    """The simulated STROBE-to-gate latency of one strobe (design review E7): of the gate-driver outputs
    that change rail across the edge (from just before edge_s to end_s, the run's end by default), the
    last one's first crossing of vdd / 2 after edge_s, less edge_s. Returns (latency in s, that gate's
    name, the number of gates that changed); (nan, "", 0) when none changed."""
    t = np.asarray(t, dtype=float)
    half = 0.5 * float(vdd)
    i0 = int(np.searchsorted(t, edge_s)) - 1
    if i0 < 0:
        raise SettleError("the strobe edge lies before the run's first point")
    i1 = t.size - 1 if end_s is None else int(np.searchsorted(t, end_s)) - 1
    worst, name, changed = -math.inf, "", 0
    for gate, v in waves.items():
        v = np.asarray(v, dtype=float)
        before, after = v[i0] > half, v[i1] > half
        if before == after:
            continue
        changed += 1
        side = (v[i0 + 1:i1 + 1] > half) == after
        if not side.any():
            raise SettleError(f"gate {gate} changes rail but never crosses vdd/2 after the strobe")
        k = i0 + 1 + int(np.argmax(side))
        # linear interpolation between k - 1 and k
        v0, v1 = v[k - 1] - half, v[k] - half
        tc = t[k - 1] + (t[k] - t[k - 1]) * (v0 / (v0 - v1) if v1 != v0 else 1.0)
        if tc - edge_s > worst:
            worst, name = tc - edge_s, gate
    if not changed:
        return math.nan, "", 0
    return worst, name, changed


def routed_sta(path) -> dict[tuple[str, str], tuple[float, str]]:
    """The routed STA rows of flow/ctrl/routed_wires.txt (generated by make ctrl-wires):
    {(corner, figure): (ns, path)}, e.g. ("slow", "strobe_to_output_ns"). Raises SettleError when the
    file is missing, a row is unparsed or none is there."""
    from pathlib import Path
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise SettleError(f"routed STA figures: {exc}") from None
    out = {}
    for n, line in enumerate(lines, 1):
        tok = line.split()
        if not tok or tok[0] != "sta":
            continue
        try:
            out[(tok[1], tok[2])] = (float(tok[3]), " ".join(tok[4:]))
        except (IndexError, ValueError):
            raise SettleError(f"{path}, line {n}: unparsed STA row {line!r}") from None
    if not out:
        raise SettleError(f"{path}: no STA rows")
    return out
