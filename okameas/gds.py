from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

NWELL = (64, 20)  # sky130 nwell drawing


class LayoutError(ValueError):
    """A layout that cannot give the figure asked for."""


def merged_figures(path: str | Path, cell: str, layer: tuple[int, int] = NWELL) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of a layer's merged polygons in a cell, its subcells included."""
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
    index = layout.find_layer(*layer)
    if index is None:
        raise LayoutError(f"{path} has no layer {layer[0]}/{layer[1]}")

    region = kdb.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise LayoutError(f"{cell} in {path} has nothing on layer {layer[0]}/{layer[1]}")
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu
