"""The generator's own rules, those the kits' decks do not hold (kit-notes on this machine: SKY130
nsdm/psdm enclosure of diff passed at 0 um in both decks). Read from a drawn GDS."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from hoglet.grid import on_grid_nm


class LayoutReadError(ValueError):
    """A GDS that can't be read or has no such cell."""


def read_cell(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise LayoutReadError(f"{gds}: unreadable GDS: {e}") from None
    if not layout.has_cell(cell):
        raise LayoutReadError(f"{gds}: no cell {cell}")
    return layout, layout.cell(cell)


def layer_region(layout: db.Layout, cell: db.Cell, kit, name: str) -> db.Region:
    l = kit.LAYERS[name]
    index = layout.find_layer(l.layer, l.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def implant_faults(layout: db.Layout, cell: db.Cell, kit) -> list[str]:
    """Every diff or tap not enclosed by nsdm or psdm by the rule nsd.5a / psd.5a (0.125 um)."""
    enc = on_grid_nm(kit.rule("nsd.5a"))
    active = layer_region(layout, cell, kit, "diff") + layer_region(layout, cell, kit, "tap")
    implant = (layer_region(layout, cell, kit, "nsdm") + layer_region(layout, cell, kit, "psdm")).merged()
    faults = []
    bare = active.merged() - implant
    if not bare.is_empty():
        faults.append(f"{bare.count()} diff or tap pieces outside any implant")
    # enclosure: the diff grown by the rule must lie inside the implant
    short = active.merged().sized(enc) - implant
    if not short.is_empty() and bare.is_empty():
        b = short.bbox()
        faults.append(f"implant enclosure of diff below {enc} nm near "
                      f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f}) um")
    return faults
