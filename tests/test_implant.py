"""The generator's own implant rule (nsd.5a / psd.5a, 0.125 um enclosure of diff), read from GDS
files this test writes with klayout.db."""
import random
from pathlib import Path

import klayout.db as db
import pytest

from hoglet.cli import layout as draw_all
from hoglet.kits import sky130
from hoglet.layout.rules import LayoutReadError, implant_faults, read_cell

ROOT = Path(__file__).resolve().parent.parent
DIFF = (0, 0, 1000, 500)   # nm


def write_gds(path: Path, enclosure_nm: tuple[int, int, int, int] | None, implant: str = "nsdm") -> Path:
    """One cell "t": a diff box, and an implant box larger by (left, bottom, right, top) nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    diff = sky130.LAYERS["diff"]
    cell.shapes(layout.layer(diff.layer, diff.datatype)).insert(db.Box(*DIFF))
    if enclosure_nm is not None:
        l, b, r, t = enclosure_nm
        x0, y0, x1, y1 = DIFF
        imp = sky130.LAYERS[implant]
        cell.shapes(layout.layer(imp.layer, imp.datatype)).insert(db.Box(x0 - l, y0 - b, x1 + r, y1 + t))
    layout.write(str(path))
    return path


def faults_of(path: Path) -> list[str]:
    layout, cell = read_cell(path, "t")
    return implant_faults(layout, cell, sky130)


def test_enclosure_of_exactly_the_rule_passes(tmp_path):
    assert faults_of(write_gds(tmp_path / "t.gds", (125, 125, 125, 125))) == []


def test_psdm_enclosure_of_exactly_the_rule_passes(tmp_path):
    assert faults_of(write_gds(tmp_path / "t.gds", (125, 125, 125, 125), "psdm")) == []


def test_enclosure_below_the_rule_fails(tmp_path):
    assert faults_of(write_gds(tmp_path / "t.gds", (120, 120, 120, 120))) != []


@pytest.mark.parametrize("side", range(4), ids=["left", "bottom", "right", "top"])
def test_enclosure_short_on_one_side_fails(tmp_path, side):
    enclosure = [125, 125, 125, 125]
    enclosure[side] = 120
    assert faults_of(write_gds(tmp_path / "t.gds", tuple(enclosure))) != []


def test_diff_without_implant_fails(tmp_path):
    assert faults_of(write_gds(tmp_path / "t.gds", None)) != []


def test_garbled_gds_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(LayoutReadError):
        read_cell(path, "t")


def test_gds_without_the_cell_is_refused(tmp_path):
    path = write_gds(tmp_path / "t.gds", (125, 125, 125, 125))
    with pytest.raises(LayoutReadError):
        read_cell(path, "cp_psrc")


def test_drawn_cells_have_no_implant_faults(tmp_path):
    written = draw_all("sky130", ROOT / "designs/sky130/sizing.json", tmp_path)
    for name in ("cp_psrc", "cp_nsrc", "chargepump"):
        gds = tmp_path / f"{name}.gds"
        assert gds in written
        layout, cell = read_cell(gds, name)
        assert implant_faults(layout, cell, sky130) == [], name
