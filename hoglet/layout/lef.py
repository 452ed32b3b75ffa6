"""The block's LEF abstract from its drawing: a MACRO of CLASS BLOCK, each port a PIN on the met4
rectangle its label marks at the top edge, and obstructions over every metal the block draws."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hoglet.layout.draw import DrawError

METALS = ("li", "met1", "met2", "met3", "met4")
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
PIN_LAYER, PIN_LABEL = "met4_pin", "met4_label"


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str


PORTS = (Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND"), Port("IBIAS", "INPUT", "ANALOG"),
         Port("UP", "INPUT", "SIGNAL"), Port("DN", "INPUT", "SIGNAL"), Port("OUT", "OUTPUT", "ANALOG"))


def rects(region: db.Region) -> list[db.Box]:
    boxes = [p.bbox() for poly in region.merged().each() for p in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def pin_boxes(layout: db.Layout, cell: db.Cell, layers: dict[str, int]) -> dict[str, list[db.Box]]:
    """Each port's pin rectangles: the met4_pin shapes under its met4 label."""
    pins = db.Region(cell.begin_shapes_rec(layers[PIN_LAYER]))
    out: dict[str, list[db.Box]] = {}
    for shape in cell.shapes(layers[PIN_LABEL]).each():
        if not shape.is_text():
            continue
        t = shape.text
        under = [p.bbox() for p in pins.each() if p.bbox().contains(db.Point(t.x, t.y))]
        if len(under) != 1:
            raise DrawError(f"port {t.string}: {len(under)} met4 pins under its label")
        out.setdefault(t.string, []).append(under[0])
    missing = [p.name for p in PORTS if p.name not in out]
    extra = sorted(set(out) - {p.name for p in PORTS})
    if missing or extra:
        raise DrawError(f"LEF pins: missing {missing}, not ports {extra}")
    return out


def obstructions(cell: db.Cell, layers: dict[str, int], pins: db.Region) -> dict[str, list[db.Box]]:
    """Each metal under one rectangle of the block's width and height, less the band of the pins on
    met4; what met4 the band holds beside the pins gets rectangles of its own."""
    box = cell.bbox()
    out = {}
    for metal in METALS:
        shapes = db.Region(cell.begin_shapes_rec(layers[metal]))
        if shapes.is_empty():
            continue
        if metal != "met4":
            out[metal] = [box]
            continue
        band_bottom = min(p.bbox().bottom for p in pins.each_merged())
        below = db.Box(box.left, box.bottom, box.right, band_bottom)
        beside = (shapes & db.Region(db.Box(box.left, band_bottom, box.right, box.top))) - pins
        out[metal] = [below] + rects(beside)
    return out


def number(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def lef_text(layout: db.Layout, cell: db.Cell, layers: dict[str, int], generator: str) -> str:
    """The abstract, in um in the drawing's own frame; ORIGIN puts its lower left at 0 0."""
    box = cell.bbox()
    pins = pin_boxes(layout, cell, layers)
    pin_region = db.Region([b for boxes in pins.values() for b in boxes])
    obs = obstructions(cell, layers, pin_region)

    def rect(b: db.Box) -> str:
        return f"RECT {number(b.left)} {number(b.bottom)} {number(b.right)} {number(b.top)} ;"

    lines = [f"# {generator}; do not edit", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;", f"  SIZE {number(box.width())} BY {number(box.height())} ;", "  SYMMETRY X Y ;"]
    for port in PORTS:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        lines += ["    PORT", f"      LAYER {LEF_LAYER['met4']} ;"]
        lines += [f"        {rect(b)}" for b in pins[port.name]]
        lines += ["    END", f"  END {port.name}"]
    lines.append("  OBS")
    for metal, boxes in obs.items():
        lines.append(f"    LAYER {LEF_LAYER[metal]} ;")
        lines += [f"      {rect(b)}" for b in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
