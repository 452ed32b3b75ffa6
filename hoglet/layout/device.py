"""Plain devices in guarded cells. A column is a stack of units, of one device or several; each
unit has its source on a met1 lane below the diffusion (li run down from the source columns), its
drain on a lane over the diffusion and its gate on a lane over the poly bar. One met2 strap a net
joins the column's lanes of that net; a strap of a net that leaves the column runs the whole height
inside the ring, where the block's tracks on met3 reach it. A lowest source on the ring's own net
is tied to the ring on li instead.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cache

from hoglet.design import Mos
from hoglet.grid import GRID_NM, on_grid_nm
from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.matched import Pin, ring_pin
from hoglet.layout.mos import Unit, draw_unit, nm, unit_size_nm
from hoglet.layout.ring import draw_ring

LANE_NM = 330              # met1 lane: mcon 0.17 with 0.08 each side
S_LANE_NM = (-580, -250)   # source lane and li bar, from the diffusion's bottom edge
UNIT_GAP_NM = 300          # gate lane of one unit to the source lane of the next
COLUMN_GAP_NM = 300        # difftap.3 0.27 between the widest units of neighbouring columns
STRAP_PITCH_NM = 560       # m2.2 0.14 between straps, rounded up
LANE_CLEAR_NM = 300        # lanes to the ring's tap
LATCHUP_SPAN_NM = 28000    # every diffusion within 14 um of the ring


@dataclass(frozen=True)
class Part:
    mos: Mos
    fingers: tuple[int, ...]   # fingers of each unit, bottom up
    outer: str = "s"           # the terminal on the unit's end columns; "d" keeps a source node inside

    def __post_init__(self) -> None:
        if sum(self.fingers) > self.mos.nf or min(self.fingers) < 1:
            raise DrawError(f"{self.mos.name}: units of {self.fingers} fingers are more than nf = {self.mos.nf}")
        if self.outer not in ("s", "d"):
            raise DrawError(f"{self.mos.name}: outer terminal {self.outer!r} is neither s nor d")

    @property
    def end(self) -> str:
        return self.mos.s if self.outer == "s" else self.mos.d

    @property
    def inner(self) -> str:
        return self.mos.d if self.outer == "s" else self.mos.s


@dataclass(frozen=True)
class Column:
    parts: tuple[Part, ...]    # bottom up


def split(mos: Mos, units: int, outer: str = "s") -> Part:
    """The device's fingers over `units` stacked units, as evenly as they go."""
    units = max(1, min(units, mos.nf))
    base, extra = divmod(mos.nf, units)
    return Part(mos, tuple(base + (1 if k < extra else 0) for k in range(units)), outer)


def stacked(mos: Mos, units: int, outer: str = "s") -> Column:
    return Column((split(mos, units, outer),))


@dataclass(frozen=True)
class CellPlan:
    name: str
    kind: str                  # "nmos" or "pmos"
    well: str                  # the ring's net (and the n-well's)
    columns: tuple[Column, ...]
    local: frozenset[str] = frozenset()   # nets wholly inside one column: no pin


@dataclass(frozen=True)
class Strap:
    net: str
    x0: int
    x1: int
    y0: int          # lowest via
    y1: int          # highest via
    to_pin: bool     # may leave the column


@dataclass(frozen=True)
class DrawnCell:
    drawing: Drawing
    pins: tuple[Pin, ...]
    inner: tuple[int, int, int, int]   # the ring tap's inner edge, nm


def lane_nets(col: Column) -> list[tuple[str, str, str]]:
    """(end, inner, gate) net of every unit, bottom up."""
    return [(p.end, p.inner, p.mos.g) for p in col.parts for _ in p.fingers]


def tied(col: Column, well: str) -> bool:
    return col.parts[0].end == well


@cache
def strapped(col: Column, well: str) -> list[str]:
    """The column's nets that need a strap: all but a ring-tied net seen only on the lowest lane."""
    lanes = [n for unit in lane_nets(col) for n in unit]
    out = list(dict.fromkeys(lanes))
    if tied(col, well) and lanes.count(well) == 1:
        out.remove(well)
    return out


@cache
def unit_width_nm(kit, part: Part, fingers: int) -> int:
    return unit_size_nm(kit, Unit(part.mos.kind, finger_um(part.mos), part.mos.l_um, fingers))[0]


@cache
def column_width_nm(kit, col: Column, well: str) -> int:
    unit_w = max(unit_width_nm(kit, p, f) for p in col.parts for f in p.fingers)
    straps = len(strapped(col, well)) * STRAP_PITCH_NM - STRAP_PITCH_NM + on_grid_nm(kit.STRAP_UM)
    return max(unit_w, straps)


def finger_um(mos: Mos) -> float:
    return round(mos.w_um / mos.nf, 6)


@cache
def unit_height_nm(kit, mos: Mos) -> int:
    """Source lane bottom to gate lane top."""
    bar = on_grid_nm(kit.GATE_BAR_GAP_UM) + on_grid_nm(kit.GATE_BAR_H_UM)
    return -S_LANE_NM[0] + on_grid_nm(finger_um(mos)) + bar


@cache
def column_height_nm(kit, col: Column) -> int:
    """Lowest source lane bottom to highest gate lane top."""
    return sum(len(p.fingers) * (unit_height_nm(kit, p.mos) + UNIT_GAP_NM) for p in col.parts) - UNIT_GAP_NM


def draw_column(d: Drawing, kit, col: Column, x0: int, well: str) -> tuple[list[Strap], tuple[int, int] | None]:
    """The column with its left edge at x0 and its lowest source lane at y = 0. Returns its straps,
    and the x span of the lowest source bar when that is tied to the ring."""
    width = column_width_nm(kit, col, well)
    strap_w = on_grid_nm(kit.STRAP_UM)
    ct, via = nm(kit, "ct.1"), nm(kit, "via.1a")
    net_list = strapped(col, well)
    span = (len(net_list) - 1) * STRAP_PITCH_NM + strap_w
    sx = x0 + (width - span) // 2 // GRID_NM * GRID_NM
    strap_x = {net: sx + i * STRAP_PITCH_NM for i, net in enumerate(net_list)}
    lanes: dict[str, list[int]] = {}
    tie = None

    uy = -S_LANE_NM[0]
    for part in col.parts:
        m = part.mos
        w = on_grid_nm(finger_um(m))
        for f in part.fingers:
            unit = Unit(m.kind, finger_um(m), m.l_um, f)
            uw = unit_width_nm(kit, part, f)
            ux = x0 + (width - uw) // 2 // GRID_NM * GRID_NM
            placed = draw_unit(d, kit, unit, ux, uy, "A")
            if tie is None and uy == -S_LANE_NM[0] and tied(col, well):
                tie = (ux, ux + uw)

            # end columns: li down to a bar under the diffusion, its lane over the bar
            s0, s1 = uy + S_LANE_NM[0], uy + S_LANE_NM[1]
            d.rect("li", ux, s0, ux + uw, s1)
            for cx, role in placed.columns:
                if role == "s":
                    d.rect("li", cx - ct // 2, s0, cx + ct // 2, uy + 250)
                    d.rect("mcon", cx - ct // 2, s0 + 80, cx + ct // 2, s0 + 80 + ct)
            d.rect("met1", x0, s0, x0 + width, s1)
            lanes.setdefault(part.end, []).append((s0 + s1) // 2)

            # inner columns: lane over the middle of the diffusion
            yc = uy + w // 2 // GRID_NM * GRID_NM
            for cx, role in placed.columns:
                if role == "d":
                    d.rect("mcon", cx - ct // 2, yc - ct // 2, cx + ct // 2, yc + ct // 2)
            d.rect("met1", x0, yc - LANE_NM // 2, x0 + width, yc + LANE_NM // 2)
            lanes.setdefault(part.inner, []).append(yc)

            # gate: lane over the poly bar's contacts
            px0, py0, px1, py1 = placed.gate_pad
            n = max(1, (px1 - px0 - ct) // 360 + 1)
            start = px0 + ((px1 - px0 - ct - (n - 1) * 360) // 2) // GRID_NM * GRID_NM
            for i in range(n):
                d.rect("mcon", start + i * 360, py0 + 80, start + i * 360 + ct, py0 + 80 + ct)
            d.rect("met1", x0, py0, x0 + width, py1)
            lanes.setdefault(m.g, []).append((py0 + py1) // 2)
            uy = py1 + UNIT_GAP_NM - S_LANE_NM[0]

    straps = []
    for net in net_list:
        ys = lanes[net]
        x = strap_x[net]
        cx = x + strap_w // 2
        for y in ys:
            d.rect("via", cx - via // 2, y - via // 2, cx + via // 2, y + via // 2)
        straps.append(Strap(net, x, x + strap_w, min(ys), max(ys), not (net == well and tie is not None)))
    return straps, tie


@cache
def diff_box(kit, plan: CellPlan) -> tuple[int, int, int, int]:
    """The bounding box of the plan's diffusion as draw_column places it, columns from x = 0."""
    x, left, right, top = 0, None, None, 0
    for col in plan.columns:
        width = column_width_nm(kit, col, plan.well)
        uy = -S_LANE_NM[0]
        for part in col.parts:
            w = on_grid_nm(finger_um(part.mos))
            bar = on_grid_nm(kit.GATE_BAR_GAP_UM) + on_grid_nm(kit.GATE_BAR_H_UM)
            for f in part.fingers:
                uw = unit_width_nm(kit, part, f)
                ux = x + (width - uw) // 2 // GRID_NM * GRID_NM
                left = ux if left is None else min(left, ux)
                right = ux + uw if right is None else max(right, ux + uw)
                top = max(top, uy + w)
                uy = uy + w + bar + UNIT_GAP_NM - S_LANE_NM[0]
        x += width + COLUMN_GAP_NM
    return left, -S_LANE_NM[0], right, top


@cache
def ring_inner(kit, plan: CellPlan, inner_height_nm: int = 0) -> tuple[int, int, int, int]:
    """The ring tap's inner edge round the plan's columns, at least inner_height_nm high."""
    if not plan.columns:
        raise DrawError(f"{plan.name}: no columns to draw")
    x_end = sum(column_width_nm(kit, c, plan.well) for c in plan.columns) + COLUMN_GAP_NM * (len(plan.columns) - 1)
    top = max(column_height_nm(kit, col) for col in plan.columns)
    gap = on_grid_nm(kit.RING_GAP_UM)
    dl, db_, dr, dt = diff_box(kit, plan)
    y0 = min(-LANE_CLEAR_NM, db_ - gap)
    return (min(-LANE_CLEAR_NM, dl - gap), y0, max(x_end + LANE_CLEAR_NM, dr + gap),
            max(top + LANE_CLEAR_NM, dt + gap, y0 + inner_height_nm))


@cache
def cell_box(kit, plan: CellPlan, inner_height_nm: int = 0) -> tuple[int, int, int, int]:
    """The drawn cell's bounding box: the ring's tap, and round it the n-well of a PMOS cell or
    the p-tap's implant of an NMOS one."""
    x0, y0, x1, y1 = ring_inner(kit, plan, inner_height_nm)
    grow = on_grid_nm(kit.RING_TAP_UM) + (nm(kit, "difftap.10") if plan.kind == "pmos" else nm(kit, "nsd.5a"))
    return x0 - grow, y0 - grow, x1 + grow, y1 + grow


@cache
def plan_pins(kit, plan: CellPlan, inner_height_nm: int = 0) -> tuple[Pin, ...]:
    """The straps draw_cell would bring out of the plan, the ring's own among them."""
    inner = ring_inner(kit, plan, inner_height_nm)
    strap_w = on_grid_nm(kit.STRAP_UM)
    pins, x = [], 0
    for col in plan.columns:
        width = column_width_nm(kit, col, plan.well)
        net_list = strapped(col, plan.well)
        span = (len(net_list) - 1) * STRAP_PITCH_NM + strap_w
        sx = x + (width - span) // 2 // GRID_NM * GRID_NM
        tie = tied(col, plan.well)
        for i, net in enumerate(net_list):
            if not (net == plan.well and tie) and net not in plan.local:
                pins.append(Pin(net, sx + i * STRAP_PITCH_NM, sx + i * STRAP_PITCH_NM + strap_w, inner[1], inner[3]))
        x += width + COLUMN_GAP_NM
    tap, m1 = on_grid_nm(kit.RING_TAP_UM), on_grid_nm(kit.RING_METAL_UM)
    cx = inner[0] - tap + (tap - m1) // 2 + m1 // 2
    pins.append(Pin(plan.well, cx - strap_w // 2, cx + strap_w // 2, inner[1], inner[3]))
    return tuple(sorted(pins, key=lambda p: p.x0))


def draw_cell(kit, plan: CellPlan, inner_height_nm: int = 0) -> DrawnCell:
    """The plan's columns side by side inside one tap ring, at least inner_height_nm high inside;
    every strap that may leave its column runs the whole height inside the ring."""
    if plan.kind not in ("nmos", "pmos"):
        raise DrawError(f"{plan.name}: kind {plan.kind!r} is neither nmos nor pmos")
    if not plan.columns:
        raise DrawError(f"{plan.name}: no columns to draw")
    d = Drawing.new(plan.name, kit)
    straps: list[Strap] = []
    ties = []
    x = 0
    for col in plan.columns:
        for part in col.parts:
            if part.mos.kind != plan.kind:
                raise DrawError(f"{plan.name}: {part.mos.name} is not {plan.kind}")
        col_straps, tie = draw_column(d, kit, col, x, plan.well)
        straps += col_straps
        if tie:
            ties.append(tie)
        x += column_width_nm(kit, col, plan.well) + COLUMN_GAP_NM

    diff = d.merged("diff").bbox()
    if (diff.left, diff.bottom, diff.right, diff.top) != diff_box(kit, plan):
        raise DrawError(f"{plan.name}: diffusion drawn at {diff} where the plan puts it at {diff_box(kit, plan)}")
    imp = nm(kit, "nsd.5a")
    d.rect("psdm" if plan.kind == "pmos" else "nsdm", diff.left - imp, diff.bottom - imp,
           diff.right + imp, diff.top + imp)
    inner = ring_inner(kit, plan, inner_height_nm)
    if min(inner[2] - inner[0], inner[3] - inner[1]) > LATCHUP_SPAN_NM:
        raise DrawError(f"{plan.name}: {inner[2] - inner[0]} x {inner[3] - inner[1]} nm inside its ring "
                        f"puts a diffusion over {LATCHUP_SPAN_NM // 2000} um from a tap")
    ring = draw_ring(d, kit, inner, "n" if plan.kind == "pmos" else "p")
    if plan.kind == "pmos":
        w = nm(kit, "difftap.10")
        ox0, oy0, ox1, oy1 = ring.outer
        d.rect("nwell", ox0 - w, oy0 - w, ox1 + w, oy1 + w)

    # ring-tied source bars: li down onto the ring's li
    for x0, x1 in ties:
        d.rect("li", x0, ring.metal[1] + 100, x1, 100)

    pins = []
    for s in straps:
        if s.to_pin and s.net not in plan.local:
            d.rect("met2", s.x0, inner[1], s.x1, inner[3])
            pins.append(Pin(s.net, s.x0, s.x1, inner[1], inner[3]))
        else:
            d.rect("met2", s.x0, s.y0 - LANE_NM // 2, s.x1, s.y1 + LANE_NM // 2)
    pins.append(ring_pin(d, kit, ring, plan.well))
    pins = sorted(pins, key=lambda p: p.x0)
    if tuple(pins) != plan_pins(kit, plan, inner_height_nm):
        raise DrawError(f"{plan.name}: straps drawn where the plan does not put them")
    bbox = d.cell.bbox()
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != cell_box(kit, plan, inner_height_nm):
        raise DrawError(f"{plan.name}: drawn over {bbox} where the plan puts it in {cell_box(kit, plan, inner_height_nm)}")
    return DrawnCell(d, tuple(pins), inner)
