from __future__ import annotations

import math
import os
import sys
from pathlib import Path
from typing import Callable

import numpy as np

from okameas.gates import GATE_NAMES, GateError, attenuation_code, check_gates, gate_rule
from okameas.p1db import MeasurementError, peak_deviation, window_mean
from okameas.rawfile import RawFileError, read_raw


class PostError(Exception):
    """The raw file does not hold what the bench needs."""


def vector(plot, name: str) -> np.ndarray:
    """A vector of the plot by name; ngspice writes voltage vectors made by let as v(name)."""
    for key in (name, f"v({name})"):
        if key in plot.vectors:
            return np.asarray(plot.vectors[key], dtype=float)
    raise PostError(f"plot '{plot.name}' has no vector '{name}' (has: {', '.join(sorted(plot.vectors))})")


def constant(plot, name: str) -> float:
    """A constant vector's value: its first point (ngspice pads a length-1 vector with zeros)."""
    v = vector(plot, name)
    if v.size < 1 or not math.isfinite(v[0]):
        raise PostError(f"plot '{plot.name}': constant '{name}' is empty or not finite")
    return float(v[0])


def gates_at(plot, word: int, index: int = -1, eq: int = 0, att: int = 0) -> str:
    """Risk R2 and design review DR4: every gate-driver output at one time point of the run (the last
    by default) against the rail the configuration rule gives for `word`, with ATT = att and EQ = eq
    (the attenuator's code from attenuation_code). Returns a note when all agree; raises PostError,
    listing every gate that differs, when one does (a figure taken in the wrong state is no figure)."""
    try:
        code = attenuation_code(word, att, eq)
        values = {name: vector(plot, name)[index] for name in GATE_NAMES}
        bad = check_gates(word, values, float(vector(plot, "vdd")[index]), att=code)
    except (GateError, ValueError, OSError) as e:
        raise PostError(str(e)) from e
    pins = f"word {word}" + (f", attenuation code {code}" if code else "")
    if bad:
        raise PostError(f"{len(bad)} gate(s) differ from the configuration rule for {pins}, so no "
                        "figure:\n" + "\n".join(f"gate differs: {line}" for line in bad))
    at = float(vector(plot, "time")[index]) * 1e9
    return f"note: at {at:.2f} ns all {len(GATE_NAMES)} gates sit at the rails the rule gives for {pins}"


def gates_mean(plot, word: int, t_start: float, t_stop: float) -> tuple[float, str]:
    """Risk R2 and design review DR4 under a large carrier: each gate's mean over [t_start, t_stop]
    against the rail the configuration rule gives for `word` (vdd is averaged alike). The carrier
    rides on the gates, so one sample is not the gate's level. Raises PostError, listing every gate
    that differs, when one does. Returns the largest excursion of a gate from its rail over the
    window (instantaneous vdd for an on gate, 0 V for an off one) and that gate's name."""
    t = vector(plot, "time")
    try:
        vdd = vector(plot, "vdd")
        waves = {name: vector(plot, name) for name in GATE_NAMES}
        means = {name: window_mean(t, v, t_start, t_stop) for name, v in waves.items()}
        bad = check_gates(word, means, window_mean(t, vdd, t_start, t_stop))
        rule = gate_rule(word)
        excursion = {name: peak_deviation(t, v, vdd if rule[name] else 0.0, t_start, t_stop)
                     for name, v in waves.items()}
    except GateError as e:
        raise PostError(str(e)) from e
    if bad:
        raise PostError(
            f"{len(bad)} gate(s) differ, in their means from {t_start * 1e9:.3f} to {t_stop * 1e9:.3f} ns, "
            f"from the configuration rule for word {word}, so no figure:\n"
            + "\n".join(f"gate differs: {line}" for line in bad))
    worst = max(excursion, key=excursion.get)
    return excursion[worst], worst


def raw_path(argv: list[str], raw_name: str) -> Path:
    """$SIGNOFF_DIR/raw_name, or the raw file named as the first argument."""
    d = os.environ.get("SIGNOFF_DIR")
    if d:
        return Path(d) / raw_name
    if len(argv) > 1:
        return Path(argv[1])
    raise PostError("no raw file: set SIGNOFF_DIR or give the raw file as the first argument")


def run(tool: str, raw_name: str, analyse: Callable[[list], list[str]], argv: list[str]) -> int:
    """Read the raw file, analyse its plots, print the lines; any fault: stderr, no figure, status 1."""
    try:
        path = raw_path(argv, raw_name)
        try:
            plots = read_raw(str(path))
        except (RawFileError, OSError) as e:
            raise PostError(str(e) if str(path) in str(e) else f"{path}: {e}") from e
        lines = analyse(plots)
    except (PostError, MeasurementError) as e:
        print(f"{tool}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
