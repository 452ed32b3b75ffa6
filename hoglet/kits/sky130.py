"""SKY130 (sky130A): layers and the design rules the layout generator draws to.

Rule names and values are those of the SkyWater SKY130 PDK documentation, "Periphery Rules"
(sections difftap, poly, licon, li, ct, m1, via, m2, nwell, npc, nsd/psd). Where the generator
draws wider than the rule, the margin is its own and named as such below. Facts seen on this
machine that the decks do not hold (nsdm/psdm enclosure of diff) are held by the generator's own
check, hoglet.layout.rules.
"""
from __future__ import annotations

from dataclasses import dataclass

NAME = "sky130"
DOC = "SkyWater SKY130 PDK documentation, Periphery Rules"
DEVICE = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
VDD_V = 1.8


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


@dataclass(frozen=True)
class Rule:
    name: str        # the rule's name in the rule document
    value_um: float
    what: str
    section: str     # section of the Periphery Rules


LAYERS: dict[str, Layer] = {l.name: l for l in (
    Layer("nwell", 64, 20),
    Layer("diff", 65, 20),
    Layer("tap", 65, 44),
    Layer("poly", 66, 20),
    Layer("licon", 66, 44),
    Layer("npc", 95, 20),
    Layer("nsdm", 93, 44),
    Layer("psdm", 94, 20),
    Layer("li", 67, 20),
    Layer("li_label", 67, 5),
    Layer("mcon", 67, 44),
    Layer("met1", 68, 20),
    Layer("met1_pin", 68, 16),
    Layer("met1_label", 68, 5),
    Layer("via", 68, 44),
    Layer("met2", 69, 20),
    Layer("met2_pin", 69, 16),
    Layer("met2_label", 69, 5),
    Layer("via2", 69, 44),
    Layer("met3", 70, 20),
    Layer("met3_pin", 70, 16),
    Layer("met3_label", 70, 5),
    Layer("via3", 70, 44),
    Layer("met4", 71, 20),
    Layer("met4_pin", 71, 16),
    Layer("met4_label", 71, 5),
)}

RULES: dict[str, Rule] = {r.name: r for r in (
    Rule("difftap.1", 0.15, "width of diff or tap", "difftap"),
    Rule("difftap.2", 0.42, "width of diff that forms a transistor", "difftap"),
    Rule("difftap.3", 0.27, "spacing of diff or tap to diff or tap", "difftap"),
    Rule("difftap.8", 0.18, "n-well enclosure of p+ diff", "difftap"),
    Rule("difftap.10", 0.18, "n-well enclosure of n+ tap", "difftap"),
    Rule("poly.1a", 0.15, "poly width (gate length)", "poly"),
    Rule("poly.2", 0.21, "poly spacing", "poly"),
    Rule("poly.4", 0.075, "spacing of poly on field to diff", "poly"),
    Rule("poly.7", 0.25, "diff extension beyond the gate (source and drain)", "poly"),
    Rule("poly.8", 0.13, "poly extension beyond diff (endcap)", "poly"),
    Rule("licon.1", 0.17, "licon width and length", "licon"),
    Rule("licon.2", 0.17, "licon spacing", "licon"),
    Rule("licon.5c", 0.06, "diff enclosure of licon in one direction", "licon"),
    Rule("licon.7", 0.12, "tap enclosure of licon in one direction", "licon"),
    Rule("licon.8a", 0.08, "poly enclosure of poly licon in one direction", "licon"),
    Rule("licon.11", 0.055, "spacing of licon on diff to gate", "licon"),
    Rule("licon.14", 0.19, "spacing of poly licon to diff", "licon"),
    Rule("licon.15", 0.10, "npc enclosure of poly licon", "licon"),
    Rule("npc.1", 0.27, "npc width", "npc"),
    Rule("npc.4", 0.09, "spacing of npc to gate", "npc"),
    Rule("li.1", 0.17, "li width", "li"),
    Rule("li.3", 0.17, "li spacing", "li"),
    Rule("li.5", 0.08, "li enclosure of licon", "li"),
    Rule("ct.1", 0.17, "mcon width and length", "ct"),
    Rule("ct.2", 0.19, "mcon spacing", "ct"),
    Rule("m1.1", 0.14, "met1 width", "m1"),
    Rule("m1.2", 0.14, "met1 spacing", "m1"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon", "m1"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon on two adjacent edges", "m1"),
    Rule("m1.6", 0.083, "met1 area, um2", "m1"),
    Rule("via.1a", 0.15, "via width and length", "via"),
    Rule("via.2", 0.17, "via spacing", "via"),
    Rule("via.4a", 0.055, "met1 enclosure of via", "via"),
    Rule("via.5a", 0.085, "met1 enclosure of via on two adjacent edges", "via"),
    Rule("m2.1", 0.14, "met2 width", "m2"),
    Rule("m2.2", 0.14, "met2 spacing", "m2"),
    Rule("m2.4", 0.055, "met2 enclosure of via", "m2"),
    Rule("m2.5", 0.085, "met2 enclosure of via on two adjacent edges", "m2"),
    Rule("via2.1a", 0.20, "via2 width and length", "via2"),
    Rule("via2.2", 0.20, "via2 spacing", "via2"),
    Rule("via2.4a", 0.085, "met2 enclosure of via2 on two adjacent edges", "via2"),
    Rule("m3.1", 0.30, "met3 width", "m3"),
    Rule("m3.2", 0.30, "met3 spacing", "m3"),
    Rule("m3.4", 0.065, "met3 enclosure of via2", "m3"),
    Rule("via3.1", 0.20, "via3 width and length", "via3"),
    Rule("via3.2", 0.20, "via3 spacing", "via3"),
    Rule("via3.5", 0.09, "met3 enclosure of via3 on two adjacent edges", "via3"),
    Rule("m4.1", 0.30, "met4 width", "m4"),
    Rule("m4.2", 0.30, "met4 spacing", "m4"),
    Rule("m4.3", 0.065, "met4 enclosure of via3", "m4"),
    Rule("nwell.1", 0.84, "n-well width", "nwell"),
    Rule("nwell.2a", 1.27, "n-well spacing", "nwell"),
    Rule("nsd.5a", 0.125, "nsdm (psdm: psd.5a) enclosure of diff or tap", "nsd/psd"),
)}

# Drawing choices of the generator (own margins over the rules above; kit-notes on this machine).
SD_EXT_UM = 0.29        # licon.5c 0.06 + licon.1 0.17 + 0.06 to the gate (licon.11 0.055, on grid)
GATE_BAR_GAP_UM = 0.30  # diff edge to the poly bar that joins a unit's fingers (poly.4 0.075)
GATE_BAR_H_UM = 0.33    # bar height: licon.1 0.17 + 2 x licon.8a 0.08
RING_TAP_UM = 0.41      # guard-ring tap width: licon.1 + 2 x licon.7
RING_GAP_UM = 0.40      # device diff to guard-ring tap (difftap.3 0.27, implants 0.125 each)
RING_METAL_UM = 0.33    # li and met1 on the ring
BUS_UM = 0.30           # met1 bus width
STRAP_UM = 0.40         # met2 strap width (via.1a 0.15 + 2 x m2.5 0.085 = 0.32 at least)
# Latch-up: Magic's SKY130 rules LU.2 / LU.3 ask every n-diff (p-diff) to lie within 15 um of a
# p-tap (n-tap). The generator keeps taps at most 24 um apart across an array, so no diffusion is
# more than 12 um from one.
TAP_SPAN_UM = 24.0


def rule(name: str) -> float:
    return RULES[name].value_um
