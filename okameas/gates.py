from __future__ import annotations

import math
import operator
from typing import Mapping

__all__ = ["N_CELLS", "J_DEFAULT", "N_ATT_BITS", "ATT_MAX", "GATE_NAMES", "GateError", "gate_rule",
           "check_gates", "stub_length", "attenuation_code"]

N_CELLS = 14
J_DEFAULT = 3
N_ATT_BITS = 4           # the attenuator's bits, 0.5, 1, 2 and 4 dB
ATT_MAX = 2 ** N_ATT_BITS - 1
RAIL_TOL = 0.10          # of vdd, either side of the rail
GATE_NAMES = tuple([f"sw1_{i}" for i in range(N_CELLS)] + [f"sw2_{i}" for i in range(N_CELLS)]
                   + ["f11_byp", "f11_cap", "f22_byp", "f22_cap"]
                   + [f"att{b}_{side}" for b in range(N_ATT_BITS) for side in ("byp", "sh")])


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


def attenuation_code(word: int, att: int, eq: int, table=None) -> int:
    """The attenuator's code that the control latches: ATT, plus the phase state's equalising code
    E(word) when EQ is high, clamped at ATT_MAX (architecture, "Gain control", A3).

    table: the 32 codes E(w); by default the generated table (okameas.eq_table)."""
    try:
        word, att, eq = operator.index(word), operator.index(att), operator.index(eq)
    except TypeError:
        raise GateError(f"word, ATT and EQ must be integers, got {word!r}, {att!r}, {eq!r}") from None
    if not 0 <= word <= 31 or not 0 <= att <= ATT_MAX or eq not in (0, 1):
        raise GateError(f"word 0..31, ATT 0..{ATT_MAX} and EQ 0 or 1 expected, got {word}, {att}, {eq}")
    if not eq:
        return att
    if table is None:
        from .eq_table import eq_codes
        table = eq_codes()
    return min(ATT_MAX, att + int(table[word]))


def gate_rule(word: int, j: int = J_DEFAULT, att: int = 0) -> dict[str, bool]:
    """{gate name: True if the rule turns it on} for word 0..31, stub length j and the attenuator's
    latched code att (attenuation_code: ATT, with EQ's code added).

    With k = w >> 2, SW1 of cell i is on iff i == k or i > k + j, SW2 iff i != k. Each fine bit's
    bypass is on when its bit is 0 and its shunt-C switch when it is 1, and so is each attenuator
    bit's bypass and pad switch with its bit of att."""
    try:
        word, j, att = operator.index(word), operator.index(j), operator.index(att)
    except TypeError:
        raise GateError(f"word, J and att must be integers, got {word!r}, {j!r} and {att!r}") from None
    if not 0 <= word <= 31:
        raise GateError(f"word must be 0..31, got {word}")
    if not 0 <= att <= ATT_MAX:
        raise GateError(f"the attenuation code must be 0..{ATT_MAX}, got {att}")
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
    for b in range(N_ATT_BITS):
        on = (att >> b) & 1
        rule[f"att{b}_byp"], rule[f"att{b}_sh"] = on == 0, on == 1
    return rule


def check_gates(word: int, values: Mapping[str, float], vdd: float, j: int = J_DEFAULT,
                att: int = 0) -> list[str]:
    """One line per gate whose voltage is not at the rail the rule gives; [] if all agree.

    values maps gate names (case-insensitive; other names are ignored) to volts.
    Raises GateError when a gate name is missing, or vdd is not a positive number.
    A gate that is at neither rail, or not a number, differs."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise GateError(f"word {word}: vdd must be a positive number, got {vdd!r}")
    rule = gate_rule(word, j, att)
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
        where = f"word {word:2d}" + (f", attenuation code {att:2d}" if att else "")
        lines.append(f"{where}: gate {gate} at {v:.3f} V ({seen}); the rule gives {want}")
    return lines
