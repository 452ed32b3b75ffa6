"""The guard-ring check on a drawn GDS: every PMOS gate inside one closed n-tap ring tied to VDD,
every NMOS gate inside one closed p-tap ring tied to VSS, read from the layers alone."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from hoglet.kits import KitError, layout_rules
from hoglet.layout.ring import ring_breaks

RAILS = {"n": "VDD", "p": "VSS"}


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


def check(path: Path, kit) -> list[str]:
    """What is wrong with the guard rings of the GDS at path; empty when every gate is ringed."""
    layout, top = _read(path)

    def region(name: str) -> db.Region:
        lay = kit.LAYERS[name]
        return db.Region(top.begin_shapes_rec(layout.layer(lay.layer, lay.datatype))).merged()

    gates = region("diff") & region("poly")
    nwell = region("nwell")
    found = []
    for tap, devs, word in (("n", gates & nwell, "PMOS"), ("p", gates - nwell, "NMOS")):
        if devs.is_empty():
            continue
        implant, other = ("nsdm", "psdm") if tap == "n" else ("psdm", "nsdm")
        taps = region("tap") & region(implant)
        breaks = ring_breaks(taps, devs)
        if breaks:
            wrong = ring_breaks(region("tap") & region(other), devs)
            if not wrong:
                found.append(f"{word} gates: the closed ring round them is a {'p' if tap == 'n' else 'n'}-tap, not an {tap}-tap")
            else:
                found.append(f"{word} gates: {breaks[0]}")
            continue
        net = _ring_net(layout, top, kit, taps)
        if net != RAILS[tap]:
            found.append(f"{word} gates: the {tap}-tap ring is on {net or 'no labelled net'}, not {RAILS[tap]}")
    if gates.is_empty():
        found.append("no transistor in the layout")
    return found


def _ring_net(layout: db.Layout, top: db.Cell, kit, taps: db.Region) -> str:
    """The labelled net of the closed tap ring: tap, licon, li, mcon and met1 joined, met1 labels
    naming the nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("tap", "licon", "li", "mcon", "met1"):
        lay = kit.LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(lay.layer, lay.datatype), name)
    lab = kit.LAYERS["met1_label"]
    labels = l2n.make_text_layer(layout.layer(lab.layer, lab.datatype), "met1_label")
    for a, b in (("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        l2n.connect(layers[a], layers[b])
    for name in layers:
        l2n.connect(layers[name])
    l2n.connect(layers["met1"], labels)
    l2n.extract_netlist()
    ring = [p for p in taps.each() if p.holes() > 0][0]
    pt = ring.bbox().p1 + db.Vector(1, 1)
    for x in range(ring.bbox().left, ring.bbox().right, 10):
        probe = db.Point(x, ring.bbox().bottom + 1)
        if ring.inside(probe):
            pt = probe
            break
    net = l2n.probe_net(layers["tap"], db.DPoint(pt.x * layout.dbu, pt.y * layout.dbu))
    return net.name if net is not None and net.name else ""


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.layout.guard_ring")
    a.add_argument("--kit", required=True)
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
            found = check(path, kit)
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
