"""Guard rings: ring_breaks finds a closed tap ring round the devices, and a gap, a missing ring,
a device outside it or a second ring."""
import klayout.db as db
import pytest

from hoglet.kits import sky130
from hoglet.layout.draw import Drawing
from hoglet.layout.ring import draw_ring, draw_tap_strip, ring_breaks

INNER = (0, 0, 10000, 8000)            # nm
DEVICE = db.Region(db.Box(1000, 1000, 9000, 7000))


def ring(inner=INNER):
    d = Drawing.new("t", sky130)
    r = draw_ring(d, sky130, inner, "n")
    return d, r


def test_drawn_ring_is_closed():
    d, _ = ring()
    assert ring_breaks(d.merged("tap"), DEVICE) == []


@pytest.mark.parametrize("cut", [
    (4900, -1000, 5100, 500),           # bottom
    (4900, 7500, 5100, 9000),           # top
    (-1000, 3900, 500, 4100),           # left
    (9500, 3900, 11000, 4100),          # right
], ids=["bottom", "top", "left", "right"])
def test_ring_with_a_gap_fails(cut):
    d, _ = ring()
    tap = d.merged("tap") - db.Region(db.Box(*cut))
    breaks = ring_breaks(tap, DEVICE)
    assert breaks and "gap" in breaks[0]


def test_no_tap_fails():
    assert ring_breaks(db.Region(), DEVICE) == ["no tap shape"]


def test_device_partly_outside_the_ring_fails():
    d, _ = ring()
    breaks = ring_breaks(d.merged("tap"), db.Region(db.Box(8000, 1000, 12000, 7000)))
    assert breaks and "outside" in breaks[0]


def test_tap_strip_inside_the_ring_is_allowed():
    d, r = ring()
    draw_tap_strip(d, sky130, INNER[0] + 400, INNER[2] - 400, 3800, "n", r.metal[0], r.metal[2])
    tap = d.merged("tap")
    assert tap.count() == 2
    assert ring_breaks(tap, db.Region(db.Box(1000, 1000, 9000, 3000))) == []


def test_two_separate_rings_fail():
    d, _ = ring()
    draw_ring(d, sky130, (20000, 0, 30000, 8000), "n")
    breaks = ring_breaks(d.merged("tap"), DEVICE)
    assert breaks and "2 closed" in breaks[0]
