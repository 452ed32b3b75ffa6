"""The layout picture: a drawn cell gives a PNG of the asked width; a missing GDS fails."""
import pytest

from hoglet.design import Mos, Matched
from hoglet.kits import layout_rules
from hoglet.layout.matched import draw_matched
from hoglet.layout.plot import plot


def test_plot_of_a_small_array(tmp_path):
    a = Mos(name="MA", kind="nmos", d="DA", g="G", s="SA", b="VSS", w_um=4, l_um=1, nf=4)
    b = Mos(name="MB", kind="nmos", d="DB", g="G", s="SB", b="VSS", w_um=4, l_um=1, nf=4)
    m = Matched("t", (a, b), ("VSS", "G", "SA", "DA", "SB", "DB"), 1, "")
    d, _ = draw_matched(layout_rules("sky130"), m)
    d.write(str(tmp_path / "t.gds"))
    w, h = plot(tmp_path / "t.gds", tmp_path / "t.png", 300)
    assert w == 300 and h > 0
    assert (tmp_path / "t.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="no GDS"):
        plot(tmp_path / "none.gds", tmp_path / "t.png", 300)
