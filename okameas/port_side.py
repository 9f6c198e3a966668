"""The port side's written copies of what was drawn: the fine bits' junctions and the L-match
capacitor's strays, as the levels above the drawn cells write them (spice/fine_bit.spice,
spice/lmatch.spice). The benches compare them with the drawing (benches/fine_bit_wells.py) and with
signoff's extraction (benches/lmatch_cap_shielded.py)."""
from __future__ import annotations

from dataclasses import dataclass

from .netlist import NetlistError, Element, Subcircuit, capacitor, spice_number

ISLAND_JUNCTION = "island_pw2dn"
DEEP_WELL_JUNCTION = "sky130_fd_pr__model__parasitic__diode_ps2dn"
INDUCTOR = "ind_q12"
MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")

# A fine bit's level above: the two lumped inductors, the drawn core, the junctions of its two islands
# and its deep n-well, and the booked wire loads (not drawn, not compared)
BIT_ISLANDS = ("xd1", "xd2")
BIT_ELEMENTS = ("xl1", "xl2", "xc", *BIT_ISLANDS, "xdnw", "cbx", "cbp", "cbn")
# The L-match capacitor's load: the two extracted strays and the booked load (not drawn, not compared)
LMATCH_LOAD_ELEMENTS = ("cp", "cl", "cbook")


@dataclass
class Junction:
    element: str  # its name in the level above
    area_um2: float
    perimeter_um: float


@dataclass
class BitWells:
    islands: dict[str, Junction]  # by the core's port that the island's body comes out on
    deep_nwell: Junction


def _known(sub: Subcircuit, names: tuple[str, ...]) -> None:
    missing = [name for name in names if name not in sub.elements]
    unknown = [name for name in sub.elements if name not in names]
    if missing or unknown:
        raise NetlistError(f"{sub.name}: missing {missing or 'nothing'}, not known {unknown or 'nothing'}")


def _ports(sub: Subcircuit, ports: tuple[str, ...]) -> None:
    missing = [port for port in ports if port not in sub.ports]
    if missing:
        raise NetlistError(f"{sub.name} has no port {', '.join(missing)}")


def _junction(element: Element, sub: Subcircuit, terms: list[str]) -> Junction:
    if element.terms != terms:
        raise NetlistError(f"line {element.line}: {element.name} in {sub.name} is not "
                           f"{' '.join(terms)} (it is {' '.join(element.terms)})")
    try:
        area, perimeter = element.params["area"], element.params["perim"]
    except KeyError:
        raise NetlistError(f"line {element.line}: {element.name} in {sub.name} lacks area or perim") from None
    return Junction(element.name, spice_number(area), spice_number(perimeter))


def switch_bodies(core: Subcircuit) -> dict[int, str]:
    """The body port of each MOS in a drawn core's netlist, by its number of gate fingers (nf * m).

    This is how the check tells one island from the other: each switch stands alone in its island, so
    an island's gate count names its switch, and the switch's body names the island's port. Fails if
    two switches have the same count (their islands could not be told apart), or if a body is not a
    port of the core."""
    bodies: dict[int, str] = {}
    for element in core.elements.values():
        if element.kind != "x" or not element.terms[-1].startswith(MOS_MODELS):
            continue
        if len(element.terms) != 5:
            raise NetlistError(f"line {element.line}: {element.name} in {core.name} is not d g s b model")
        fingers = spice_number(element.params.get("nf", "1")) * spice_number(element.params.get("m", "1"))
        if fingers != int(fingers) or fingers < 1:
            raise NetlistError(f"line {element.line}: {element.name} has {fingers} fingers")
        body = element.terms[3]
        if body not in core.ports:
            raise NetlistError(f"line {element.line}: the body {body} of {element.name} is not a port of {core.name}")
        if int(fingers) in bodies:
            raise NetlistError(f"{core.name}: two switches of {int(fingers)} fingers; their islands cannot be "
                               "told apart")
        bodies[int(fingers)] = body
    if not bodies:
        raise NetlistError(f"{core.name} holds no MOS")
    return bodies


def written_wells(bit: Subcircuit, core: Subcircuit) -> BitWells:
    """The junctions that a fine bit's level above writes for its core's islands and deep n-well.

    Each island junction (island_pw2dn, from the island's net to the deep n-well's) is keyed by the core
    port it stands on, found through the core's instance Xc, so that the names of the level above's
    nets do not matter. Any element that is not known fails, so that nothing can be added beside the
    core without this check."""
    _known(bit, BIT_ELEMENTS)
    instance = bit.elements["xc"]
    if instance.terms[-1] != core.name or len(instance.terms) != len(core.ports) + 1:
        raise NetlistError(f"line {instance.line}: xc in {bit.name} is not an instance of {core.name} "
                           f"with its {len(core.ports)} ports")
    _ports(core, ("vdd", "vss"))
    outer = dict(zip(core.ports, instance.terms[:-1]))
    inner = {net: port for port, net in outer.items()}
    if len(inner) != len(outer):
        raise NetlistError(f"line {instance.line}: xc in {bit.name} joins two ports of {core.name}")

    for name in ("xl1", "xl2"):
        element = bit.elements[name]
        if element.kind != "x" or element.terms[-1] != INDUCTOR:
            raise NetlistError(f"line {element.line}: {name} in {bit.name} is not an {INDUCTOR}")
    for name in ("cbx", "cbp", "cbn"):
        element = bit.elements[name]
        if element.kind != "c" or len(element.terms) != 3 or outer["vss"] not in element.terms[:2]:
            raise NetlistError(f"line {element.line}: {name} in {bit.name} is not a booked capacitor to VSS")

    islands: dict[str, Junction] = {}
    for name in BIT_ISLANDS:
        element = bit.elements[name]
        port = inner.get(element.terms[0])
        if port is None or port in ("vdd", "vss"):
            raise NetlistError(f"line {element.line}: {name} in {bit.name} is on {element.terms[0]}, "
                               f"which is no island port of {core.name}")
        if port in islands:
            raise NetlistError(f"line {element.line}: {name} and {islands[port].element} in {bit.name} are "
                               "on the same island")
        islands[port] = _junction(element, bit, [element.terms[0], outer["vdd"], ISLAND_JUNCTION])
    deep = _junction(bit.elements["xdnw"], bit, [outer["vss"], outer["vdd"], DEEP_WELL_JUNCTION])
    return BitWells(islands, deep)


def doubled_junctions(core: Subcircuit, wells: BitWells) -> list[str]:
    """The core netlist's plain capacitors that stand where a written junction stands: between an
    island's port and VDD, or between VDD and VSS. Magic writes such capacitors for the wells; the
    merge drops them for the kit's junctions of the level above (design review E4), so any left would
    count a junction twice."""
    pairs = [frozenset((port, "vdd")) for port in wells.islands] + [frozenset(("vdd", "vss"))]
    return [element.name for element in core.elements.values()
            if element.kind == "c" and frozenset(capacitor(element)[:2]) in pairs]


def _between(element: Element, sub: Subcircuit, nodes: set[str]) -> float:
    first, second, value = capacitor(element)
    if {first, second} != nodes:
        raise NetlistError(f"line {element.line}: {element.name} in {sub.name} is not between "
                           f"{' and '.join(sorted(nodes))}")
    return value


def written_lmatch_strays(load: Subcircuit) -> tuple[float, float]:
    """Cp (P50 to VSS) and Cl (PL to VSS) of the L-match capacitor's load subcircuit, in F.

    Cbook, the booked load, is not drawn and is not read. Any other element fails."""
    _ports(load, ("p50", "pl", "vss"))
    _known(load, LMATCH_LOAD_ELEMENTS)
    return (_between(load.elements["cp"], load, {"p50", "vss"}),
            _between(load.elements["cl"], load, {"pl", "vss"}))
