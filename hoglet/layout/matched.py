"""A current source and its twins as one guarded common-centroid cell (cp_psrc, cp_nsrc).

The pattern's units sit on a regular grid. Each active row has met1 buses over the diffusion for
every device's source and drain and one over the poly bars for the gate; met2 straps at the left
(sources, gate) and right (drains) join the rows and run down past the ring to the cell's pin
edge, where the block's channel picks them up. Dummies are tied on li to the guard ring. The drain
buses span only the units that need them, since node A (B) capacitance is the pump's central budget.
"""
from __future__ import annotations

from dataclasses import dataclass

from hoglet.design import Matched
from hoglet.grid import GRID_NM, on_grid_nm
from hoglet.layout.array import (PatternError, centroid_nm, common_centroid, frame_faults,
                                 placement)
from hoglet.layout.draw import Drawing
from hoglet.layout.mos import Unit, draw_unit, nm, unit_size_nm
from hoglet.layout.ring import draw_ring, draw_tap_strip

STRAP_PITCH_NM = 800
STRAP_CLEAR_NM = 1000     # array edge to the nearest strap
RING_CLEAR_NM = 600       # outermost strap to the ring's tap
PIN_DROP_NM = 500         # ring's outer edge to the pin edge below it
LETTERS = "ABC"


@dataclass(frozen=True)
class Pin:
    net: str
    x0: int
    x1: int


@dataclass(frozen=True)
class ArrayReport:
    cell: str
    pattern: tuple[str, ...]
    width_um: float
    height_um: float
    centroid_offset_nm: float
    drain_area_um2: float       # drain diffusion of the output device (node A or B)
    drain_perimeter_um: float   # its perimeter, gate edges left out
    pins: tuple[Pin, ...]       # met2 straps ending at the pin edge
    pin_y: int                  # nm

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um


def draw_matched(kit, m: Matched) -> tuple[Drawing, ArrayReport]:
    devs = m.devices
    a = devs[0]
    letters = LETTERS[:len(devs)]
    unit = Unit(a.kind, a.w_um / a.nf, a.l_um, 2)
    pattern = common_centroid(letters, m.units_per_device, m.rows)
    faults = frame_faults(pattern)
    if faults:
        raise PatternError("; ".join(faults))
    d = Drawing.new(m.cell, kit)
    uw, uh = unit_size_nm(kit, unit)
    bus_w = on_grid_nm(kit.BUS_UM)
    lanes = 2 * len(devs)
    # a finger too narrow for every bus gets a channel below its diffusion, where the contact
    # columns run on
    lane_pitch = bus_w + nm(kit, "m1.2")
    chan = max(0, lanes * lane_pitch - uh + GRID_NM - 1) // GRID_NM * GRID_NM
    pl = placement(uw, uh + chan)
    slots, strips = row_heights(kit, len(pattern), uh + chan, pl.row_pitch_nm)
    row_y = [y + chan for y in slots]
    units = []
    for r, row in enumerate(pattern):
        for c, ch in enumerate(row):
            units.append(draw_unit(d, kit, unit, c * pl.col_pitch_nm, row_y[r], ch, chan))
    offset = max(_distance(centroid_nm(units, "A"), centroid_nm(units, x)) for x in letters[1:])
    if offset > GRID_NM:
        raise PatternError(f"{m.cell}: centroids differ by {offset:.1f} nm")
    ncols = len(pattern[0])
    x_lo, x_hi = 0, (ncols - 1) * pl.col_pitch_nm + uw

    left = [x.s for x in devs] + [a.g]
    right = [x.d for x in devs]
    strap_w = on_grid_nm(kit.STRAP_UM)
    straps = {}
    for i, net in enumerate(left):
        x1 = x_lo - STRAP_CLEAR_NM - i * STRAP_PITCH_NM
        straps[net] = (x1 - strap_w, x1)
    for i, net in enumerate(right):
        x0 = x_hi + STRAP_CLEAR_NM + i * STRAP_PITCH_NM
        straps[net] = (x0, x0 + strap_w)

    ct = nm(kit, "ct.1")
    via = nm(kit, "via.1a")
    gap = on_grid_nm(kit.GATE_BAR_GAP_UM)
    y_hi = None
    for r in range(1, len(pattern) - 1):
        y0 = row_y[r]
        row_units = [u for u in units if u.diff[1] == y0]
        nets = {}
        for letter, x in zip(letters, devs):
            nets[(x.s, letter, "s")] = len(nets)
            nets[(x.d, letter, "d")] = len(nets)
        for (net, dev, role), k in nets.items():
            yc = y0 - chan + round((uh + chan) * (2 * k + 1) / (2 * lanes) / GRID_NM) * GRID_NM
            xs = [x for u in row_units if u.device == dev for x, rr in u.columns if rr == role]
            _bus(d, net, yc, bus_w, xs, straps[net], ct, via)
        # gate bus over the poly-bar pads of the active units
        yc = y0 + uh + gap + on_grid_nm(kit.GATE_BAR_H_UM) // 2
        xs = []
        for u in row_units:
            if u.device in letters:
                px0, _, px1, _ = u.gate_pad
                n = max(1, (px1 - px0 - ct) // 360 + 1)
                start = px0 + ((px1 - px0 - ct - (n - 1) * 360) // 2) // GRID_NM * GRID_NM
                xs += [start + i * 360 + ct // 2 for i in range(n)]
        _bus(d, a.g, yc, bus_w, xs, straps[a.g], ct, via)
        y_hi = yc + bus_w // 2

    # guard ring clear of the straps, the dummies' li combs and the top row's poly-bar pads
    xs_all = [x for s in straps.values() for x in s]
    top_y0 = row_y[-1]
    inner = (min(xs_all) - RING_CLEAR_NM, -900, max(xs_all) + RING_CLEAR_NM, top_y0 + uh + 900)
    ring = draw_ring(d, kit, inner, "n" if a.kind == "pmos" else "p")
    rail = a.b
    pin_y = ring.outer[1] - PIN_DROP_NM

    # straps down to the pin edge; the ring's own strap from its bottom-left corner
    pins = []
    for net, (sx0, sx1) in straps.items():
        d.rect("met2", sx0, pin_y, sx1, y_hi)
        d.rect("met2_pin", sx0, y_hi - strap_w, sx1, y_hi)
        d.label("met2_label", net, (sx0 + sx1) // 2, y_hi - strap_w // 2)
        pins.append(Pin(net, sx0, sx1))
    mx0, my0, mx1, _ = ring.metal
    m1 = on_grid_nm(kit.RING_METAL_UM)
    cx, cy = mx0 + m1 // 2, my0 + m1 // 2
    d.rect("via", cx - via // 2, cy - via // 2, cx + via // 2, cy + via // 2)
    d.rect("met2", cx - strap_w // 2, pin_y, cx + strap_w // 2, cy + strap_w // 2)
    pins.append(Pin(rail, cx - strap_w // 2, cx + strap_w // 2))
    d.rect("met1_pin", mx0, my0, mx1, my0 + m1)
    d.label("met1_label", rail, (mx0 + mx1) // 2, my0 + m1 // 2)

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
    n_drain = m.units_per_device
    report = ArrayReport(m.cell, pattern, bbox.width() / 1000, bbox.height() / 1000, offset,
                         n_drain * sd * uh / 1e6, n_drain * 2 * sd / 1000, tuple(pins), pin_y)
    return d, report


def _distance(p: tuple[float, float], q: tuple[float, float]) -> float:
    return ((p[0] - q[0]) ** 2 + (p[1] - q[1]) ** 2) ** 0.5


def best_rows(kit, m_rows: tuple[int, ...], make) -> int:
    """Of the row counts that give a common-centroid pattern, the one whose drawn array is nearest
    to square; `make(rows)` builds the Matched for a row count."""
    shapes = []
    for rows in m_rows:
        try:
            _, rep = draw_matched(kit, make(rows))
        except PatternError:
            continue
        shapes.append((max(rep.width_um, rep.height_um) / min(rep.width_um, rep.height_um), rows))
    if not shapes:
        raise PatternError(f"no row count of {m_rows} gives a common-centroid array")
    return min(shapes)[1]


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
