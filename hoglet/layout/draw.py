"""A thin drawing surface over klayout.db: rectangles and labels by layer name, in nm on the grid."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hoglet.grid import GRID_NM, GridError


class DrawError(ValueError):
    """A shape or device the generator refuses to draw; the message names the rule."""


@dataclass
class Drawing:
    """One flat cell being drawn; coordinates are integers in nm (database unit 1 nm)."""
    layout: db.Layout
    cell: db.Cell
    layers: dict

    @classmethod
    def new(cls, cell_name: str, kit) -> "Drawing":
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        index = {name: layout.layer(l.layer, l.datatype) for name, l in kit.LAYERS.items()}
        return cls(layout, cell, index)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        for v in (x0, y0, x1, y1):
            if not isinstance(v, int) or v % GRID_NM:
                raise GridError(f"{layer} rectangle corner {v!r} nm is off the {GRID_NM} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{layer} rectangle ({x0}, {y0}, {x1}, {y1}) nm is empty")
        box = db.Box(x0, y0, x1, y1)
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def region(self, layer: str, region: db.Region) -> None:
        self.cell.shapes(self.layers[layer]).insert(region)

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(x, y)))

    def merged(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.layers[layer])).merged()

    def write(self, path: str) -> None:
        self.layout.write(path)
