"""The fine bits' junctions as written in the level above (spice/fine_bit.spice) against the drawing.

For each drawn core, the GDS's islands (deep n-well less n-well, merged) and deep n-well give area
and perimeter; XD1, XD2 and XDnw of fine_bit11 and fine_bit22 give the written ones. An island is
told from the other by its gates: each switch stands alone in its island, so the island holding M1's
finger count is M1's, and M1's body port in the core's netlist (the one that signoff supplies and
the benches simulate, held to the schematic by LVS) names the junction that must carry it. An island
whose gate count is no switch's, two islands with one count, a written junction on no drawn island,
or a capacitor left in the core's netlist where a written junction stands (counted twice) fails."""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.gds import DNWELL, LayoutError, islands, merged_figures  # noqa: E402
from okameas.netlist import NetlistError, read_subcircuits, subcircuit  # noqa: E402
from okameas.node_wiring import deviation_pct  # noqa: E402
from okameas.port_side import Junction, doubled_junctions, switch_bodies, written_wells  # noqa: E402

# the subcircuit of spice/fine_bit.spice, its drawn core (a cell of the GDS), prefix of the figures
BITS = [("fine_bit11", "fine_bit11_core", "f11"),
        ("fine_bit22", "fine_bit22_core", "f22")]


def _compare(written: Junction, area: float, perimeter: float) -> dict[str, float]:
    return {
        "area_drawn_um2": area,
        "area_written_um2": written.area_um2,
        "area_dev_pct": deviation_pct(written.area_um2, area),
        "perimeter_drawn_um": perimeter,
        "perimeter_written_um": written.perimeter_um,
        "perimeter_dev_pct": deviation_pct(written.perimeter_um, perimeter),
    }


def bit_figures(bit, core, gds) -> dict[str, float]:
    """Drawn, written and deviation of each island's junction and the deep n-well's, by element name."""
    written = written_wells(bit, core)
    doubled = doubled_junctions(core, written)
    if doubled:
        raise NetlistError(f"{core.name} still holds {', '.join(doubled)} where the junctions of {bit.name} "
                           "stand: counted twice")
    bodies = switch_bodies(core)
    figures: dict[str, float] = {}
    matched: set[str] = set()
    for island in islands(gds, core.name):
        body = bodies.get(island.gates)
        if body is None:
            raise LayoutError(f"{core.name}: an island holds {island.gates} gates, and no switch of "
                              f"{core.name} has that many fingers ({sorted(bodies)})")
        if body in matched:
            raise LayoutError(f"{core.name}: two islands hold {island.gates} gates")
        if body not in written.islands:
            raise NetlistError(f"{bit.name} writes no junction on {body}, the island of the "
                               f"{island.gates}-finger switch")
        matched.add(body)
        junction = written.islands[body]
        figures[f"{junction.element}_gates"] = island.gates
        for name, value in _compare(junction, island.area_um2, island.perimeter_um).items():
            figures[f"{junction.element}_{name}"] = value
    unmatched = sorted(junction.element for body, junction in written.islands.items() if body not in matched)
    if unmatched:
        raise LayoutError(f"{core.name}: no drawn island for {', '.join(unmatched)} of {bit.name}")
    area, perimeter = merged_figures(gds, core.name, DNWELL)
    for name, value in _compare(written.deep_nwell, area, perimeter).items():
        figures[f"{written.deep_nwell.element}_{name}"] = value
    return figures


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: fine_bit_wells.py LAYOUT.gds FINE_BIT.spice (with SIGNOFF_NETLIST set)", file=sys.stderr)
        return 2
    gds, level_above = argv[1:]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("fine_bit_wells: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        bits = read_subcircuits(Path(level_above).read_text())
        cores = read_subcircuits(Path(netlist).read_text())
        for bit_name, core_name, prefix in BITS:
            core = subcircuit(cores, core_name)
            for name, value in bit_figures(subcircuit(bits, bit_name), core, gds).items():
                print(f"{prefix}_{name} = {value:.4f}" if isinstance(value, float) else f"{prefix}_{name} = {value}")
    except (OSError, NetlistError, LayoutError) as error:
        print(f"fine_bit_wells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
