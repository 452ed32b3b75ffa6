"""The guard-ring check on a drawn GDS: every PMOS gate inside a closed n-tap ring tied to VDD,
every NMOS gate inside a closed p-tap ring tied to VSS, read from the layers alone. An n-well
deliberately on another net (a kick capacitor's) is named with --well-net; its ring must still be
closed, of n-tap, and on that net."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from hoglet.kits import KitError, layout_rules

RAILS = {"n": "VDD", "p": "VSS"}
STACK = ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELS = {"met1_label": "met1", "met2_label": "met2", "met3_label": "met3", "met4_label": "met4"}


class RingCheckError(RuntimeError):
    """A GDS the check cannot read."""


def _read(path: Path) -> tuple[db.Layout, db.Cell]:
    if not Path(path).is_file():
        raise RingCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RingCheckError(f"{path}: not readable as GDS ({err})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingCheckError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def _holes(rings: list[db.Polygon]) -> db.Region:
    out = db.Region()
    for ring in rings:
        for i in range(ring.holes()):
            out.insert(db.Polygon(list(ring.each_point_hole(i))))
    return out


def _where(region: db.Region) -> str:
    b = region.bbox()
    return f"({b.left / 1000:.2f}, {b.bottom / 1000:.2f}) um"


def check(path: Path, kit, well_nets: tuple[str, ...] = ()) -> list[str]:
    """What is wrong with the guard rings of the GDS at path; empty when every gate is ringed."""
    layout, top = _read(path)

    def region(name: str) -> db.Region:
        lay = kit.LAYERS[name]
        return db.Region(top.begin_shapes_rec(layout.layer(lay.layer, lay.datatype))).merged()

    gates = region("diff") & region("poly")
    if gates.is_empty():
        return ["no transistor in the layout"]
    nwell = region("nwell")
    rings = {}
    for tap, implant in (("n", "nsdm"), ("p", "psdm")):
        rings[tap] = [p for p in (region("tap") & region(implant)).merged().each() if p.holes() > 0]
    if region("tap").is_empty():
        return ["no tap shape"]
    found = []
    l2n = None
    for tap, devs, word in (("n", gates & nwell, "PMOS"), ("p", gates - nwell, "NMOS")):
        if devs.is_empty():
            continue
        other = "p" if tap == "n" else "n"
        outside = devs - _holes(rings[tap])
        if not outside.is_empty():
            wrong = outside & _holes(rings[other])
            if not wrong.is_empty():
                found.append(f"{word} gates near {_where(wrong)}: the closed ring round them is a "
                             f"{other}-tap, not an {tap}-tap")
            else:
                found.append(f"{word} gates near {_where(outside)}: in no closed {tap}-tap ring "
                             f"(a gap in the ring, or no ring)")
            continue
        allowed = {RAILS[tap], *(well_nets if tap == "n" else ())}
        for ring in rings[tap]:
            if (devs & _holes([ring])).is_empty():
                continue
            l2n = l2n or _extract(layout, top, kit)
            net = _net_at(l2n, layout, ring)
            if net not in allowed:
                found.append(f"{word} gates near {_where(db.Region(ring))}: the {tap}-tap ring is on "
                             f"{net or 'no labelled net'}, not {' or '.join(sorted(allowed))}")
    return found


def _extract(layout: db.Layout, top: db.Cell, kit) -> tuple[db.LayoutToNetlist, dict]:
    """Tap up to met4, joined through their cuts, named by the labels on met1 to met4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in STACK:
        lay = kit.LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(lay.layer, lay.datatype), name)
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(layers[a], layers[b])
    for name in STACK:
        l2n.connect(layers[name])
    for label, metal in LABELS.items():
        lay = kit.LAYERS[label]
        text = l2n.make_text_layer(layout.layer(lay.layer, lay.datatype), label)
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers


def _net_at(extracted, layout: db.Layout, ring: db.Polygon) -> str:
    """The labelled net of a closed tap ring, probed at a point on its tap."""
    l2n, layers = extracted
    box = ring.bbox()
    probe = None
    for x in range(box.left, box.right, 10):
        pt = db.Point(x, box.bottom + 1)
        if ring.inside(pt):
            probe = pt
            break
    if probe is None:
        return ""
    net = l2n.probe_net(layers["tap"], db.DPoint(probe.x * layout.dbu, probe.y * layout.dbu))
    return net.name if net is not None and net.name else ""


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.layout.guard_ring")
    a.add_argument("--kit", required=True)
    a.add_argument("--well-net", action="append", default=[], help="an n-well's net other than VDD")
    a.add_argument("gds", nargs="+", type=Path)
    args = a.parse_args(argv)
    try:
        kit = layout_rules(args.kit)
    except KitError as err:
        print(f"guard_ring: FAIL {err}", file=sys.stderr)
        return 1
    bad = 0
    for path in args.gds:
        try:
            found = check(path, kit, tuple(args.well_net))
        except RingCheckError as err:
            found = [str(err)]
        for f in found:
            print(f"guard_ring: FAIL {path}: {f}")
        if not found:
            print(f"guard_ring: pass {path}")
        bad += bool(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
