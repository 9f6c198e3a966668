"""The configuration rule and the gate check of the RF benches.

Design review, findings R2 and DR4: a failed operating point, or a swapped drive
(F11 and F11_N exchanged, a reversed bus), leaves every switch gate at a rail,
but the wrong one. Every RF bench therefore compares each gate, at the driver
side of its resistor, with the rail the configuration rule gives for the word,
and prints no figure when one differs.

Configuration rule (architecture, "State map"): k = w >> 2 is the coarse state;
for cell i = 0..13 and stub length J (3 by default, design-review finding D1):
SW1 of cell i is on iff i == k or i > k + J; SW2 of cell i is on iff i != k.
Fine bits: bit0 = w & 1 is the 11.25 deg bit, bit1 = (w >> 1) & 1 the 22.5 deg bit;
each has a bypass switch, on iff its bit is 0, and a shunt-C switch, on iff it is 1.

Gate names: sw1_0..sw1_13, sw2_0..sw2_13, f11_byp, f11_cap, f22_byp, f22_cap.
A gate is on when within 10 % of vdd from vdd, off when within 10 % of vdd from 0.
"""
from __future__ import annotations

import math
import operator
from typing import Mapping

__all__ = ["N_CELLS", "J_DEFAULT", "GATE_NAMES", "GateError", "gate_rule", "check_gates"]

N_CELLS = 14
J_DEFAULT = 3
RAIL_TOL = 0.10          # fraction of vdd
GATE_NAMES = tuple([f"sw1_{i}" for i in range(N_CELLS)] + [f"sw2_{i}" for i in range(N_CELLS)]
                   + ["f11_byp", "f11_cap", "f22_byp", "f22_cap"])


class GateError(ValueError):
    """The gate check could not be made: a gate is missing, or vdd or the word is invalid."""


def gate_rule(word: int, j: int = J_DEFAULT) -> dict[str, bool]:
    """{gate name: True if the rule turns it on} for word 0..31 and stub length j."""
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
