from __future__ import annotations

import re
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that cannot be read as the check expects."""


@dataclass
class Element:
    name: str
    terms: list[str]  # nodes, then a value or a model name
    params: dict[str, str]
    line: int

    @property
    def kind(self) -> str:
        return self.name[0]


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: dict[str, Element] = field(default_factory=dict)


def spice_number(text: str) -> float:
    """A SPICE number with its scale factor (50.4f, 1.03707e-14, 2meg); letters after the scale are a unit."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def _tokens(line: str) -> list[str]:
    # Split on blanks outside braces, so that an expression such as {a * 1f} stays one token.
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, depth, current = [], 0, ""
    for char in line:
        depth += {"{": 1, "}": -1}.get(char, 0)
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise NetlistError(f"unbalanced braces in '{line}'")
    if current:
        tokens.append(current)
    return tokens


def _logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _element(tokens: list[str], number: int) -> Element:
    terms = [token for token in tokens[1:] if "=" not in token]
    named = [token for token in tokens[1:] if "=" in token]
    if tokens[1 + len(terms):] != named:
        raise NetlistError(f"line {number}: a node or value after the parameters of {tokens[0]}")
    params = {}
    for token in named:
        key, value = token.split("=", 1)
        if not key or not value:
            raise NetlistError(f"line {number}: '{token}' is not name=value")
        params[key] = value
    return Element(tokens[0], terms, params, number)


def read_subcircuits(text: str) -> dict[str, Subcircuit]:
    """Every subcircuit of a flat SPICE file, names in lower case.

    Lines outside a subcircuit are not read. Inside one, every line must be an element or .ends."""
    subcircuits: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    for number, line in _logical_lines(text):
        tokens = _tokens(line.lower())
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            if tokens[1] in subcircuits:
                raise NetlistError(f"line {number}: subcircuit {tokens[1]} defined twice")
            current = Subcircuit(tokens[1], [token for token in tokens[2:] if "=" not in token])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            if keyword.startswith(".") or len(tokens) < 3:
                raise NetlistError(f"line {number}: '{line}' is not an element of {current.name}")
            if keyword in current.elements:
                raise NetlistError(f"line {number}: {keyword} appears twice in {current.name}")
            current.elements[keyword] = _element(tokens, number)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def subcircuit(subcircuits: dict[str, Subcircuit], name: str) -> Subcircuit:
    try:
        return subcircuits[name.lower()]
    except KeyError:
        raise NetlistError(f"no subcircuit {name}") from None


def capacitor(element: Element) -> tuple[str, str, float]:
    """The two nodes and the value (F) of a capacitor written as C name node node value."""
    if element.kind != "c" or len(element.terms) != 3 or element.params:
        raise NetlistError(f"line {element.line}: {element.name} is not a plain capacitor")
    return element.terms[0], element.terms[1], spice_number(element.terms[2])


def capacitance_at(sub: Subcircuit, net: str) -> dict[str, float]:
    """Every capacitor of sub with a terminal on net, summed by the net at its other terminal (F)."""
    net = net.lower()
    totals: dict[str, float] = {}
    for element in sub.elements.values():
        if element.kind != "c":
            continue
        first, second, value = capacitor(element)
        if net in (first, second):
            other = second if first == net else first
            totals[other] = totals.get(other, 0.0) + value
    return totals


MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)


def drop_plate_overlap(text: str, cell: str | None = None) -> tuple[str, float]:
    """A netlist without the plain capacitors between the two plates of each MIM, and their sum (F).

    Magic's sky130 rules keep the MIM dielectric (capm) outside the metal stack, so the extraction
    writes the top plate's metal4 over the bottom plate's metal3 as a plain capacitor beside the MIM
    device; in silicon the capm plate between them ends that field, and the kit's card is the whole
    plate-to-plate capacitance. With cell, only that subcircuit is read and edited. Fails if the cell
    is missing, holds no MIM, or no capacitor stands between a MIM's plates: the layout or the
    extraction has changed."""
    lines = text.splitlines()
    body, inside = [], cell is None
    for number, line in enumerate(lines):
        tokens = line.split()
        if cell is not None and tokens[:2] == [".subckt", cell]:
            inside = True
        elif cell is not None and inside and tokens[:1] == [".ends"]:
            break
        elif inside:
            body.append((number, tokens))
    if not inside:
        raise NetlistError(f"no subcircuit {cell}")
    plates = {frozenset(tokens[1:3]) for _, tokens in body
              if tokens and tokens[0][0] in "Xx" and len(tokens) > 3 and tokens[3] in MIM_MODELS}
    if not plates:
        raise NetlistError(f"{cell or 'the netlist'} holds no {' or '.join(MIM_MODELS)}")
    drop, total = set(), 0.0
    for number, tokens in body:
        if len(tokens) >= 4 and tokens[0][0] in "Cc" and frozenset(tokens[1:3]) in plates:
            drop.add(number)
            total += spice_number(tokens[3])
    if not drop:
        raise NetlistError(f"{cell or 'the netlist'}: no extracted capacitor between the plates of a MIM")
    kept = [line for number, line in enumerate(lines) if number not in drop]
    return "\n".join(kept) + "\n", total
