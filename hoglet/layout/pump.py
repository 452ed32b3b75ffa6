"""The whole `chargepump` cell, flat: the floorplan's rows of guarded cells (hoglet.layout.floorplan),
drawn and wired over the cells (hoglet.layout.route). Of the floorplans of least estimated area, the
least once wired is drawn; a row whose band cannot hold its tracks is drawn again taller.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

import klayout.db as db

from hoglet.design import Mos
from hoglet.layout import route
from hoglet.layout.cells import FILLS, GROUPS, Built, Cells, arrange, arrays, local_nets
from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.floorplan import TEMPLATES, Floorplan, floorplans
from hoglet.layout.matched import ArrayReport
from hoglet.pump import PORTS

TRIED = 6                 # floorplans drawn and wired, of the least estimated area
SKIP = ("met1_pin", "met1_label", "met2_pin", "met2_label", "li_label")


@dataclass(frozen=True)
class Placed:
    name: str
    row: str
    box: tuple[int, int, int, int]   # nm, in the block

    @property
    def area_um2(self) -> float:
        x0, y0, x1, y1 = self.box
        return (x1 - x0) * (y1 - y0) / 1e6


@dataclass(frozen=True)
class BlockReport:
    width_um: float
    height_um: float
    cells: tuple[Placed, ...]
    tracks: tuple[tuple[str, int, int], ...]    # row, tracks used, tracks the band holds
    arrays: tuple[ArrayReport, ...]
    plan: Floorplan

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um

    @property
    def array_rows(self) -> tuple[tuple[str, int], ...]:
        return self.plan.array_rows


@dataclass(frozen=True)
class Routed:
    plan: Floorplan
    rows: list[list[Built]]
    trans: list[list[db.Trans]]
    width_nm: int
    height_nm: int
    route_rows: list[route.Row]
    routing: route.Routing


def routed(cells: Cells, plan: Floorplan) -> Routed:
    """The plan drawn and wired; a row whose band cannot hold its tracks is drawn again taller."""
    array_rows = dict(plan.array_rows)
    drafts = [cells.row(names, array_rows, h, plan.row_fills(r)) for r, (names, h) in enumerate(zip(plan.template, plan.heights))]
    # nets that never leave one column need no strap the row's height
    local = local_nets([c.plan for row in drafts for c in row if c.plan is not None],
                       arrays(cells.kit, cells.devices, array_rows))
    heights = list(plan.heights)
    used = [r for r, (names, h) in enumerate(zip(plan.template, heights)) if cells.boxes(names, array_rows, h, plan.row_fills(r))]
    short = ""
    for _ in range(4):
        built = [cells.row(plan.template[r], array_rows, heights[r], plan.row_fills(r), local) for r in used]
        xs, bases, width, height = arrange([[c.box for c in row] for row in built])
        trans = [[db.Trans(x - c.drawing.cell.bbox().left, base - c.inner[1]) for c, x in zip(row, row_xs)]
                 for row, row_xs, base in zip(built, xs, bases)]
        route_rows = [route.Row(f"row {k + 1}", tuple(p.moved(t.disp.x, t.disp.y) for c, t in zip(row, ts) for p in c.pins))
                      for k, (row, ts) in enumerate(zip(built, trans))]
        try:
            routing = route.plan(route_rows, PORTS)
            return Routed(dataclasses.replace(plan, heights=tuple(heights)), built, trans, width, height,
                          route_rows, routing)
        except route.RoutingError as e:
            short = str(e)
            for r, need in zip(used, e.need):
                heights[r] = max(heights[r], route.band_height_nm(need) + 2 * route.STRAP_END_NM)
    raise DrawError(f"floorplan: {short}, after four tries")


def best_routed(cells: Cells) -> Routed:
    """Of the floorplans of least estimated area, the least once wired."""
    found, first_error = [], None
    for _, plan in floorplans(cells)[:TRIED]:
        try:
            found.append(routed(cells, plan))
        except DrawError as e:
            first_error = first_error or e
    if not found:
        raise DrawError(f"floorplan: no plan wires ({first_error})")
    return min(found, key=lambda r: (r.width_nm * r.height_nm, r.width_nm))


def check_placed(kit, devices: tuple[Mos, ...], template: tuple[tuple[str, ...], ...]) -> None:
    """Every device of the pump in the template once: groups, arrays and fillers together."""
    by_name = {m.name: m for m in devices}
    names = [n for row in template for n in row]
    placed = [d for n in names if n in GROUPS for d in GROUPS[n].devices]
    placed += [d for n in set(names) if n in FILLS for d in FILLS[n].devices]
    placed += [m.name for a, m in arrays(kit, devices).items() if a in names for m in m.devices]
    missing = sorted(set(by_name) - set(placed))
    unknown = sorted(set(placed) - set(by_name))
    twice = sorted({n for n in placed if placed.count(n) > 1})
    if missing or unknown or twice:
        raise DrawError(f"floorplan: not placed {missing}, not in the pump {unknown}, placed twice {twice}")


def check_fingers(kit, devices: tuple[Mos, ...], rows: list[list[Built]]) -> None:
    """Every finger of every plain device drawn once over the block's cells."""
    drawn: dict[str, int] = {}
    for c in (c for row in rows for c in row if c.plan is not None):
        for col in c.plan.columns:
            for p in col.parts:
                drawn[p.mos.name] = drawn.get(p.mos.name, 0) + sum(p.fingers)
    arrayed = {m.name for a in arrays(kit, devices).values() for m in a.devices}
    wrong = [f"{m.name} {drawn.get(m.name, 0)} of {m.nf}" for m in devices
             if m.name not in arrayed and drawn.get(m.name, 0) != m.nf]
    if wrong:
        raise DrawError("fingers drawn: " + ", ".join(wrong))


def _copy(top: Drawing, cell: Drawing, trans: db.Trans) -> None:
    names = {index: name for name, index in cell.layers.items()}
    for index, name in names.items():
        if name in SKIP:
            continue
        region = db.Region(cell.cell.begin_shapes_rec(index))
        if not region.is_empty():
            top.cell.shapes(top.layers[name]).insert(region.transformed(trans))


def draw_block(kit, devices: tuple[Mos, ...], plan: Floorplan | None = None) -> tuple[Drawing, BlockReport]:
    cells = Cells(kit, devices)
    for template in TEMPLATES:
        check_placed(kit, devices, template)
    r = routed(cells, plan) if plan else best_routed(cells)
    check_fingers(kit, devices, r.rows)

    top = Drawing.new("chargepump", kit)
    placed = []
    for k, (row, ts) in enumerate(zip(r.rows, r.trans)):
        for c, t in zip(row, ts):
            _copy(top, c.drawing, t)
            b = c.drawing.cell.bbox().transformed(t)
            placed.append(Placed(c.name, f"row {k + 1}", (b.left, b.bottom, b.right, b.top)))
    route.draw(top, r.route_rows, r.routing, PORTS, top.cell.bbox().top)

    box = top.cell.bbox()
    report = BlockReport(box.width() / 1000, box.height() / 1000, tuple(placed),
                         tuple((f"row {k + 1}", u, c) for k, (u, c) in enumerate(zip(r.routing.used, r.routing.capacity))),
                         tuple(c.array for row in r.rows for c in row if c.array is not None), r.plan)
    return top, report
