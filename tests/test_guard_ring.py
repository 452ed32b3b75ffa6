"""The guard-ring check on drawn GDS: the block and its source arrays pass; a gap on each side, a
missing ring, a ring of the wrong tap, a ring on the wrong rail, a kick well not named and a
missing or garbled file fail."""
from pathlib import Path

import klayout.db as db
import pytest

from hoglet.cli import layout as draw_all
from hoglet.kits import sky130
from hoglet.layout.guard_ring import RingCheckError, check, main

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("cells")
    draw_all("sky130", ROOT / "designs" / "sky130" / "sizing.json", out)
    return out


def read(src: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(src))
    return layout, layout.top_cells()[0]


def edit(src: Path, dst: Path, layer: str, change) -> Path:
    """A copy of the GDS with one layer's shapes replaced by change(region)."""
    layout, top = read(src)
    lay = sky130.LAYERS[layer]
    li = layout.layer(lay.layer, lay.datatype)
    new = db.Region()
    new.insert(change(db.Region(top.begin_shapes_rec(li))))   # copied before the layer is cleared
    layout.clear_layer(li)
    top.shapes(li).insert(new)
    layout.write(str(dst))
    return dst


WELLS = ("UPK", "DNK")


@pytest.mark.parametrize("cell", ["cp_psrc", "cp_nsrc", "chargepump"])
def test_drawn_cells_pass(drawn, cell):
    assert check(drawn / f"{cell}.gds", sky130, WELLS) == []


def test_a_kick_well_not_named_fails(drawn):
    found = check(drawn / "chargepump.gds", sky130, ("UPK",))
    assert len(found) == 1 and "on DNK, not" in found[0]


def test_a_gap_in_one_ring_of_the_block_fails(drawn, tmp_path):
    src = drawn / "chargepump.gds"
    layout, top = read(src)
    tap = sky130.LAYERS["tap"]
    rings = [p for p in db.Region(top.begin_shapes_rec(layout.layer(tap.layer, tap.datatype))).merged().each()
             if p.holes()]
    b = rings[len(rings) // 2].bbox()
    cut = db.Box(b.left - 10, b.center().y - 100, b.left + 600, b.center().y + 100)
    bad = edit(src, tmp_path / "gap.gds", "tap", lambda r: r - db.Region(cut))
    found = check(bad, sky130, WELLS)
    assert len(found) == 1 and "gap" in found[0]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_a_gap_on_each_side_fails(drawn, tmp_path, side):
    src = drawn / "cp_psrc.gds"
    layout, top = read(src)
    tap = sky130.LAYERS["tap"]
    b = db.Region(top.begin_shapes_rec(layout.layer(tap.layer, tap.datatype))).bbox()
    cx, cy = b.center().x, b.center().y
    cut = {"bottom": db.Box(cx - 100, b.bottom - 10, cx + 100, b.bottom + 2000),
           "top": db.Box(cx - 100, b.top - 2000, cx + 100, b.top + 10),
           "left": db.Box(b.left - 10, cy - 100, b.left + 2000, cy + 100),
           "right": db.Box(b.right - 2000, cy - 100, b.right + 10, cy + 100)}[side]
    bad = edit(src, tmp_path / "gap.gds", "tap", lambda r: r - db.Region(cut))
    found = check(bad, sky130)
    assert found and "gap" in found[0]


def test_a_missing_ring_fails(drawn, tmp_path):
    bad = edit(drawn / "cp_nsrc.gds", tmp_path / "none.gds", "tap", lambda r: db.Region())
    found = check(bad, sky130)
    assert found and "no tap shape" in found[0]


def test_a_ring_of_the_wrong_tap_fails(drawn, tmp_path):
    src = drawn / "cp_psrc.gds"
    layout, top = read(src)
    n, p = (layout.layer(sky130.LAYERS[k].layer, sky130.LAYERS[k].datatype) for k in ("nsdm", "psdm"))
    implant = db.Region()
    implant.insert(db.Region(top.begin_shapes_rec(n)))
    layout.clear_layer(n)
    top.shapes(p).insert(implant)
    layout.write(str(tmp_path / "wrong.gds"))
    found = check(tmp_path / "wrong.gds", sky130)
    assert found and "p-tap, not an n-tap" in found[0]


def test_a_ring_on_the_wrong_rail_fails(drawn, tmp_path):
    src = drawn / "cp_nsrc.gds"
    layout, top = read(src)
    lab = sky130.LAYERS["met1_label"]
    li = layout.layer(lab.layer, lab.datatype)
    texts = [(s.text.string, s.text.trans) for s in top.shapes(li).each() if s.is_text()]
    assert ("VSS" in [t for t, _ in texts])
    layout.clear_layer(li)
    for t, tr in texts:
        top.shapes(li).insert(db.Text("VDD" if t == "VSS" else t, tr))
    layout.write(str(tmp_path / "rail.gds"))
    found = check(tmp_path / "rail.gds", sky130)
    assert found and "not VSS" in found[0]


def test_a_missing_or_garbled_file_fails(tmp_path, capsys):
    with pytest.raises(RingCheckError):
        check(tmp_path / "none.gds", sky130)
    (tmp_path / "bad.gds").write_bytes(b"not a gds file")
    with pytest.raises(RingCheckError):
        check(tmp_path / "bad.gds", sky130)
    assert main(["--kit", "sky130", str(tmp_path / "none.gds")]) == 1
    assert main(["--kit", "sky130", str(tmp_path / "bad.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_a_kit_not_on_the_machine_fails(tmp_path):
    assert main(["--kit", "nokit", str(tmp_path / "x.gds")]) == 1
