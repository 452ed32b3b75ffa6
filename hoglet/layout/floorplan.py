"""The block's floorplan: which cells share a row, how high each row is, and how the capacitors'
fingers spread over the filler cells so that every row runs to one width. Every template and
choice of array rows is measured from the cells' outlines alone (hoglet.layout.cells), without
drawing a shape; the least areas are then drawn and wired (hoglet.layout.pump).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from hoglet.layout import route
from hoglet.layout.array import PatternError
from hoglet.layout.cells import (ARRAY_NAMES, CELL_GAP_NM, FILLS, GROUPS, Box, Cells, Chunk, arrange, array_choices, arrays,
                                 local_nets, most_fingers, plan_fill, plan_width_nm, row_height, row_width_nm,
                                 segments)
from hoglet.layout.device import (COLUMN_GAP_NM, LANE_CLEAR_NM, UNIT_GAP_NM, CellPlan, Column, Part,
                                  column_height_nm, column_width_nm)
from hoglet.layout.draw import DrawError
from hoglet.pump import PORTS

FREE_HEIGHT_NM = tuple(range(6000, 22001, 1000))
WIDTH_STEP_NM = 500

# Rows top down, cells left to right. The logic's PMOS row stands over its NMOS row, gate over gate;
# each source array keeps its node's cascodes and switches (side_p, side_n) in a row beside or over it.
TEMPLATES = (
    (("kick_up", "kick_dn", "logic_p", "side_p", "fill_p"), ("logic_n", "side_n", "fill_n"),
     ("cp_psrc", "bias_p", "fill_p"), ("cp_nsrc", "bias_n", "fill_n")),
    (("kick_up", "kick_dn", "logic_p", "bias_p", "fill_p"), ("logic_n", "bias_n", "fill_n"),
     ("side_p", "cp_psrc", "fill_p"), ("side_n", "cp_nsrc", "fill_n")),
    (("cp_psrc", "side_p", "fill_p"), ("cp_nsrc", "side_n", "fill_n"),
     ("logic_p", "bias_p", "fill_p", "kick_up", "kick_dn"), ("logic_n", "bias_n", "fill_n")),
    (("kick_up", "kick_dn", "logic_p", "side_p", "fill_p"), ("logic_n", "side_n", "fill_n"),
     ("cp_psrc", "fill_p"), ("cp_nsrc", "fill_n"), ("bias_p", "fill_p", "bias_n", "fill_n")),
)


@dataclass(frozen=True)
class Floorplan:
    template: tuple[tuple[str, ...], ...]
    array_rows: tuple[tuple[str, int], ...]
    heights: tuple[int, ...]                                     # each row's inner height, nm
    fills: tuple[tuple[int, str, tuple[Chunk, ...]], ...] = ()   # row, filler, its capacitors' fingers

    def row_fills(self, r: int) -> dict[str, tuple[Chunk, ...]]:
        return {f: c for rr, f, c in self.fills if rr == r}


def allocate(cells: Cells, template: tuple[tuple[str, ...], ...], heights: tuple[int, ...],
             base: list[int], width_nm: int) -> tuple[tuple[int, str, tuple[Chunk, ...]], ...] | None:
    """The capacitors' fingers over the fillers, row by row, each filler as full as the width
    allows; a capacitor whose unit stands higher than a row goes on to a later row where it stands.
    None when they do not all fit."""
    kit = cells.kit
    ring = plan_width_nm(kit, CellPlan("", "pmos", "", ()))
    out = []
    for fill, group in FILLS.items():
        left = [(d, cells.by_name[d].nf) for d in group.devices]
        for r, names in enumerate(template):
            if fill not in names or not left:
                continue
            k = names.index(fill)
            shares = k > 0 and names[k - 1] in GROUPS and GROUPS[names[k - 1]].well == group.well
            room = width_nm - base[r] - (COLUMN_GAP_NM if shares else ring + (CELL_GAP_NM if base[r] else 0))
            chunks: list[Chunk] = []
            while left and room > 0:
                dev, nf = left[0]
                tall = column_height_nm(kit, Column((Part(cells.by_name[dev], (1,)),))) + 2 * LANE_CLEAR_NM
                if tall > heights[r] and any(fill in later and tall <= h
                                             for later, h in zip(template[r + 1:], heights[r + 1:])):
                    break
                fit = most_fingers(kit, cells.by_name[dev], nf, heights[r], room)
                if not fit:
                    break
                chunks.append((dev, fit))
                plan = plan_fill(kit, fill, ((dev, fit),), cells.by_name, heights[r])
                room -= column_width_nm(kit, plan.columns[0], "") + COLUMN_GAP_NM
                left[0] = (dev, nf - fit)
                if fit < nf:
                    break
                left.pop(0)
            if chunks:
                out.append((r, fill, tuple(chunks)))
        if left:
            return None
    return tuple(out)


def _stack_heights(cells: Cells) -> tuple[int, ...]:
    """Inner heights that hold one or two units of a capacitor exactly."""
    units = {column_height_nm(cells.kit, Column((Part(cells.by_name[d], (1,)),))) + UNIT_GAP_NM
             for f in FILLS.values() for d in f.devices}
    return tuple(sorted({k * u - UNIT_GAP_NM + 2 * LANE_CLEAR_NM for u in units for k in (1, 2, 3)
                         if k * u <= FREE_HEIGHT_NM[-1]}))


def floorplans(cells: Cells) -> list[tuple[int, Floorplan]]:
    """Every template and choice of array rows, each with the row heights and fillers of its least
    area and that area, least first. A row without an array takes the least height on the grid it
    draws at, or one of the next two heights that stand capacitor units exactly; the fillers take
    the least width that holds every capacitor."""
    out: dict[tuple, tuple[int, Floorplan]] = {}
    first_error: Exception | None = None
    stacks = _stack_heights(cells)
    for template in TEMPLATES:
        for array_rows in array_choices(cells):
            options = []
            try:
                for names in template:
                    fixed = row_height(cells, names, array_rows)
                    found = []
                    for h in (fixed,) if fixed else FREE_HEIGHT_NM:
                        try:
                            cells.boxes(names, array_rows, h)
                        except DrawError as e:
                            first_error = first_error or e
                            continue
                        found.append(h)
                        break
                    if not found:
                        raise DrawError(f"row {names} draws at no height")
                    if not fixed:
                        found += [h for h in stacks if h > found[0]][:2]
                    options.append(found)
            except (DrawError, PatternError) as e:
                first_error = first_error or e
                continue
            key = (template, tuple(sorted(array_rows.items())))
            for heights in itertools.product(*options):
                try:
                    plan = estimate(cells, template, array_rows, heights)
                except DrawError as e:
                    first_error = first_error or e
                    continue
                if plan is not None and (key not in out or plan[0] < out[key][0]):
                    out[key] = plan
    if not out:
        raise DrawError(f"floorplan: no template draws ({first_error})")
    return sorted(out.values(), key=lambda o: (o[0], TEMPLATES.index(o[1].template), o[1].array_rows))


def estimate(cells: Cells, template: tuple[tuple[str, ...], ...], array_rows: dict[str, int],
             heights: tuple[int, ...]) -> tuple[int, Floorplan] | None:
    """A plan's area from its cells' outlines and straps: the fillers as narrow as holds every
    capacitor, and each row raised until its band holds its tracks."""
    heights = tuple(heights)
    for _ in range(4):
        base = [row_width_nm([b for b, _, _ in cells.boxes(names, array_rows, h)]) for names, h in zip(template, heights)]
        lo, hi = max(base), 4 * max(base)
        if allocate(cells, template, heights, base, hi) is None:
            return None
        while hi - lo > WIDTH_STEP_NM:
            mid = (lo + hi) // 2
            if allocate(cells, template, heights, base, mid) is None:
                lo = mid
            else:
                hi = mid
        plan = Floorplan(template, tuple(sorted(array_rows.items())), heights,
                         allocate(cells, template, heights, base, hi))
        rows, used, width, height = plan_routes(cells, plan)
        try:
            route.plan(rows, PORTS)
            return width * height, plan
        except route.RoutingError as e:
            raised = list(heights)
            for r, need in zip(used, e.need):
                raised[r] = max(raised[r], route.band_height_nm(need) + 2 * route.STRAP_END_NM)
            heights = tuple(raised)
    return None


def best(cells: Cells) -> tuple[int, Floorplan]:
    """The floorplan of least area, and that area in nm2."""
    return floorplans(cells)[0]


def plan_boxes(cells: Cells, plan: Floorplan) -> list[Box]:
    """The plan's cells' outlines, row by row."""
    array_rows = dict(plan.array_rows)
    return [b for r, (names, h) in enumerate(zip(plan.template, plan.heights))
            for b, _, _ in cells.boxes(names, array_rows, h, plan.row_fills(r))]


def plan_routes(cells: Cells, plan: Floorplan) -> tuple[list[route.Row], list[int], int, int]:
    """The plan's rows as the router sees them, from the cells' outlines and straps; the template
    rows they stand for (a row of empty fillers has none); and the block's width and height."""
    array_rows = dict(plan.array_rows)
    local = local_nets([cells.joined(items, h) for r, (names, h) in enumerate(zip(plan.template, plan.heights))
                        for n, items in segments(names, plan.row_fills(r)) if n not in ARRAY_NAMES],
                       arrays(cells.kit, cells.devices, array_rows))
    rows = [cells.boxes(names, array_rows, h, plan.row_fills(r), local)
            for r, (names, h) in enumerate(zip(plan.template, plan.heights))]
    used = [r for r, row in enumerate(rows) if row]
    xs, bases, width, height = arrange([[b for b, _, _ in rows[r]] for r in used])
    return ([route.Row(f"row {k + 1}", tuple(p.moved(x, base) for (_, pins, _), x in zip(rows[r], row_xs) for p in pins))
             for k, (r, row_xs, base) in enumerate(zip(used, xs, bases))], used, width, height)


def plan_wiring(cells: Cells, plan: Floorplan) -> dict[str, float]:
    """Each net's wiring on the plan as drawn, fF (hoglet.layout.wiring)."""
    from hoglet.layout.wiring import wiring_ff
    rows, *_ = plan_routes(cells, plan)
    return wiring_ff(rows, route.plan(rows, PORTS))


def plan_record(plan: Floorplan) -> dict:
    """The plan as sizing.json keeps it, for `hoglet layout` to draw."""
    return {"template": [list(row) for row in plan.template],
            "array_rows": dict(plan.array_rows),
            "heights_nm": list(plan.heights),
            "fills": [[r, fill, [[dev, n] for dev, n in chunks]] for r, fill, chunks in plan.fills]}


def read_plan(body: object) -> Floorplan:
    """A plan from sizing.json; a garbled one stops naming what is wrong."""
    try:
        template = tuple(tuple(str(n) for n in row) for row in body["template"])
        array_rows = tuple(sorted((str(k), int(v)) for k, v in body["array_rows"].items()))
        heights = tuple(int(h) for h in body["heights_nm"])
        fills = tuple((int(r), str(f), tuple((str(d), int(n)) for d, n in chunks)) for r, f, chunks in body["fills"])
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise DrawError(f"floorplan record is garbled: {e!r}") from None
    if template not in TEMPLATES:
        raise DrawError(f"floorplan record: template {template} is not one of the generator's")
    if len(heights) != len(template) or min(heights, default=0) < 0:
        raise DrawError("floorplan record: a height a row is wanted")
    return Floorplan(template, array_rows, heights, fills)
