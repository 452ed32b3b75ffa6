"""The block's cells: plain devices in guarded cells of one well each, the source arrays, and the
capacitors spread by fingers over filler cells, drawn on demand at a row's height; and their
arrangement in rows, each pair of neighbours as far apart as their wells ask.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from functools import cache

from hoglet.design import Matched, Mos, source_arrays
from hoglet.layout.device import (COLUMN_GAP_NM, LANE_CLEAR_NM, UNIT_GAP_NM, CellPlan, Column, DrawnCell,
                                  Part, cell_box, column_height_nm, column_width_nm, draw_cell, plan_pins,
                                  ring_inner)
from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.matched import ArrayReport, Pin, draw_matched
from hoglet.pump import PORTS

CELL_GAP_NM = 1300        # nwell.2a: n-wells 1.27 apart, of one net or two
TAP_GAP_NM = 400          # two p-tap rings: psd.1, their psdm 0.38 apart
WELL_GAP_NM = 600         # an n-well beside a p-tap ring
ARRAY_ROWS = (1, 2, 3, 4, 6)
ORDERED_STACK = 3         # logic devices a column, so the PMOS and NMOS columns still line up

# the logic gate by gate, up side then down side; each PMOS over its NMOS
LOGIC_P = ("MIUP", "MIU1P", "MIU2P", "MNAUP1", "MNAUP2", "MIUS1P", "MIUS2P", "SP", "MIUKP", "SPR",
           "MIDP", "MID1P", "MID2P", "MNODP1", "MNODP2", "MIDS1P", "MIDS2P", "MIDS3P", "MIDKP")
LOGIC_N = ("MIUN", "MIU1N", "MIU2N", "MNAUN1", "MNAUN2", "MIUS1N", "MIUS2N", "SNR", "MIUKN", "SNI",
           "MIDN", "MID1N", "MID2N", "MNODN1", "MNODN2", "MIDS1N", "MIDS2N", "MIDS3N", "SN", "MIDKN")


@dataclass(frozen=True)
class Group:
    """Plain devices of one kind in one ring. An ordered group stands a column a device in the
    order given, so that the PMOS and NMOS halves of the logic line up in neighbouring rows."""
    name: str
    well: str
    devices: tuple[str, ...]
    ordered: bool = False


GROUPS = {g.name: g for g in (
    Group("logic_p", "VDD", LOGIC_P, ordered=True),
    Group("logic_n", "VSS", LOGIC_N, ordered=True),
    Group("side_p", "VDD", ("MPC", "MPCR", "SW1P", "SW2P", "SPCU", "MGPU", "MGPP", "MGNP")),
    Group("side_n", "VSS", ("MNC", "MNCR", "MNCI", "SW1N", "SW2N", "SPCD", "MGPN", "MGND", "MGNN")),
    Group("kick_up", "UPK", ("CKP", "CKPC")),
    Group("kick_dn", "DNK", ("CKN", "CKNC")),
    Group("bias_p", "VDD", ("MBPS", "MBPC", "MPKS", "MPCD", "MBT2", "MBP1", "MBP2", "MBL1", "MBL2")),
    Group("bias_n", "VSS", ("MBNC", "MBNS", "MNKS", "MNCD", "MBT1", "MBN1", "MBN2", "MBL3", "MBL4")),
)}
# capacitors split by fingers over the filler cells, the largest first
FILLS = {
    "fill_n": Group("fill_n", "VSS", ("CDARS", "CDAR", "CDVBNC", "CDVBP", "CDVBPC")),
    "fill_p": Group("fill_p", "VDD", ("CDBRS", "CDBR", "CDVBN")),
}
ARRAY_NAMES = ("cp_psrc", "cp_nsrc")
# the cascodes' sources are nodes A and B: their shared inner columns, the outputs outside
INNER_SOURCE = ("MPC", "MNC")

Chunk = tuple[str, int]                  # a capacitor and the fingers a filler holds of it


def parts(kit, mos: Mos, well: str, height_nm: int, fingers: int = 0) -> list[Part]:
    """The device's fingers (or the first `fingers` of them) in units of one size, stacked into as
    few columns no taller than height_nm as give the least width; a device too tall for the
    height stands alone. A cascode keeps an even count a unit so its source columns stay shared."""
    nf = fingers or mos.nf
    # a cascode of odd fingers cannot keep its source inside
    outer = "d" if mos.name in INNER_SOURCE and nf % 2 == 0 else "s"
    best = None
    for f in range(1, nf + 1):
        if outer == "d" and (f % 2 or nf % f):
            continue
        one = Column((Part(mos, (f,), outer),))
        pitch = column_height_nm(kit, one) + UNIT_GAP_NM
        per_column = max(1, (height_nm + UNIT_GAP_NM) // pitch)
        columns = -(-(-(-nf // f)) // per_column)
        width = columns * (column_width_nm(kit, one, well) + COLUMN_GAP_NM)
        if best is None or (width, columns) < best[:2]:
            best = (width, columns, f, per_column)
    _, columns, f, per_column = best
    sizes = [f] * (nf // f) + ([nf % f] if nf % f else [])
    return [Part(mos, tuple(sizes[k:k + per_column]), outer) for k in range(0, len(sizes), per_column)]


def pack(kit, parts: list[Part], well: str, height_nm: int) -> tuple[Column, ...]:
    """Parts stacked into columns no taller than height_nm: widest first, each on the column it
    widens least, or on a column of its own where stacking would cost more than standing beside.
    A part whose source is the ring's net goes to the bottom, where it ties to the ring."""
    def width(ps: list[Part]) -> int:
        return column_width_nm(kit, Column(tuple(ps)), well)

    cols: list[list[Part]] = []
    for p in sorted(parts, key=lambda p: (-width([p]), p.mos.name)):
        alone = width([p]) + COLUMN_GAP_NM
        best = None
        for i, c in enumerate(cols):
            trial = _bottom_tied(c + [p], well)
            if column_height_nm(kit, Column(tuple(trial))) > height_nm:
                continue
            grow = width(trial) - width(c)
            if grow < alone and (best is None or grow < best[0]):
                best = (grow, i)
        if best is None:
            cols.append([p])
        else:
            cols[best[1]] = _bottom_tied(cols[best[1]] + [p], well)
    return tuple(Column(tuple(c)) for c in cols)


def _bottom_tied(parts: list[Part], well: str) -> list[Part]:
    first = next((p for p in parts if p.end == well), None)
    return parts if first is None else [first] + [p for p in parts if p is not first]


def arrays(kit, devices: tuple[Mos, ...], rows: dict[str, int] | None = None) -> dict[str, Matched]:
    """The source arrays, with the row counts given or one row each."""
    first = source_arrays(devices, {"cp_psrc": 1, "cp_nsrc": 1})
    return {name: dataclasses.replace(m, rows=(rows or {}).get(name, 1)) for name, m in first.items()}


def row_choices(m: Matched) -> tuple[int, ...]:
    return tuple(r for r in ARRAY_ROWS if m.units_per_device % r == 0
                 and not (m.units_per_device // r % 2 and r % 2))


def local_nets(plans: list[CellPlan], arrays_: dict[str, Matched]) -> frozenset[str]:
    """Nets whose every terminal lies in one column of one cell: no strap leaves it."""
    where: dict[str, set[tuple[str, int]]] = {}
    for plan in plans:
        for k, col in enumerate(plan.columns):
            for p in col.parts:
                for net in (p.mos.d, p.mos.g, p.mos.s):
                    where.setdefault(net, set()).add((plan.name, k))
    for m in arrays_.values():
        for net in m.ports:
            where.setdefault(net, set()).update({(m.cell, 0), (m.cell, 1)})
    return frozenset(n for n, w in where.items() if len(w) == 1 and n not in PORTS)


def plan_cell(kit, group: Group, by_name: dict[str, Mos], inner_height_nm: int) -> CellPlan:
    height = inner_height_nm - 2 * LANE_CLEAR_NM
    found = [p for n in group.devices for p in parts(kit, by_name[n], group.well, height)]
    kinds = {by_name[n].kind for n in group.devices}
    if len(kinds) != 1:
        raise DrawError(f"{group.name}: devices of both kinds {sorted(kinds)} in one ring")
    columns = in_order(kit, found, height) if group.ordered else pack(kit, found, group.well, height)
    return CellPlan(group.name, kinds.pop(), group.well, columns)


def in_order(kit, found: list[Part], height_nm: int) -> tuple[Column, ...]:
    """Parts in the order given, ORDERED_STACK to a column where they stand within the height."""
    cols: list[list[Part]] = []
    for p in found:
        if cols and len(cols[-1]) < ORDERED_STACK and column_height_nm(kit, Column((*cols[-1], p))) <= height_nm:
            cols[-1].append(p)
        else:
            cols.append([p])
    return tuple(Column(tuple(c)) for c in cols)


@cache
def fill_units(kit, mos: Mos, inner_height_nm: int) -> int:
    """Units of a capacitor that stack in a filler column of this inner height."""
    one = Column((Part(mos, (1,)),))
    pitch = column_height_nm(kit, one) + UNIT_GAP_NM
    return max(1, (inner_height_nm - 2 * LANE_CLEAR_NM + UNIT_GAP_NM) // pitch)


@cache
def chunk_part(kit, mos: Mos, fingers: int, inner_height_nm: int) -> Part:
    """A capacitor's share of a filler: one column of units as many as the height holds, the
    fingers spread over them as evenly as they go."""
    units = min(fill_units(kit, mos, inner_height_nm), fingers)
    base, extra = divmod(fingers, units)
    return Part(mos, tuple(base + (1 if k < extra else 0) for k in range(units)))


def plan_fill(kit, name: str, chunks: tuple[Chunk, ...], by_name: dict[str, Mos],
              inner_height_nm: int) -> CellPlan:
    """A filler: a column for each capacitor's share of fingers."""
    group = FILLS[name]
    columns = tuple(Column((chunk_part(kit, by_name[dev], f, inner_height_nm),)) for dev, f in chunks)
    return CellPlan(name, by_name[chunks[0][0]].kind, group.well, columns)


def plan_width_nm(kit, plan: CellPlan) -> int:
    """Drawn width of a filler: its columns, RING_GAP_UM to the ring's tap each side, the tap, and
    for PMOS the n-well round it (hoglet.layout.device.draw_cell)."""
    columns = sum(column_width_nm(kit, c, plan.well) for c in plan.columns) + COLUMN_GAP_NM * (len(plan.columns) - 1)
    ring = 2 * (round(kit.RING_GAP_UM * 1000) + round(kit.RING_TAP_UM * 1000))
    well = 2 * round(kit.rule("difftap.10") * 1000) if plan.kind == "pmos" else 0
    return columns + ring + well


@cache
def most_fingers(kit, mos: Mos, fingers: int, inner_height_nm: int, width_nm: int) -> int:
    """The most of a capacitor's fingers whose column is no wider than width_nm."""
    lo, hi = 0, fingers
    while lo < hi:
        mid = (lo + hi + 1) // 2
        col = Column((chunk_part(kit, mos, mid, inner_height_nm),))
        if column_width_nm(kit, col, "") <= width_nm:
            lo = mid
        else:
            hi = mid - 1
    return lo


@dataclass(frozen=True)
class Box:
    """A cell's outline about its ring's inner bottom edge, and the net of its n-well."""
    name: str
    width: int
    above: int
    below: int
    well: str


@dataclass(frozen=True)
class Built:
    """One cell drawn for its row: the drawing, its straps, its ring's inside, and what it holds."""
    name: str
    drawing: Drawing
    pins: tuple[Pin, ...]
    inner: tuple[int, int, int, int]
    array: ArrayReport | None = None
    plan: CellPlan | None = None

    @property
    def box(self) -> Box:
        b = self.drawing.cell.bbox()
        well = self.array.well if self.array is not None else (
            self.plan.well if self.plan is not None and self.plan.kind == "pmos" else "")
        return Box(self.name, b.width(), b.top - self.inner[1], self.inner[1] - b.bottom, well)


def gap_nm(a: str, b: str) -> int:
    """Room between cells whose n-wells are on nets a and b ("" for none). Two n-wells keep
    nwell.2a whatever their nets: abutting ones would put their rings' taps and nsdm too close."""
    if not a and not b:
        return TAP_GAP_NM
    if not a or not b:
        return WELL_GAP_NM
    return CELL_GAP_NM


def row_width_nm(boxes: list[Box]) -> int:
    return sum(b.width for b in boxes) + sum(gap_nm(a.well, b.well) for a, b in zip(boxes, boxes[1:]))


def arrange(rows: list[list[Box]]) -> tuple[list[list[int]], list[int], int, int]:
    """Cells left to right in each row, rows top down from y = 0, each row's rings' insides level
    and each pair of neighbours as far apart as their wells ask. Returns every cell's left edge,
    every row's inner bottom edge, and the block's width and height."""
    xs = []
    for boxes in rows:
        x, row = 0, []
        for k, b in enumerate(boxes):
            if k:
                x += gap_nm(boxes[k - 1].well, b.well)
            row.append(x)
            x += b.width
        xs.append(row)
    bases, y_top = [], 0
    for r, boxes in enumerate(rows):
        if r:
            y_top -= max([gap_nm(a.well, b.well) for a, xa in zip(rows[r - 1], xs[r - 1])
                          for b, xb in zip(boxes, xs[r]) if _near(a, xa, b, xb)], default=TAP_GAP_NM)
        above = max(b.above for b in boxes)
        bases.append(y_top - above)
        y_top = bases[-1] - max(b.below for b in boxes)
    return xs, bases, max(row_width_nm(boxes) for boxes in rows), -y_top


def _near(a: Box, xa: int, b: Box, xb: int) -> bool:
    """Whether two cells of neighbouring rows stand within nwell.2a of each other across."""
    return xa - CELL_GAP_NM < xb + b.width and xb - CELL_GAP_NM < xa + a.width


class Cells:
    """The block's cells drawn on demand at a given inner height, each drawn once."""

    def __init__(self, kit, devices: tuple[Mos, ...]):
        self.kit = kit
        self.devices = devices
        self.by_name = {m.name: m for m in devices}
        self.cache: dict[tuple, object] = {}

    def array(self, name: str, rows: int, height_nm: int = 0) -> Built:
        key = (name, rows, height_nm)
        if key not in self.cache:
            m = arrays(self.kit, self.devices, {name: rows})[name]
            d, rep = draw_matched(self.kit, m, height_nm)
            self.cache[key] = Built(name, d, rep.pins, rep.inner, rep)
        return self.cache[key]

    def own_height(self, name: str, rows: int) -> int:
        inner = self.array(name, rows).inner
        return inner[3] - inner[1]

    def plan(self, name: str, height_nm: int, chunks: tuple[Chunk, ...] = ()) -> CellPlan:
        key = ("plan", name, height_nm, chunks)
        if key not in self.cache:
            self.cache[key] = (plan_fill(self.kit, name, chunks, self.by_name, height_nm) if name in FILLS
                               else plan_cell(self.kit, GROUPS[name], self.by_name, height_nm))
        return self.cache[key]

    def joined(self, items: tuple[tuple[str, tuple[Chunk, ...]], ...], height_nm: int) -> CellPlan:
        """Groups and fillers of one well side by side as one plan."""
        plans = [self.plan(name, height_nm, chunks) for name, chunks in items]
        if len({(p.kind, p.well) for p in plans}) != 1:
            raise DrawError(f"{'+'.join(n for n, _ in items)}: devices of different kinds or wells in one ring")
        return CellPlan("+".join(n for n, _ in items), plans[0].kind, plans[0].well,
                        tuple(c for p in plans for c in p.columns))

    def ring(self, items: tuple[tuple[str, tuple[Chunk, ...]], ...], height_nm: int,
             local: frozenset[str] = frozenset()) -> Built:
        """Groups and fillers of one well side by side in one ring, drawn."""
        key = (items, height_nm, local)
        if key not in self.cache:
            plan = dataclasses.replace(self.joined(items, height_nm), local=local)
            cell: DrawnCell = draw_cell(self.kit, plan, height_nm)
            self.cache[key] = Built(plan.name, cell.drawing, cell.pins, cell.inner, plan=plan)
        return self.cache[key]

    def boxes(self, names: tuple[str, ...], array_rows: dict[str, int], height_nm: int,
              fills: dict[str, tuple[Chunk, ...]] | None = None,
              local: frozenset[str] = frozenset()) -> list[tuple[Box, tuple[Pin, ...], int]]:
        """The row's outlines with their straps, about each cell's left edge and ring's inner
        bottom, without drawing its plain cells."""
        out = []
        for n, items in segments(names, fills):
            if n in ARRAY_NAMES:
                c = self.array(n, array_rows[n], height_nm)
                b = c.drawing.cell.bbox()
                out.append((c.box, tuple(p.moved(-b.left, -c.inner[1]) for p in c.pins), height_nm))
                continue
            plan = dataclasses.replace(self.joined(items, height_nm), local=local)
            x0, y0, x1, y1 = cell_box(self.kit, plan, height_nm)
            inner_y0 = ring_inner(self.kit, plan, height_nm)[1]
            box = Box(plan.name, x1 - x0, y1 - inner_y0, inner_y0 - y0, plan.well if plan.kind == "pmos" else "")
            out.append((box, tuple(p.moved(-x0, -inner_y0) for p in plan_pins(self.kit, plan, height_nm)), height_nm))
        return out

    def row(self, names: tuple[str, ...], array_rows: dict[str, int], height_nm: int,
            fills: dict[str, tuple[Chunk, ...]] | None = None, local: frozenset[str] = frozenset()) -> list[Built]:
        """The row's cells left to right, drawn."""
        return [self.array(n, array_rows[n], height_nm) if n in ARRAY_NAMES else self.ring(items, height_nm, local)
                for n, items in segments(names, fills)]


def segments(names: tuple[str, ...], fills: dict[str, tuple[Chunk, ...]] | None
             ) -> list[tuple[str, tuple[tuple[str, tuple[Chunk, ...]], ...]]]:
    """The row's cells: each array alone, and neighbouring groups and fillers of one well in one
    ring; a filler with nothing to hold is left out."""
    out: list[tuple[str, list]] = []
    for n in names:
        if n in ARRAY_NAMES:
            out.append((n, []))
            continue
        chunks = (fills or {}).get(n, ()) if n in FILLS else ()
        if n in FILLS and not chunks:
            continue
        well = (FILLS.get(n) or GROUPS[n]).well
        if out and out[-1][0] not in ARRAY_NAMES and out[-1][1] and \
                (FILLS.get(out[-1][1][-1][0]) or GROUPS[out[-1][1][-1][0]]).well == well:
            out[-1][1].append((n, chunks))
        else:
            out.append(("", [(n, chunks)]))
    return [(n, tuple(items)) for n, items in out]


def row_height(cells: Cells, names: tuple[str, ...], array_rows: dict[str, int]) -> int:
    """An array row's inner height: its tallest array's own; 0 for a row of plain cells."""
    return max([cells.own_height(n, array_rows[n]) for n in names if n in ARRAY_NAMES], default=0)


def array_choices(cells: Cells) -> list[dict[str, int]]:
    base = arrays(cells.kit, cells.devices)
    out: list[dict[str, int]] = [{}]
    for name in ARRAY_NAMES:
        out = [{**o, name: r} for o in out for r in row_choices(base[name])]
    return out
