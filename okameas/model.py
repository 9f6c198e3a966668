from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np

from .ngspice import log_errors
from .sparams import real_frequency

__all__ = ["MODES", "SW1_ON", "SW2_ON", "PORTS", "FitError", "Branch", "SwitchFit", "CellFit",
           "fit_branch", "branches", "fit_cell", "log_errors"]

MODES = ("connection", "propagation", "short")
SW1_ON = {"connection": True, "propagation": False, "short": True}
SW2_ON = {"connection": False, "propagation": True, "short": True}
PORTS = ("a", "b", "m")
RESIDUAL_MAX = 0.02      # rms misfit over rms |y|
SPREAD_MAX = 0.10        # relative, between modes and between A and B
SYMMETRY_MAX = 1e-3      # |Y - Y^T| over max |Y|


class FitError(ValueError):
    """The admittance does not give a physical switch model."""


@dataclass(frozen=True)
class Branch:
    conductance: float   # S
    capacitance: float   # F
    residual: float      # rms misfit over rms |y|


@dataclass(frozen=True)
class SwitchFit:
    ron: float           # ohm
    coff: float          # F
    cj: float            # F


@dataclass(frozen=True)
class CellFit:
    sw1: SwitchFit
    sw2: SwitchFit


def _frequency(freq_hz) -> np.ndarray:
    if freq_hz is None:
        raise FitError("no frequency given")
    try:
        f = real_frequency(freq_hz, "fit", least=2)
    except ValueError as exc:
        raise FitError(str(exc)) from None
    if np.unique(f).size != f.size:
        raise FitError("frequency grid repeats a point")
    return f


def fit_branch(freq_hz, y, name: str = "branch") -> Branch:
    """G + j omega C fitted to one branch admittance y[f] (S)."""
    f = _frequency(freq_hz)
    y = np.asarray(y, dtype=complex)
    if y.shape != f.shape:
        raise FitError(f"{name}: admittance has shape {y.shape}, frequency {f.shape}")
    if not np.all(np.isfinite(y)):
        raise FitError(f"{name}: admittance is not finite")
    omega = 2 * math.pi * f
    g = float(np.mean(y.real))
    c = float(np.sum(omega * y.imag) / np.sum(omega ** 2))
    scale = math.sqrt(float(np.mean(np.abs(y) ** 2)))
    if scale == 0:
        raise FitError(f"{name}: admittance is zero")
    misfit = math.sqrt(float(np.mean(np.abs(y - (g + 1j * omega * c)) ** 2)))
    residual = misfit / scale
    if residual > RESIDUAL_MAX:
        raise FitError(f"{name}: G + j omega C leaves a residual of {100 * residual:.2f} % "
                       f"(limit {100 * RESIDUAL_MAX:.0f} %)")
    return Branch(g, c, residual)


def branches(y3) -> dict[str, np.ndarray]:
    """Branch admittances am, bm, ab, a, b, m from Y[f, 3, 3] in port order A, B, M."""
    y3 = np.asarray(y3, dtype=complex)
    if y3.ndim != 3 or y3.shape[1:] != (3, 3):
        raise FitError(f"admittance must be [f, 3, 3], got shape {y3.shape}")
    if not np.all(np.isfinite(y3)):
        raise FitError("admittance is not finite")
    top = np.max(np.abs(y3))
    if top == 0:
        raise FitError("admittance is zero")
    asym = np.max(np.abs(y3 - np.swapaxes(y3, 1, 2))) / top
    if asym > SYMMETRY_MAX:
        raise FitError(f"admittance is not reciprocal (asymmetry {asym:.2g}); are the drives and "
                       f"ports in the order A, B, M?")
    total = y3.sum(axis=2)
    return {"am": -y3[:, 0, 2], "bm": -y3[:, 1, 2], "ab": -y3[:, 0, 1],
            "a": total[:, 0], "b": total[:, 1], "m": total[:, 2]}


def _agree(values: Mapping[str, float], what: str) -> float:
    mean = float(np.mean(list(values.values())))
    for label, value in values.items():
        if abs(value - mean) > SPREAD_MAX * abs(mean):
            listing = ", ".join(f"{k} {v:.4g}" for k, v in values.items())
            raise FitError(f"{what} differs by more than {100 * SPREAD_MAX:.0f} % between fits: {listing}")
    return mean


def _positive(value: float, what: str) -> float:
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"{what} is {value:.4g}: not physical")
    return value


def fit_cell(freq_hz, admittance: Mapping[str, np.ndarray]) -> CellFit:
    """Ron, Coff and Cj of SW1 and SW2 from Y[f, 3, 3] (ports A, B, M) in each mode.

    The cell is taken as a 3-port (A, B and the midpoint M, ground common) and its
    admittance matrix Y is split into branches: the series branches y_am = -Y[A, M]
    and y_bm = -Y[B, M] (SW1a and SW1b), and the shunt branches y_k = sum_j Y[k, j].
    Every branch is fitted over the band with y = G + j omega C by least squares
    (G the mean of Re y, C = sum(omega Im y) / sum(omega^2)). The direct branch
    y_ab, tens of attofarads, is left out.

    The model cell puts one switch in each place, SW1 between A and M and between M
    and B, SW2 between M and VSS, each with its junction capacitance cj at both
    terminals. So, per mode:

    * SW1: ron = 1 / G of y_am and y_bm where SW1 is on (connection, short),
      coff = C of the same branches where it is off (propagation), cj = C of the
      shunts at A and B, over the three modes.
    * SW2: ron = 1 / G of y_m where SW2 is on (propagation, short). Where it is off
      (connection), C of y_m = 2 cj(SW1) + cj(SW2) + coff(SW2). Its far terminal is
      VSS, so cj(SW2) and coff(SW2) both load M to ground and only their sum shows.
      It is split in SW1's ratio cj / coff, the same device at the same length.
      The C of y_m where SW2 is on is not used: gate coupling through the on
      channel adds to it, and it is shunted by 1 / ron there anyway.

    A fit fails (FitError) on input of the wrong shape or not finite, a residual
    above RESIDUAL_MAX, a value that is not positive, an on branch that couples more
    than it conducts or an off branch that conducts more than it couples, and modes
    that disagree by more than SPREAD_MAX.
    """
    f = _frequency(freq_hz)
    missing = [mode for mode in MODES if mode not in admittance]
    if missing:
        raise FitError(f"mode(s) missing: {', '.join(missing)}")
    fits: dict[tuple[str, str], Branch] = {}
    for mode in MODES:
        y3 = np.asarray(admittance[mode])
        if y3.ndim != 3 or y3.shape[0] != f.size:
            raise FitError(f"{mode}: admittance has shape {y3.shape}, {f.size} frequencies given")
        for name, y in branches(y3).items():
            if name != "ab":
                fits[mode, name] = fit_branch(f, y, f"{mode} {name}")
    omega0 = 2 * math.pi * float(np.mean(f))

    # on branches conduct, off branches couple
    for mode in MODES:
        for name, on in (("am", SW1_ON[mode]), ("bm", SW1_ON[mode]), ("m", SW2_ON[mode])):
            b = fits[mode, name]
            susceptance = abs(omega0 * b.capacitance)
            if on and not b.conductance > susceptance:
                raise FitError(f"{mode} {name}: the switch should be on, yet G {b.conductance:.4g} S "
                               f"is below omega C {susceptance:.4g} S")
            if not on and not susceptance > abs(b.conductance):
                raise FitError(f"{mode} {name}: the switch should be off, yet G {b.conductance:.4g} S "
                               f"is above omega C {susceptance:.4g} S")

    # SW1
    ron1 = _agree({f"{mode} {name}": 1 / _positive(fits[mode, name].conductance, f"{mode} {name} G")
                   for mode in MODES if SW1_ON[mode] for name in ("am", "bm")}, "SW1 Ron")
    coff1 = _agree({f"{mode} {name}": fits[mode, name].capacitance
                    for mode in MODES if not SW1_ON[mode] for name in ("am", "bm")}, "SW1 Coff")
    cj1 = _agree({f"{mode} {name}": fits[mode, name].capacitance
                  for mode in MODES for name in ("a", "b")}, "SW1 Cj")

    # SW2
    ron2 = _agree({mode: 1 / _positive(fits[mode, "m"].conductance, f"{mode} m G")
                   for mode in MODES if SW2_ON[mode]}, "SW2 Ron")
    cm_off = float(np.mean([fits[mode, "m"].capacitance for mode in MODES if not SW2_ON[mode]]))
    c_sw2 = _positive(cm_off - 2 * cj1, "SW2 Coff + Cj")
    ratio = cj1 / coff1
    coff2 = c_sw2 / (1 + ratio)
    cj2 = c_sw2 - coff2

    sw1 = SwitchFit(_positive(ron1, "SW1 Ron"), _positive(coff1, "SW1 Coff"), _positive(cj1, "SW1 Cj"))
    sw2 = SwitchFit(_positive(ron2, "SW2 Ron"), _positive(coff2, "SW2 Coff"), _positive(cj2, "SW2 Cj"))
    return CellFit(sw1, sw2)


