"""The whole `chargepump` cell, flat: a row of guarded cells over the routing channel over another.

The upper row starts with the up side (PMOS logic, switches, the MP array, cascodes), the lower
row with the down side, so the arrays sit one over the other with their switches and cascodes
beside them and nodes A and B stay short. The bias, buffer, kick capacitors, decoupling and
reservoirs follow in whichever row is shorter, widest first. No cell is taller than the arrays.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

import klayout.db as db

from hoglet.design import Matched, Mos, source_arrays
from hoglet.layout import route
from hoglet.layout.device import (COLUMN_GAP_NM, CellPlan, Column, DrawnCell, Part, column_height_nm,
                                  column_width_nm, draw_cell, split)
from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.matched import ArrayReport, Pin, best_rows, draw_matched
from hoglet.pump import PORTS

CELL_GAP_NM = 1500        # n-wells of different nets 1.27 apart
CELL_OVERHEAD_NM = 2500   # a cell's ring, lane clearance, n-well and pin drop round its columns
ARRAY_ROWS = (1, 2, 3, 4, 6)
SKIP = ("met1_pin", "met1_label", "met2_pin", "met2_label", "li_label")

LOGIC = ("IU", "ID", "IU1", "IU2", "ID1", "ID2", "IUS1", "IUS2", "IUK", "IDS1", "IDS2", "IDS3", "IDK")
UPPER = (
    ("logic_p", "VDD", tuple(f"M{g}P" for g in LOGIC) + ("MNAUP1", "MNAUP2", "MNODP1", "MNODP2")),
    ("switch_p", "VDD", ("SP", "SPR", "MGPU", "MGPP", "MGNP", "SW1P", "SW2P", "SPCU")),
    ("cp_psrc", "", ()),
    ("cascode_p", "VDD", ("MPC", "MPCR")),
)
LOWER = (
    ("logic_n", "VSS", tuple(f"M{g}N" for g in LOGIC) + ("MNAUN1", "MNAUN2", "MNODN1", "MNODN2")),
    ("switch_n", "VSS", ("SN", "SNR", "SNI", "MGPN", "MGND", "MGNN", "SW1N", "SW2N", "SPCD")),
    ("cp_nsrc", "", ()),
    ("cascode_n", "VSS", ("MNC", "MNCR", "MNCI")),
)
SHARED = (
    ("bias_p", "VDD", ("MBPS", "MBPC", "MPKS", "MPCD", "MBT2", "MBP1", "MBP2", "MBL1", "MBL2")),
    ("bias_n", "VSS", ("MBNC", "MBNS", "MNKS", "MNCD", "MBT1", "MBN1", "MBN2", "MBL3", "MBL4")),
    ("kick_up", "UPK", ("CKP", "CKPC")),
    ("kick_dn", "DNK", ("CKN", "CKNC")),
    ("decap_p", "VDD", ("CDVBN", "CDBR")),
    ("decap_n", "VSS", ("CDVBNC", "CDVBP", "CDVBPC", "CDAR")),
    ("reservoir_p", "VDD", ("CDBRS",)),
    ("reservoir_n", "VSS", ("CDARS",)),
)
# the cascodes' sources are nodes A and B: their shared inner columns, the outputs outside
INNER_SOURCE = ("MPC", "MNC")


@dataclass(frozen=True)
class Placed:
    name: str
    row: str                   # "upper" or "lower"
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
    tracks: int
    channel_um2: float
    arrays: tuple[ArrayReport, ...]

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um


def part(kit, mos: Mos, well: str, height_nm: int) -> Part:
    """The device's stacking alone: the narrowest column no taller than height_nm, fewest units
    on a tie. A cascode keeps two fingers a unit so its source columns stay shared."""
    outer = "d" if mos.name in INNER_SOURCE else "s"
    best = None
    for units in range(1, mos.nf + 1):
        if outer == "d" and mos.nf % (2 * units):
            continue
        p = split(mos, units, outer)
        col = Column((p,))
        if column_height_nm(kit, col) > height_nm and units > 1:
            break
        width = column_width_nm(kit, col, well)
        if best is None or width < best[0]:
            best = (width, p)
    return best[1]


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


def arrays(kit, devices: tuple[Mos, ...]) -> dict[str, Matched]:
    """The source arrays, each with the row count that draws it nearest to square."""
    first = source_arrays(devices, {"cp_psrc": 1, "cp_nsrc": 1})
    out = {}
    for name, m in first.items():
        rows = best_rows(kit, ARRAY_ROWS, lambda r, m=m: dataclasses.replace(m, rows=r))
        out[name] = dataclasses.replace(m, rows=rows)
    return out


def _copy(top: Drawing, cell: Drawing, trans: db.Trans) -> None:
    names = {index: name for name, index in cell.layers.items()}
    for index, name in names.items():
        if name in SKIP:
            continue
        region = db.Region(cell.cell.begin_shapes_rec(index))
        if not region.is_empty():
            top.cell.shapes(top.layers[name]).insert(region.transformed(trans))


def draw_block(kit, devices: tuple[Mos, ...]) -> tuple[Drawing, BlockReport]:
    by_name = {m.name: m for m in devices}
    placed_names = [n for _, _, names in (*UPPER, *LOWER, *SHARED) for n in names]
    arr = arrays(kit, devices)
    placed_names += [m.name for a in arr.values() for m in a.devices]
    missing = sorted(set(by_name) - set(placed_names))
    unknown = sorted(set(placed_names) - set(by_name))
    twice = sorted({n for n in placed_names if placed_names.count(n) > 1})
    if missing or unknown or twice:
        raise DrawError(f"floorplan: not placed {missing}, not in the pump {unknown}, placed twice {twice}")

    drawn_arrays = {name: draw_matched(kit, m) for name, m in arr.items()}
    limit = {name: round(rep.height_um * 1000) - CELL_OVERHEAD_NM for name, (_, rep) in drawn_arrays.items()}

    def build(entry, height_nm: int, local: frozenset[str]) -> tuple[str, Drawing, tuple[Pin, ...], int, ArrayReport | None]:
        name, well, names = entry
        if name in drawn_arrays:
            d, rep = drawn_arrays[name]
            return name, d, rep.pins, rep.pin_y, rep
        parts = [part(kit, by_name[n], well, height_nm) for n in names]
        plan = CellPlan(name, by_name[names[0]].kind, well, pack(kit, parts, well, height_nm), local)
        cell: DrawnCell = draw_cell(kit, plan)
        return name, cell.drawing, cell.pins, cell.pin_y, None

    def rows(local: frozenset[str]):
        up = [build(e, limit["cp_psrc"], local) for e in UPPER]
        lo = [build(e, limit["cp_nsrc"], local) for e in LOWER]
        shared = sorted((build(e, min(limit.values()), local) for e in SHARED),
                        key=lambda c: (-c[1].cell.bbox().width(), c[0]))
        return up, lo, shared

    # a net whose terminals all share one column's strap needs no pin: drawn again without it
    upper, lower, shared = rows(frozenset())
    count: dict[str, int] = {}
    for c in (*upper, *lower, *shared):
        for p in c[2]:
            count[p.net] = count.get(p.net, 0) + 1
    local = frozenset(n for n, k in count.items() if k == 1 and n not in PORTS)
    if local:
        upper, lower, shared = rows(local)

    def width(row) -> int:
        return sum(c[1].cell.bbox().width() + CELL_GAP_NM for c in row)

    for c in shared:
        (upper if width(upper) <= width(lower) else lower).append(c)

    # x offsets along each row, pins moved with their cells
    def line(cells) -> tuple[list[int], list[Pin]]:
        x, offsets, pins = 0, [], []
        for _, d, cell_pins, _, _ in cells:
            box = d.cell.bbox()
            dx = x - box.left
            offsets.append(dx)
            pins += [Pin(p.net, p.x0 + dx, p.x1 + dx) for p in cell_pins]
            x += box.width() + CELL_GAP_NM
        return offsets, pins

    up_dx, up_pins = line(upper)
    lo_dx, lo_pins = line(lower)
    ports = {net: 0 for net in PORTS}
    ch = route.plan(up_pins, lo_pins, ports)

    top = Drawing.new("chargepump", kit)
    placed = []
    for (name, d, _, pin_y, _), dx in zip(upper, up_dx):
        t = db.Trans(dx, ch.height_nm - pin_y)
        _copy(top, d, t)
        b = d.cell.bbox().transformed(t)
        placed.append(Placed(name, "upper", (b.left, b.bottom, b.right, b.top)))
    for (name, d, _, pin_y, _), dx in zip(lower, lo_dx):
        t = db.Trans(db.Trans.M0, dx, pin_y)
        _copy(top, d, t)
        b = d.cell.bbox().transformed(t)
        placed.append(Placed(name, "lower", (b.left, b.bottom, b.right, b.top)))
    route.draw(top, ch, up_pins, ch.height_nm, lo_pins, 0, ports)

    box = top.cell.bbox()
    report = BlockReport(box.width() / 1000, box.height() / 1000, tuple(placed), ch.count,
                         box.width() * ch.height_nm / 1e6,
                         tuple(r for *_, r in (*upper, *lower) if r is not None))
    return top, report
