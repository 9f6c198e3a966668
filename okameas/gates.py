from __future__ import annotations

import math
import operator
from typing import Mapping

__all__ = ["N_CELLS", "J_DEFAULT", "GATE_NAMES", "GateError", "gate_rule", "check_gates",
           "stub_length"]

N_CELLS = 14
J_DEFAULT = 3
RAIL_TOL = 0.10          # of vdd, either side of the rail
GATE_NAMES = tuple([f"sw1_{i}" for i in range(N_CELLS)] + [f"sw2_{i}" for i in range(N_CELLS)]
                   + ["f11_byp", "f11_cap", "f22_byp", "f22_cap"])


class GateError(ValueError):
    """The gate check could not be made: a gate is missing, or vdd or the word is invalid."""


def stub_length(text: str | None) -> int:
    """J from a corner parameter as signoff exports it (SIGNOFF_STUB_J); J_DEFAULT when unset.

    Raises GateError unless the text is a whole number 0..N_CELLS."""
    if text is None or not str(text).strip():
        return J_DEFAULT
    try:
        value = float(text)
    except ValueError:
        raise GateError(f"stub length J must be a whole number, got {text!r}") from None
    if not value.is_integer() or not 0 <= value <= N_CELLS:
        raise GateError(f"stub length J must be a whole number 0..{N_CELLS}, got {text!r}")
    return int(value)


def gate_rule(word: int, j: int = J_DEFAULT) -> dict[str, bool]:
    """{gate name: True if the rule turns it on} for word 0..31 and stub length j.

    With k = w >> 2, SW1 of cell i is on iff i == k or i > k + j, SW2 iff i != k. Each fine bit's
    bypass is on when its bit is 0 and its shunt-C switch when it is 1."""
    try:
        word, j = operator.index(word), operator.index(j)
    except TypeError:
        raise GateError(f"word and J must be integers, got {word!r} and {j!r}") from None
    if not 0 <= word <= 31:
        raise GateError(f"word must be 0..31, got {word}")
    if j < 0:
        raise GateError(f"stub length J must be non-negative, got {j}")
    k = word >> 2
    rule = {}
    for i in range(N_CELLS):
        rule[f"sw1_{i}"] = i == k or i > k + j
    for i in range(N_CELLS):
        rule[f"sw2_{i}"] = i != k
    bit0, bit1 = word & 1, (word >> 1) & 1
    rule["f11_byp"], rule["f11_cap"] = bit0 == 0, bit0 == 1
    rule["f22_byp"], rule["f22_cap"] = bit1 == 0, bit1 == 1
    return rule


def check_gates(word: int, values: Mapping[str, float], vdd: float, j: int = J_DEFAULT) -> list[str]:
    """One line per gate whose voltage is not at the rail the rule gives; [] if all agree.

    values maps gate names (case-insensitive; other names are ignored) to volts.
    Raises GateError when a gate name is missing, or vdd is not a positive number.
    A gate that is at neither rail, or not a number, differs."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise GateError(f"word {word}: vdd must be a positive number, got {vdd!r}")
    rule = gate_rule(word, j)
    vals = {str(k).lower(): v for k, v in values.items()}
    missing = [g for g in GATE_NAMES if g not in vals]
    if missing:
        raise GateError(f"word {word}: gate voltage(s) missing: {', '.join(missing)}")
    lines = []
    for gate in GATE_NAMES:
        v = float(vals[gate])
        on = rule[gate]
        target = vdd if on else 0.0
        if math.isfinite(v) and abs(v - target) <= RAIL_TOL * vdd:
            continue
        if math.isfinite(v) and abs(v - (0.0 if on else vdd)) <= RAIL_TOL * vdd:
            seen = "the other rail"
        else:
            seen = "neither rail"
        want = f"on (vdd, {vdd:.3f} V)" if on else "off (0 V)"
        lines.append(f"word {word:2d}: gate {gate} at {v:.3f} V ({seen}); the rule gives {want}")
    return lines
