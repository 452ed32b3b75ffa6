"""The LEF abstract: one pin per port on the met4 rectangle under its label, obstructions over every
metal but the pins' band, and a drawing whose ports are not the block's refused."""
import pytest

from hoglet.kits import layout_rules
from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.lef import PORTS, lef_text

TOP = 0
WIDTH, HEIGHT = 20000, 10000


def block(ports=tuple(p.name for p in PORTS), extra_met4=None) -> Drawing:
    d = Drawing.new("chargepump", layout_rules("sky130"))
    d.rect("met1", 0, -HEIGHT, WIDTH, -HEIGHT + 500)
    d.rect("met4", 0, -HEIGHT, 400, -2000)
    for k, name in enumerate(ports):
        x = 1000 + 2000 * k
        d.rect("met4", x, -3000, x + 400, TOP)
        d.rect("met4_pin", x, TOP - 1000, x + 400, TOP)
        d.label("met4_label", name, x + 200, TOP - 500)
    if extra_met4:
        d.rect("met4", *extra_met4)
    return d


def text(d: Drawing) -> str:
    return lef_text(d.layout, d.cell, d.layers, "hoglet layout --test")


def test_each_port_is_a_pin_on_its_rectangle():
    t = text(block())
    assert t.count("  PIN ") == 6 and "CLASS BLOCK ;" in t and "SIZE 20.000 BY 10.000 ;" in t
    assert "ORIGIN 0.000 10.000 ;" in t
    vdd = t[t.index("PIN VDD"):t.index("END VDD")]
    assert "USE POWER ;" in vdd and "RECT 1.000 -1.000 1.400 0.000 ;" in vdd
    assert "DIRECTION OUTPUT ;" in t[t.index("PIN OUT"):t.index("END OUT")]


def test_obstructions_cover_every_metal_but_the_pins_band():
    t = text(block())
    obs = t[t.index("  OBS"):]
    assert "LAYER met1 ;\n      RECT 0.000 -10.000 20.000 0.000 ;" in obs
    assert "LAYER met4 ;\n      RECT 0.000 -10.000 20.000 -1.000 ;" in obs
    assert "LAYER met2" not in obs and "LAYER li1" not in obs


def test_met4_in_the_band_beside_the_pins_is_obstructed():
    t = text(block(extra_met4=(15000, -800, 15400, 0)))
    assert "RECT 15.000 -0.800 15.400 0.000 ;" in t[t.index("  OBS"):]


@pytest.mark.parametrize("ports, says", [(("VDD", "VSS", "IBIAS", "UP", "DN"), "missing ['OUT']"),
                                         (("VDD", "VSS", "IBIAS", "UP", "DN", "OUT", "SPARE"), "SPARE")])
def test_ports_other_than_the_blocks_are_refused(ports, says):
    with pytest.raises(DrawError, match=says.replace("[", r"\[").replace("]", r"\]")):
        text(block(ports))


def test_a_label_off_its_pin_is_refused():
    d = block()
    d.label("met4_label", "OUT", 19000, -5000)
    with pytest.raises(DrawError, match="0 met4 pins"):
        text(d)
