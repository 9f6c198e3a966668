from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# sky130 drawing layers (GDS layer, datatype)
DNWELL = (64, 18)  # deep n-well
NWELL = (64, 20)  # n-well
DIFF = (65, 20)  # diffusion
POLY = (66, 20)  # poly


class LayoutError(ValueError):
    """A layout that cannot give the figure asked for."""


def read_cell(path: str | Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """A GDS file's layout and one of its cells; fails if either is missing."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise LayoutError(f"{path} has no cell {cell}")
    return layout, layout.cell(cell)


def merged_layer(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    """A layer's merged polygons in a cell, its subcells included; fails if the cell has none."""
    index = layout.find_layer(*layer)
    if index is None:
        raise LayoutError(f"the layout has no layer {layer[0]}/{layer[1]}")
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise LayoutError(f"{cell.name} has nothing on layer {layer[0]}/{layer[1]}")
    return region


def merged_figures(path: str | Path, cell: str, layer: tuple[int, int] = NWELL) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of a layer's merged polygons in a cell, its subcells included."""
    layout, top = read_cell(path, cell)
    region = merged_layer(layout, top, layer)
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu


@dataclass
class Island:
    area_um2: float
    perimeter_um: float
    gates: int  # poly over diffusion, merged, wholly inside the island


def islands(path: str | Path, cell: str) -> list[Island]:
    """The p-well islands of a cell: its deep n-well less its n-well, merged, one polygon an island.

    Each island comes with the number of gates inside it (poly over diffusion, merged: one a MOS
    finger). Fails if the cell lacks any of the four layers, if no island is found, or if a gate
    crosses an island's edge (it could be counted in neither)."""
    layout, top = read_cell(path, cell)
    wells = merged_layer(layout, top, DNWELL) - merged_layer(layout, top, NWELL)
    gates = (merged_layer(layout, top, POLY) & merged_layer(layout, top, DIFF)).merged()
    found = []
    for polygon in wells.merged().each():
        island = kdb.Region(polygon)
        inside = gates.inside(island).count()
        if gates.interacting(island).count() != inside:
            raise LayoutError(f"{cell}: a gate crosses the edge of the island at {polygon.bbox()}")
        found.append(Island(polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu, inside))
    if not found:
        raise LayoutError(f"{cell} has no island (deep n-well less n-well)")
    return found
