"""A current source and its twins as one guarded common-centroid cell (cp_psrc, cp_nsrc).

The pattern's two-finger units sit in rows, a one-finger dummy at each row end. Each row has met1
buses over the diffusion for every device's source and drain and one over the poly bars for the
gate; met2 straps at the left (sources, gate) and right (drains) join the rows and run the whole
height inside the ring, where the block's tracks on met3 reach them anywhere. Dummies are tied on
li to the guard ring. The drain buses span only the units that need them, since node A (B)
capacitance is the pump's central budget.
"""
from __future__ import annotations

from dataclasses import dataclass

from hoglet.design import Matched
from hoglet.grid import GRID_NM, on_grid_nm
from hoglet.layout.array import PatternError, centroid_nm, common_centroid, frame_faults
from hoglet.layout.draw import Drawing
from hoglet.layout.mos import PlacedUnit, Unit, draw_unit, nm, unit_size_nm
from hoglet.layout.ring import draw_ring, draw_tap_strip

STRAP_PITCH_NM = 800
STRAP_CLEAR_NM = 500      # array edge to the nearest strap
RING_CLEAR_NM = 400       # outermost strap to the ring's tap
UNIT_GAP_NM = 300         # diffusion to diffusion along a row (difftap.3 0.27)
ROW_GAP_NM = 1400         # room above a row for its poly-bar pads and below it for a dummy's li comb
EDGE_NM = 800             # ring's tap to the bottom row's diffusion, and to the top row's pads
LETTERS = "ABC"


@dataclass(frozen=True)
class Pin:
    """A met2 strap that the block's tracks may reach anywhere between y0 and y1."""
    net: str
    x0: int
    x1: int
    y0: int = 0
    y1: int = 0

    def moved(self, dx: int, dy: int) -> "Pin":
        return Pin(self.net, self.x0 + dx, self.x1 + dx, self.y0 + dy, self.y1 + dy)


@dataclass(frozen=True)
class ArrayReport:
    cell: str
    pattern: tuple[str, ...]
    width_um: float
    height_um: float
    centroid_offset_nm: float
    drain_area_um2: float       # drain diffusion of the output device (node A or B)
    drain_perimeter_um: float   # its perimeter, gate edges left out
    pins: tuple[Pin, ...]       # met2 straps, the ring's own among them
    inner: tuple[int, int, int, int]   # the ring tap's inner edge, nm
    well: str = ""              # the n-well's net; empty for an NMOS array

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um


def column_x_nm(pattern: tuple[str, ...], unit_w_nm: int, dummy_w_nm: int) -> list[int]:
    """Left edge of each column of the pattern: units and end dummies, UNIT_GAP_NM apart."""
    x, out = 0, []
    for ch in pattern[0]:
        out.append(x)
        x += (dummy_w_nm if ch == "D" else unit_w_nm) + UNIT_GAP_NM
    return out


def row_pitch_nm(unit_h_nm: int) -> int:
    return unit_h_nm + ROW_GAP_NM


def place_units(d: Drawing, kit, pattern: tuple[str, ...], unit: Unit, row_y: list[int],
                reach: tuple[int, int] | None = None) -> list[PlacedUnit]:
    """Every unit of the pattern, active units of `unit` and one-finger dummies at the row ends;
    reach is the li span the active units' contact columns cover (draw_unit)."""
    dummy = Unit(unit.kind, unit.w_finger_um, unit.l_um, 1)
    xs = column_x_nm(pattern, unit_size_nm(kit, unit)[0], unit_size_nm(kit, dummy)[0])
    return [draw_unit(d, kit, dummy if ch == "D" else unit, xs[c], row_y[r], ch, None if ch == "D" else reach)
            for r, row in enumerate(pattern) for c, ch in enumerate(row)]


def draw_matched(kit, m: Matched, inner_height_nm: int = 0) -> tuple[Drawing, ArrayReport]:
    """The array in its ring; the ring's inside is at least inner_height_nm high, so the cell can
    stand in a row of taller cells with its straps the row's height."""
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
    slots, strips = row_heights(kit, len(pattern), uh + chan, row_pitch_nm(uh + chan))
    row_y = [y + chan for y in slots]

    # bus lanes from the diffusion's bottom edge. The contact columns' li is run on to the outer
    # lanes, because on some finger widths the centred contacts leave up to 15 nm of their mcons bare.
    ct = nm(kit, "ct.1")
    lane_y = [-chan + round((uh + chan) * (2 * k + 1) / (2 * lanes) / GRID_NM) * GRID_NM for k in range(lanes)]
    units = place_units(d, kit, pattern, unit, row_y, (lane_y[0] - ct // 2, lane_y[-1] + ct // 2))
    offset = max(_distance(centroid_nm(units, "A"), centroid_nm(units, x)) for x in letters[1:])
    if offset > GRID_NM:
        raise PatternError(f"{m.cell}: centroids differ by {offset:.1f} nm")
    x_lo = min(u.diff[0] for u in units)
    x_hi = max(u.diff[2] for u in units)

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

    via = nm(kit, "via.1a")
    gap = on_grid_nm(kit.GATE_BAR_GAP_UM)
    for y0 in row_y:
        row_units = [u for u in units if u.diff[1] == y0]
        nets = {}
        for letter, x in zip(letters, devs):
            nets[(x.s, letter, "s")] = len(nets)
            nets[(x.d, letter, "d")] = len(nets)
        for (net, dev, role), k in nets.items():
            yc = y0 + lane_y[k]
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

    # guard ring clear of the straps, the dummies' li combs and the top row's poly-bar pads
    xs_all = [x for s in straps.values() for x in s]
    top = max(row_y[-1] + uh + EDGE_NM, -EDGE_NM + inner_height_nm)
    inner = (min(xs_all) - RING_CLEAR_NM, -EDGE_NM, max(xs_all) + RING_CLEAR_NM, top)
    ring = draw_ring(d, kit, inner, "n" if a.kind == "pmos" else "p")
    rail = a.b

    # straps the whole height inside the ring, labelled at the top for the cell's own checks
    pins = []
    for net, (sx0, sx1) in straps.items():
        d.rect("met2", sx0, inner[1], sx1, inner[3])
        d.rect("met2_pin", sx0, inner[3] - strap_w, sx1, inner[3])
        d.label("met2_label", net, (sx0 + sx1) // 2, inner[3] - strap_w // 2)
        pins.append(Pin(net, sx0, sx1, inner[1], inner[3]))
    pins.append(ring_pin(d, kit, ring, rail))
    mx0, my0, mx1, _ = ring.metal
    m1 = on_grid_nm(kit.RING_METAL_UM)
    d.rect("met1_pin", mx0, my0, mx1, my0 + m1)
    d.label("met1_label", rail, (mx0 + mx1) // 2, my0 + m1 // 2)

    # tap strips across the array, their li run on to the ring's li
    for y in strips:
        draw_tap_strip(d, kit, inner[0] + 400, inner[2] - 400, y, ring.tap, ring.metal[0], ring.metal[2])

    # end dummies to the ring on li
    lic_diff = nm(kit, "licon.5c")
    li_x0, li_x1 = ring.metal[0], ring.metal[2]
    for u in units:
        if u.device != "D":
            continue
        cy0, cy1 = u.comb_y
        if u.diff[0] == x_lo:
            d.rect("li", li_x0, cy0, u.diff[0] + lic_diff + 10, cy1)
        if u.diff[2] == x_hi:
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
                         n_drain * sd * uh / 1e6, n_drain * 2 * sd / 1000, tuple(pins), inner,
                         rail if a.kind == "pmos" else "")
    return d, report


def ring_pin(d: Drawing, kit, ring, net: str) -> Pin:
    """The ring's own net: a met2 strap over the ring's left side, joined at both corners."""
    via, strap_w = nm(kit, "via.1a"), on_grid_nm(kit.STRAP_UM)
    m1 = on_grid_nm(kit.RING_METAL_UM)
    mx0, my0, _, my1 = ring.metal
    cx = mx0 + m1 // 2
    for cy in (my0 + m1 // 2, my1 - m1 // 2):
        d.rect("via", cx - via // 2, cy - via // 2, cx + via // 2, cy + via // 2)
    d.rect("met2", cx - strap_w // 2, my0, cx + strap_w // 2, my1)
    return Pin(net, cx - strap_w // 2, cx + strap_w // 2, ring.inner[1], ring.inner[3])


def _distance(p: tuple[float, float], q: tuple[float, float]) -> float:
    return ((p[0] - q[0]) ** 2 + (p[1] - q[1]) ** 2) ** 0.5


def best_rows(kit, m_rows: tuple[int, ...], make, height_nm: int = 0) -> int:
    """Of the row counts that give a common-centroid pattern, the one whose drawn array is nearest
    to square, or with height_nm the least area among those no taller; `make(rows)` builds the
    Matched for a row count."""
    shapes = []
    for rows in m_rows:
        try:
            _, rep = draw_matched(kit, make(rows))
        except PatternError:
            continue
        if height_nm:
            if rep.height_um * 1000 <= height_nm:
                shapes.append((rep.width_um, rows))
        else:
            shapes.append((max(rep.width_um, rep.height_um) / min(rep.width_um, rep.height_um), rows))
    if not shapes:
        raise PatternError(f"no row count of {m_rows} gives a common-centroid array"
                           + (f" within {height_nm / 1000:g} um" if height_nm else ""))
    return min(shapes)[1]


def row_heights(kit, rows: int, uh: int, pitch: int) -> tuple[list[int], list[int]]:
    """Bottom of each row's diffusion, and the bottoms of the tap strips put between rows so that
    taps (ring or strip) lie at most TAP_SPAN_UM apart. A strip sits 0.8 um above the lower row's
    diffusion (clear of its poly-bar pads by li.3) and widens that gap by 0.54 um."""
    span = on_grid_nm(kit.TAP_SPAN_UM)
    strip_gap = pitch + 540
    y = [0]
    strips = []
    last_tap = -EDGE_NM                      # the ring's inner edge below the first row
    for r in range(1, rows):
        plain = y[-1] + pitch
        ahead = plain + uh + (800 if r < rows - 1 else EDGE_NM)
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
