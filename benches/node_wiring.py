import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.gds import LayoutError, merged_figures  # noqa: E402
from okameas.netlist import NetlistError, read_subcircuits, subcircuit  # noqa: E402
from okameas.node_wiring import deviation_pct, extracted_wiring, written_load  # noqa: E402

# tile, the subcircuit of spice/trombone.spice that carries its junction and wiring, prefix of the figures
TILES = [("line_node", "trombone_node_load", "node"),
         ("line_node_half", "trombone_node_half_load", "node_half")]


def tile_figures(tile, load, gds) -> dict[str, float]:
    extracted = extracted_wiring(tile)
    written = written_load(load)
    area, perimeter = merged_figures(gds, tile.name)
    wiring_at_n = extracted.n_w + extracted.n_vss
    return {
        "cnw_extracted_ff": 1e15 * extracted.n_w,
        "cnw_written_ff": 1e15 * written.wiring.n_w,
        "cnw_dev_pct": deviation_pct(written.wiring.n_w, extracted.n_w),
        "cns_extracted_ff": 1e15 * extracted.n_vss,
        "cns_written_ff": 1e15 * written.wiring.n_vss,
        "cns_dev_pct": deviation_pct(written.wiring.n_vss, extracted.n_vss),
        "other_ff": 1e15 * extracted.other,
        "other_pct": 100 * extracted.other / wiring_at_n,
        "well_area_drawn_um2": area,
        "well_area_written_um2": written.well_area_um2,
        "well_area_dev_pct": deviation_pct(written.well_area_um2, area),
        "well_perimeter_drawn_um": perimeter,
        "well_perimeter_written_um": written.well_perimeter_um,
        "well_perimeter_dev_pct": deviation_pct(written.well_perimeter_um, perimeter),
    }


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: node_wiring.py LAYOUT.gds TROMBONE.spice (with SIGNOFF_NETLIST set)", file=sys.stderr)
        return 2
    gds, trombone = argv[1:]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("node_wiring: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        extracted = read_subcircuits(Path(netlist).read_text())
        written = read_subcircuits(Path(trombone).read_text())
        for tile_name, load_name, prefix in TILES:
            figures = tile_figures(subcircuit(extracted, tile_name), subcircuit(written, load_name), gds)
            for name, value in figures.items():
                print(f"{prefix}_{name} = {value:.4f}")
    except (OSError, NetlistError, LayoutError) as error:
        print(f"node_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
