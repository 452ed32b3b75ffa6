"""A current source and its bias twin as one guarded common-centroid cell (cp_psrc, cp_nsrc).

Floorplan: the pattern's units on a regular grid; per active row, met1 buses over the diffusion
for the two sources and two drains and one over the poly bars for the gate; met2 straps at the
left (sources, gate) and right (drains) join the rows and carry the port labels; dummies are tied
on li to the guard ring, whose met1 carries the supply label. The drain buses span only the units
that need them, since node A (B) capacitance is the pump's central budget.
"""
from __future__ import annotations

from dataclasses import dataclass

from hoglet.design import Pair
from hoglet.grid import GRID_NM, on_grid_nm
from hoglet.layout.array import (PatternError, centroid_offset_nm, frame_faults, interdigitate,
                                 placement)
from hoglet.layout.draw import Drawing
from hoglet.layout.mos import Unit, draw_unit, nm, unit_size_nm
from hoglet.layout.ring import draw_ring, draw_tap_strip

STRAP_PITCH_NM = 800
STRAP_CLEAR_NM = 1000     # array edge to the nearest strap
RING_CLEAR_NM = 600       # outermost strap to the ring's tap


@dataclass(frozen=True)
class PairReport:
    cell: str
    pattern: tuple[str, ...]
    width_um: float
    height_um: float
    centroid_offset_nm: float
    drain_area_um2: float       # drain diffusion of the output device (node A or B)
    drain_perimeter_um: float   # its perimeter, gate edges left out

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um


def draw_pair(kit, pair: Pair) -> tuple[Drawing, PairReport]:
    a, b = pair.a, pair.b
    unit = Unit(a.kind, a.w_um / a.nf, a.l_um, 2)
    pattern = interdigitate(pair.units_per_device, pair.rows)
    faults = frame_faults(pattern)
    if faults:
        raise PatternError("; ".join(faults))
    d = Drawing.new(pair.cell, kit)
    uw, uh = unit_size_nm(kit, unit)
    pl = placement(uw, uh)
    row_y, strips = row_heights(kit, len(pattern), uh, pl.row_pitch_nm)
    units = []
    for r, row in enumerate(pattern):
        for c, ch in enumerate(row):
            units.append(draw_unit(d, kit, unit, c * pl.col_pitch_nm, row_y[r], ch))
    offset = centroid_offset_nm(units)
    if offset > GRID_NM:
        raise PatternError(f"{pair.cell}: centroids of A and B differ by {offset:.1f} nm")
    ncols = len(pattern[0])
    x_lo, x_hi = 0, (ncols - 1) * pl.col_pitch_nm + uw

    left = [a.s, b.s, a.g]
    right = [a.d, b.d]
    strap_w = on_grid_nm(kit.STRAP_UM)
    straps = {}
    for i, net in enumerate(left):
        x1 = x_lo - STRAP_CLEAR_NM - i * STRAP_PITCH_NM
        straps[net] = (x1 - strap_w, x1)
    for i, net in enumerate(right):
        x0 = x_hi + STRAP_CLEAR_NM + i * STRAP_PITCH_NM
        straps[net] = (x0, x0 + strap_w)

    bus_w = on_grid_nm(kit.BUS_UM)
    ct = nm(kit, "ct.1")
    via = nm(kit, "via.1a")
    gap = on_grid_nm(kit.GATE_BAR_GAP_UM)
    active = range(1, len(pattern) - 1)
    y_lo = y_hi = None
    for r in active:
        y0 = row_y[r]
        row_units = [u for u in units if u.diff[1] == y0]
        nets = {(a.s, "A", "s"): 0, (a.d, "A", "d"): 1, (b.s, "B", "s"): 2, (b.d, "B", "d"): 3}
        for (net, dev, role), k in nets.items():
            yc = y0 + round(uh * (2 * k + 1) / 8 / GRID_NM) * GRID_NM
            xs = [x for u in row_units if u.device == dev for x, rr in u.columns if rr == role]
            _bus(d, net, yc, bus_w, xs, straps[net], ct, via)
            y_lo = yc - bus_w // 2 if y_lo is None else min(y_lo, yc - bus_w // 2)
        # gate bus over the poly-bar pads of the active units
        yc = y0 + uh + gap + on_grid_nm(kit.GATE_BAR_H_UM) // 2
        xs = []
        for u in row_units:
            if u.device in "AB":
                px0, _, px1, _ = u.gate_pad
                n = max(1, (px1 - px0 - ct) // 360 + 1)
                start = px0 + ((px1 - px0 - ct - (n - 1) * 360) // 2) // GRID_NM * GRID_NM
                xs += [start + i * 360 + ct // 2 for i in range(n)]
        _bus(d, a.g, yc, bus_w, xs, straps[a.g], ct, via)
        y_hi = yc + bus_w // 2
    for net, (sx0, sx1) in straps.items():
        d.rect("met2", sx0, y_lo, sx1, y_hi)
        d.rect("met2_pin", sx0, y_lo, sx1, y_hi)
        d.label("met2_label", net, (sx0 + sx1) // 2, (y_lo + y_hi) // 2)

    # guard ring clear of the straps, the dummies' li combs and the top row's poly-bar pads
    xs_all = [x for s in straps.values() for x in s]
    top_y0 = row_y[-1]
    inner = (min(xs_all) - RING_CLEAR_NM, -900, max(xs_all) + RING_CLEAR_NM, top_y0 + uh + 900)
    ring = draw_ring(d, kit, inner, "n" if a.kind == "pmos" else "p")
    rail = a.b
    mx0, my0, mx1, _ = ring.metal
    m = on_grid_nm(kit.RING_METAL_UM)
    d.rect("met1_pin", mx0, my0, mx1, my0 + m)
    d.label("met1_label", rail, (mx0 + mx1) // 2, my0 + m // 2)

    # tap strips across the array, their li run on to the ring's li
    for y in strips:
        draw_tap_strip(d, kit, inner[0] + 400, inner[2] - 400, y, ring.tap, ring.metal[0], ring.metal[2])

    # dummies to the ring on li: end dummies outwards, dummy rows from side to side
    lic_diff = nm(kit, "licon.5c")
    li_x0, li_x1 = ring.metal[0], ring.metal[2]
    for u in units:
        if u.device != "D":
            continue
        cy0, cy1 = u.comb_y
        whole_row = all(v.device == "D" for v in units if v.diff[1] == u.diff[1])
        if whole_row or u.diff[0] == x_lo:
            d.rect("li", li_x0, cy0, u.diff[0] + lic_diff + 10, cy1)
        if whole_row or u.diff[2] == x_hi:
            d.rect("li", u.diff[2] - lic_diff - 10, cy0, li_x1, cy1)

    # implants and well
    imp = nm(kit, "nsd.5a")
    for y in row_y:
        d.rect("psdm" if a.kind == "pmos" else "nsdm", x_lo - imp, y - imp, x_hi + imp, y + uh + imp)
    if a.kind == "pmos":
        w = nm(kit, "difftap.10")
        ox0, oy0, ox1, oy1 = ring.outer
        d.rect("nwell", ox0 - w, oy0 - w, ox1 + w, oy1 + w)

    bbox = d.cell.bbox()
    sd = on_grid_nm(kit.SD_EXT_UM)
    n_drain = pair.units_per_device
    report = PairReport(pair.cell, pattern, bbox.width() / 1000, bbox.height() / 1000, offset,
                        n_drain * sd * uh / 1e6, n_drain * 2 * sd / 1000)
    return d, report


def row_heights(kit, rows: int, uh: int, pitch: int) -> tuple[list[int], list[int]]:
    """Bottom of each row's diffusion, and the bottoms of the tap strips put between rows so that
    taps (ring or strip) lie at most TAP_SPAN_UM apart. A strip sits 0.8 um above the lower row's
    diffusion (clear of its poly-bar pads by li.3) and widens that gap by 0.54 um."""
    span = on_grid_nm(kit.TAP_SPAN_UM)
    strip_gap = pitch + 540
    y = [0]
    strips = []
    last_tap = -900                          # the ring's inner edge below the first row
    for r in range(1, rows):
        plain = y[-1] + pitch
        ahead = plain + uh + (800 if r < rows - 1 else 900)
        if ahead - last_tap > span:
            strips.append(y[-1] + uh + 800)
            last_tap = strips[-1] + on_grid_nm(kit.RING_TAP_UM)
            y.append(y[-1] + strip_gap)
        else:
            y.append(plain)
    return y, strips


def _bus(d: Drawing, net: str, yc: int, w: int, xs: list[int], strap: tuple[int, int],
         ct: int, via: int) -> None:
    """A met1 bus at height yc from the strap to the farthest contact, mcons at xs, a via on the strap."""
    if not xs:
        raise PatternError(f"net {net} has no contact in its row")
    sx0, sx1 = strap
    x0 = min(min(xs) - ct // 2 - 60, sx0 - 100)
    x1 = max(max(xs) + ct // 2 + 60, sx1 + 100)
    y0, y1 = yc - w // 2, yc + w // 2
    d.rect("met1", x0, y0, x1, y1)
    for x in xs:
        d.rect("mcon", x - ct // 2, yc - ct // 2, x + ct // 2, yc + ct // 2)
    cx = (sx0 + sx1) // 2
    d.rect("via", cx - via // 2, yc - via // 2, cx + via // 2, yc + via // 2)
