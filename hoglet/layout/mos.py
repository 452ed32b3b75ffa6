"""A multi-finger MOS unit: diffusion, poly fingers joined by a contacted poly bar, source/drain
contact columns on li, implants and well left to the caller (they cover a whole array).

A unit of nf fingers has nf + 1 source/drain columns, sources at both ends: S g D g S for nf = 2,
so each drain column is shared by two fingers and the drain diffusion (node A or B) stays small.
A dummy unit is the same drawing with its columns and gate joined on li into one comb, which the
caller ties to the rail; it carries no met1.
"""
from __future__ import annotations

from dataclasses import dataclass

from hoglet.grid import on_grid_nm
from hoglet.layout.draw import DrawError, Drawing


@dataclass(frozen=True)
class Unit:
    kind: str          # "nmos" or "pmos"
    w_finger_um: float
    l_um: float
    fingers: int


@dataclass(frozen=True)
class PlacedUnit:
    device: str                          # "A", "B" or "D" (dummy)
    diff: tuple[int, int, int, int]      # nm
    gates: tuple[tuple[int, int, int, int], ...]
    columns: tuple[tuple[int, str], ...]  # (centre x nm, "s" or "d")
    gate_pad: tuple[int, int, int, int]  # li over the poly-bar contacts
    comb_y: tuple[int, int]              # a dummy's li bar (y0, y1) below the diffusion


def nm(kit, name: str) -> int:
    return on_grid_nm(kit.rule(name))


def unit_size_nm(kit, unit: Unit) -> tuple[int, int]:
    """Width and height of the unit's diffusion."""
    sd = on_grid_nm(kit.SD_EXT_UM)
    l = on_grid_nm(unit.l_um)
    return unit.fingers * l + (unit.fingers + 1) * sd, on_grid_nm(unit.w_finger_um)


def contact_row(length: int, cut: int, space: int, margin: int) -> list[int]:
    """Start offsets of as many cuts as fit in `length` with `margin` at both ends, centred (floored
    to the grid so neither margin shrinks)."""
    n = (length - 2 * margin - cut) // (cut + space) + 1
    if n < 1:
        raise DrawError(f"no contact fits in {length} nm")
    used = n * cut + (n - 1) * space
    start = margin + ((length - 2 * margin - used) // 2) // 5 * 5
    return [start + i * (cut + space) for i in range(n)]


def draw_unit(d: Drawing, kit, unit: Unit, x0: int, y0: int, device: str,
              reach: tuple[int, int] | None = None) -> PlacedUnit:
    """reach: the span (y0, y1 from the diffusion's bottom edge) that an active unit's contact
    columns cover on li beyond their own contacts, so that every bus mcon laid on them lands on li;
    over a narrow finger the buses run on below the diffusion."""
    if unit.kind not in ("nmos", "pmos"):
        raise DrawError(f"unit kind {unit.kind!r} is neither nmos nor pmos")
    width, w = unit_size_nm(kit, unit)
    sd = on_grid_nm(kit.SD_EXT_UM)
    l = on_grid_nm(unit.l_um)
    if w < nm(kit, "difftap.2"):
        raise DrawError(f"finger width {w} nm is below difftap.2 ({nm(kit, 'difftap.2')} nm)")
    if l < nm(kit, "poly.1a"):
        raise DrawError(f"gate length {l} nm is below poly.1a ({nm(kit, 'poly.1a')} nm)")
    lic, lic_sp = nm(kit, "licon.1"), nm(kit, "licon.2")
    lic_diff = nm(kit, "licon.5c")
    li_enc = nm(kit, "li.5")
    endcap = nm(kit, "poly.8")
    bar_y0 = y0 + w + on_grid_nm(kit.GATE_BAR_GAP_UM)
    bar_y1 = bar_y0 + on_grid_nm(kit.GATE_BAR_H_UM)
    poly_enc = nm(kit, "licon.8a")

    d.rect("diff", x0, y0, x0 + width, y0 + w)
    gates = []
    for i in range(unit.fingers):
        gx = x0 + sd + i * (l + sd)
        d.rect("poly", gx, y0 - endcap, gx + l, bar_y1)
        gates.append((gx, y0, gx + l, y0 + w))
    bar_x0, bar_x1 = x0 + sd, x0 + width - sd
    least = lic + 2 * poly_enc
    if bar_x1 - bar_x0 < least:
        # one short finger: the bar is widened about the gate to hold a contact
        mid = (bar_x0 + bar_x1) // 2 // 5 * 5
        bar_x0 = mid - least // 2 // 5 * 5
        bar_x1 = bar_x0 + least
    d.rect("poly", bar_x0, bar_y0, bar_x1, bar_y1)

    # source/drain columns
    ys = contact_row(w, lic, lic_sp, lic_diff)
    columns = []
    for j in range(unit.fingers + 1):
        cx0 = x0 + j * (l + sd) + lic_diff
        for yy in ys:
            d.rect("licon", cx0, y0 + yy, cx0 + lic, y0 + yy + lic)
        columns.append((cx0 + lic // 2, "s" if j % 2 == 0 else "d"))
        if device == "D":
            top = bar_y1 if j == 0 else y0 + ys[-1] + lic + li_enc
            d.rect("li", cx0, y0 - 600, cx0 + lic, top)
        else:
            bottom, top = y0 + ys[0] - li_enc, y0 + ys[-1] + lic + li_enc
            if reach:
                bottom, top = min(bottom, y0 + reach[0]), max(top, y0 + reach[1])
            d.rect("li", cx0, bottom, cx0 + lic, top)

    # gate contacts on the bar, npc around them, li pad over them
    xs = contact_row(bar_x1 - bar_x0, lic, lic_sp, poly_enc)
    ly0 = bar_y0 + poly_enc
    for xx in xs:
        d.rect("licon", bar_x0 + xx, ly0, bar_x0 + xx + lic, ly0 + lic)
    npc = nm(kit, "licon.15")
    d.rect("npc", bar_x0 + xs[0] - npc, ly0 - npc, bar_x0 + xs[-1] + lic + npc, ly0 + lic + npc)
    pad = (bar_x0 + xs[0] - li_enc, bar_y0, bar_x0 + xs[-1] + lic + li_enc, bar_y1)
    if device == "D":
        d.rect("li", x0 + lic_diff, bar_y0, pad[2], bar_y1)
        d.rect("li", x0 + lic_diff, y0 - 600, x0 + width - lic_diff, y0 - 430)
    else:
        d.rect("li", *pad)
    return PlacedUnit(device, (x0, y0, x0 + width, y0 + w), tuple(gates), tuple(columns), pad,
                      (y0 - 600, y0 - 430))
