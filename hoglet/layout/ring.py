"""Guard rings: a closed tap ring, contacted through licon, li, mcon and met1 all the way round.

An n-tap ring (nsdm) sits in the n-well of PMOS devices and is tied to VDD; a p-tap ring (psdm)
surrounds NMOS devices and is tied to VSS. `ring_breaks` is the generator's check that a drawn
ring is closed: one piece with one hole, and the hole holds the devices.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hoglet.grid import on_grid_nm
from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.mos import contact_row, nm


@dataclass(frozen=True)
class Ring:
    inner: tuple[int, int, int, int]   # the tap's inner edge, nm
    outer: tuple[int, int, int, int]   # the tap's outer edge, nm
    metal: tuple[int, int, int, int]   # outer edge of the met1 ring, nm
    tap: str                           # "n" or "p"


def _frame(d: Drawing, layer: str, x0: int, y0: int, x1: int, y1: int, width: int) -> None:
    d.rect(layer, x0, y0, x1, y0 + width)
    d.rect(layer, x0, y1 - width, x1, y1)
    d.rect(layer, x0, y0 + width, x0 + width, y1 - width)
    d.rect(layer, x1 - width, y0 + width, x1, y1 - width)


def draw_ring(d: Drawing, kit, inner: tuple[int, int, int, int], tap: str) -> Ring:
    """A tap ring whose tap's inner edge is `inner`."""
    if tap not in ("n", "p"):
        raise DrawError(f"tap type {tap!r} is neither n nor p")
    t = on_grid_nm(kit.RING_TAP_UM)
    m = on_grid_nm(kit.RING_METAL_UM)
    ix0, iy0, ix1, iy1 = inner
    ox0, oy0, ox1, oy1 = ix0 - t, iy0 - t, ix1 + t, iy1 + t
    _frame(d, "tap", ox0, oy0, ox1, oy1, t)
    imp = nm(kit, "nsd.5a")
    implant = db.Region(db.Box(ox0 - imp, oy0 - imp, ox1 + imp, oy1 + imp)) - db.Region(
        db.Box(ix0 + imp, iy0 + imp, ix1 - imp, iy1 - imp))
    d.region("nsdm" if tap == "n" else "psdm", implant)
    e = (t - m) // 2                      # metal centred on the tap
    _frame(d, "li", ox0 + e, oy0 + e, ox1 - e, oy1 - e, m)
    _frame(d, "met1", ox0 + e, oy0 + e, ox1 - e, oy1 - e, m)

    lic, lic_sp, lic_tap = nm(kit, "licon.1"), nm(kit, "licon.2"), nm(kit, "licon.7")
    ct, ct_sp = nm(kit, "ct.1"), nm(kit, "ct.2")
    # cuts along the bottom and top sides, then along the left and right sides between them
    for cut, space, layer in ((lic, lic_sp, "licon"), (ct, ct_sp, "mcon")):
        off = (t - cut) // 2
        for xx in contact_row(ox1 - ox0, cut, space, lic_tap):
            d.rect(layer, ox0 + xx, oy0 + off, ox0 + xx + cut, oy0 + off + cut)
            d.rect(layer, ox0 + xx, oy1 - off - cut, ox0 + xx + cut, oy1 - off)
        for yy in contact_row(iy1 - iy0, cut, space, space):
            d.rect(layer, ox0 + off, iy0 + yy, ox0 + off + cut, iy0 + yy + cut)
            d.rect(layer, ox1 - off - cut, iy0 + yy, ox1 - off, iy0 + yy + cut)
    return Ring(inner, (ox0, oy0, ox1, oy1), (ox0 + e, oy0 + e, ox1 - e, oy1 - e), tap)


def ring_breaks(tap: db.Region, devices: db.Region) -> list[str]:
    """Why the tap shapes do not hold one closed ring round the devices; empty when they do.
    Tap strips inside the ring are allowed; they are not the ring."""
    merged = tap.merged()
    if merged.is_empty():
        return ["no tap shape"]
    rings = [p for p in merged.each() if p.holes() > 0]
    if not rings:
        return ["no closed tap ring: the ring has a gap"]
    if len(rings) > 1:
        return [f"{len(rings)} closed tap rings, not one"]
    ring = rings[0]
    holes = db.Region()
    for i in range(ring.holes()):
        holes.insert(db.Polygon(list(ring.each_point_hole(i))))
    outside = devices - holes
    if not outside.is_empty():
        return [f"{outside.count()} device shapes lie outside the ring"]
    return []


def draw_tap_strip(d: Drawing, kit, x0: int, x1: int, y0: int, tap: str,
                   li_x0: int, li_x1: int) -> tuple[int, int]:
    """A tap strip across the array at height y0 (its bottom), contacted to li, its li and implant
    running on to the ring's at li_x0 and li_x1. Returns the strip's (y0, y1)."""
    t = on_grid_nm(kit.RING_TAP_UM)
    m = on_grid_nm(kit.RING_METAL_UM)
    lic, lic_sp, lic_tap = nm(kit, "licon.1"), nm(kit, "licon.2"), nm(kit, "licon.7")
    d.rect("tap", x0, y0, x1, y0 + t)
    imp = nm(kit, "nsd.5a")
    # the strip's implant runs on into the ring's, so the two never stand closer than nsd.2
    d.rect("nsdm" if tap == "n" else "psdm", li_x0, y0 - imp, li_x1, y0 + t + imp)
    off = (t - lic) // 2
    for xx in contact_row(x1 - x0, lic, lic_sp, lic_tap):
        d.rect("licon", x0 + xx, y0 + off, x0 + xx + lic, y0 + off + lic)
    e = (t - m) // 2
    d.rect("li", li_x0, y0 + e, li_x1, y0 + t - e)
    return y0, y0 + t
