from __future__ import annotations

from dataclasses import dataclass

from .netlist import NetlistError, Subcircuit, capacitance_at, capacitor, spice_number

WELL_DIODE = "well_ps2nw"


@dataclass
class Wiring:
    n_w: float  # F
    n_vss: float  # F
    other: float = 0.0  # F, from N to every other net


@dataclass
class Load:
    wiring: Wiring
    well_area_um2: float
    well_perimeter_um: float


def _ports(sub: Subcircuit, ports: tuple[str, ...]) -> None:
    missing = [port for port in ports if port not in sub.ports]
    if missing:
        raise NetlistError(f"{sub.name} has no port {', '.join(missing)}")


def extracted_wiring(tile: Subcircuit) -> Wiring:
    """The extraction's capacitors at N, split into N to W, N to VSS and N to any other net.

    Only capacitors and kit devices (X) may stand in the tile: the devices are held to the schematic by
    LVS, and anything else would escape both checks. Magic's W to VSS capacitor (the well's junction)
    does not touch N, so it is left out."""
    _ports(tile, ("n", "w", "vss"))
    for element in tile.elements.values():
        if element.kind not in "cx":
            raise NetlistError(f"line {element.line}: {element.name} in {tile.name} is neither a "
                               "capacitor nor a device")
    at_n = capacitance_at(tile, "n")
    n_w = at_n.pop("w", 0.0)
    n_vss = at_n.pop("vss", 0.0)
    if n_w <= 0 or n_vss <= 0:
        raise NetlistError(f"{tile.name} has no capacitance from N to W or from N to VSS")
    return Wiring(n_w, n_vss, sum(at_n.values()))


def _between(element, nodes: set[str]) -> float:
    first, second, value = capacitor(element)
    if {first, second} != nodes:
        raise NetlistError(f"line {element.line}: {element.name} is not between {' and '.join(sorted(nodes))}")
    return value


def written_load(load: Subcircuit) -> Load:
    """Cnw, Cns and the well junction Xj of a line node's load subcircuit.

    Cbook, the booked load, is not drawn and is not read. Any other element fails, so that nothing can
    be added beside the tile without this check."""
    _ports(load, ("n", "w", "vss"))
    elements = load.elements
    missing = [name for name in ("xj", "cnw", "cns") if name not in elements]
    unknown = [name for name in elements if name not in ("xj", "cnw", "cns", "cbook")]
    if missing or unknown:
        raise NetlistError(f"{load.name}: missing {missing or 'nothing'}, not known {unknown or 'nothing'}")

    junction = elements["xj"]
    if junction.terms != ["vss", "w", WELL_DIODE]:
        raise NetlistError(f"line {junction.line}: xj in {load.name} is not {WELL_DIODE} from VSS to W")
    try:
        area, perimeter = junction.params["area"], junction.params["perim"]
    except KeyError:
        raise NetlistError(f"line {junction.line}: xj in {load.name} lacks area or perim") from None

    wiring = Wiring(_between(elements["cnw"], {"n", "w"}), _between(elements["cns"], {"n", "vss"}))
    return Load(wiring, spice_number(area), spice_number(perimeter))


def deviation_pct(value: float, reference: float) -> float:
    """|value / reference - 1| in %, against the drawn or extracted reference."""
    if not reference > 0:
        raise ValueError(f"reference {reference} is not positive")
    return 100 * abs(value / reference - 1)
