"""The block's floorplan and its wiring over the cells: neighbours' gaps by their wells, the rows'
tracks and verticals, the capacitors spread over the fillers, the floorplan record, and every
finger drawn once."""
import json
from pathlib import Path

import pytest

from hoglet.kits import sky130
from hoglet.layout import route
from hoglet.layout.cells import (CELL_GAP_NM, TAP_GAP_NM, WELL_GAP_NM, Box, Cells, arrange, gap_nm,
                                 row_width_nm)
from hoglet.layout.device import CellPlan, cell_box, draw_cell
from hoglet.layout.draw import DrawError
from hoglet.layout.floorplan import TEMPLATES, allocate, read_plan, plan_record
from hoglet.layout.matched import Pin
from hoglet.layout.pump import check_fingers, draw_block, routed
from hoglet.pump import devices, read_sizes

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/sky130/sizing.json"


def recorded():
    return read_plan(json.loads(SIZING.read_text())["area_um2"]["floorplan"])


@pytest.mark.parametrize("a, b, gap", [("", "", TAP_GAP_NM), ("", "VDD", WELL_GAP_NM), ("VDD", "", WELL_GAP_NM),
                                        ("VDD", "VDD", CELL_GAP_NM), ("VDD", "UPK", CELL_GAP_NM),
                                        ("UPK", "VDD", CELL_GAP_NM)])
def test_neighbours_stand_apart_by_their_wells(a, b, gap):
    assert gap_nm(a, b) == gap


def test_n_wells_keep_nwell_2a_and_p_taps_psd_1():
    assert CELL_GAP_NM >= round(1000 * 1.27)
    assert TAP_GAP_NM >= round(1000 * 0.38)


def test_rows_arrange_left_to_right_and_top_down():
    upper = [Box("a", 1000, 900, 100, "VDD"), Box("b", 2000, 500, 100, "UPK")]
    lower = [Box("c", 4000, 700, 200, "")]
    xs, bases, width, height = arrange([upper, lower])
    assert xs == [[0, 1000 + CELL_GAP_NM], [0]]
    assert bases[0] == -900
    # the rows overlap across, an n-well above a p-tap ring
    assert bases[1] == -900 - 100 - WELL_GAP_NM - 700
    assert width == row_width_nm(upper) == 3000 + CELL_GAP_NM
    assert height == 900 + 100 + WELL_GAP_NM + 700 + 200


def pins(*spans):
    return tuple(Pin(net, x0, x0 + 400, 0, 3000) for net, x0 in spans)


def test_a_band_of_exactly_the_tracks_routes_and_one_less_does_not():
    nets = [("N%d" % k, 0) for k in range(3)] + [("N%d" % k, 5000) for k in range(3)]
    height = route.band_height_nm(3) + 2 * route.STRAP_END_NM
    row = route.Row("r", tuple(Pin(n, x, x + 400, 0, height) for n, x in nets) + pins(("P", 9000)))
    assert route.plan([row], ("P",)).used == (3,)
    short = route.Row("r", tuple(Pin(p.net, p.x0, p.x1, 0, height - 5) for p in row.pins))
    with pytest.raises(route.RoutingError) as e:
        route.plan([short], ("P",))
    assert e.value.need == (3,)


def test_left_edge_packing_shares_a_track_only_past_the_spacing():
    gap = route.TRACK_SPACE_NM
    assert route.assign({"a": (0, 1000), "b": (1000 + gap, 2000)}) == {"a": 0, "b": 0}
    assert route.assign({"a": (0, 1000), "b": (1000 + gap - 5, 2000)}) == {"a": 0, "b": 1}
    assert route.assign({"b": (1000 + gap - 5, 2000), "a": (0, 1000)}) == {"a": 0, "b": 1}


def test_verticals_keep_their_pitch():
    rows = [route.Row("a", pins(("X", 1000), ("Y", 1000))), route.Row("b", pins(("X", 1000), ("Y", 1000)))]
    v = route.place_verticals(rows)
    assert abs(v["X"].x - v["Y"].x) >= route.VERTICAL_PITCH_NM
    assert route._near([1000], 1000 + route.VERTICAL_PITCH_NM - 5)
    assert not route._near([1000], 1000 + route.VERTICAL_PITCH_NM)


def test_a_port_without_a_strap_stops():
    with pytest.raises(DrawError, match="port OUT"):
        route.plan([route.Row("r", pins(("A", 0), ("A", 2000)))], ("OUT",))


def test_the_record_reads_back_and_a_garbled_one_stops():
    plan = recorded()
    assert read_plan(json.loads(json.dumps(plan_record(plan)))) == plan
    bad = plan_record(plan)
    bad["heights_nm"] = "tall"
    with pytest.raises(DrawError, match="garbled"):
        read_plan(bad)
    with pytest.raises(DrawError, match="garbled"):
        read_plan(None)
    other = plan_record(plan)
    other["template"] = [["cp_psrc"]]
    with pytest.raises(DrawError, match="template"):
        read_plan(other)


def test_the_fillers_hold_every_capacitor_from_a_least_width_and_not_a_step_below_it():
    cells = Cells(sky130, devices(read_sizes(SIZING)))
    plan = recorded()
    array_rows = dict(plan.array_rows)
    base = [row_width_nm([b for b, _, _ in cells.boxes(names, array_rows, h)]) for names, h in zip(plan.template, plan.heights)]
    width = next(w for w in range(0, 400000, 500) if allocate(cells, plan.template, plan.heights, base, w) is not None)
    assert allocate(cells, plan.template, plan.heights, base, width - 500) is None
    fills = allocate(cells, plan.template, plan.heights, base, width)
    held = {}
    for _, _, chunks in fills:
        for dev, n in chunks:
            held[dev] = held.get(dev, 0) + n
    assert held == {d: cells.by_name[d].nf for d in held} and len(held) == 8


def test_a_cell_is_drawn_within_its_outline():
    cells = Cells(sky130, devices(read_sizes(SIZING)))
    plan = recorded()
    for r, (names, h) in enumerate(zip(plan.template, plan.heights)):
        for c in cells.row(names, dict(plan.array_rows), h, plan.row_fills(r)):
            if c.plan is None:
                continue
            b = c.drawing.cell.bbox()
            assert (b.left, b.bottom, b.right, b.top) == cell_box(sky130, c.plan, h), c.name


def test_a_finger_drawn_twice_or_left_out_stops():
    devs = devices(read_sizes(SIZING))
    r = routed(Cells(sky130, devs), recorded())
    check_fingers(sky130, devs, r.rows)
    with pytest.raises(DrawError, match="fingers drawn"):
        check_fingers(sky130, devs, r.rows[:-1])
    with pytest.raises(DrawError, match="fingers drawn"):
        check_fingers(sky130, devs, r.rows + r.rows[-1:])


def test_every_template_places_every_device_once():
    from hoglet.layout.pump import check_placed
    devs = devices(read_sizes(SIZING))
    for template in TEMPLATES:
        check_placed(sky130, devs, template)
    with pytest.raises(DrawError, match="not placed"):
        check_placed(sky130, devs, TEMPLATES[0][:-1])


def test_the_block_is_one_flat_cell_with_its_ports_on_met4_at_the_top():
    top, report = draw_block(sky130, devices(read_sizes(SIZING)), recorded())
    layout = top.layout
    label = layout.layer(*[(l.layer, l.datatype) for n, l in sky130.LAYERS.items() if n == "met4_label"][0])
    names = {s.text_string for s in top.cell.shapes(label).each() if s.is_text()}
    assert names == {"VDD", "VSS", "IBIAS", "UP", "DN", "OUT"}
    box = top.cell.bbox()
    for s in top.cell.shapes(label).each():
        assert box.top - s.text_pos.y <= route.PIN_NM
    assert not list(top.cell.each_child_cell())


def test_a_cell_of_no_kind_or_no_columns_stops():
    with pytest.raises(DrawError, match="neither"):
        draw_cell(sky130, CellPlan("x", "cmos", "VDD", ()))
    with pytest.raises(DrawError, match="no columns"):
        draw_cell(sky130, CellPlan("x", "nmos", "VSS", ()))
