"""Wiring capacitance of each net of the drawn block, from the generator's own routes: the met2
straps the net's cells bring out, its met3 tracks and its met4 verticals, at a capacitance per um
of each, plus a little for the net's vias and cell wiring. The coefficients were fitted to Magic's
extraction of the block of 7fbae18 (doc/layout.md, Wiring); on the compact block's extraction the
turn-on nets agree within 32 %. `python -m hoglet.layout.wiring` holds an estimate against an
extracted netlist.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from hoglet.layout.route import TOP, Routing, Row

FF_PER_UM = {"met2": 0.19, "met3": 0.42, "met4": 0.66}
FF_A_NET = 0.4
RAILS = ("VDD", "VSS")
# the nets whose wiring sets the turn-on's timing and kicks
TURN_ON = ("UPB", "UPX1", "UPX", "UPS1", "SPG", "UPK", "PCUB", "DNB", "DNX1", "DND", "DNS1", "DNS2", "SNG",
           "DNK", "PCD", "GPC", "GNC", "A", "B", "PS", "NS")


def lengths_um(rows: list[Row], routing: Routing) -> dict[str, dict[str, float]]:
    """Each net's wire by layer, um."""
    out: dict[str, dict[str, float]] = {}

    def add(net: str, layer: str, nm: int) -> None:
        out.setdefault(net, {"met2": 0.0, "met3": 0.0, "met4": 0.0})[layer] += nm / 1000

    for row in rows:
        for p in row.pins:
            add(p.net, "met2", p.y1 - p.y0)
    by = {(t.net, t.row): t for t in routing.tracks}
    for t in routing.tracks:
        add(t.net, "met3", t.x1 - t.x0)
    top = max((p.y1 for row in rows for p in row.pins), default=0)
    for v in routing.verticals:
        ys = [by[(v.net, r)].y for r in v.rows if r != TOP]
        add(v.net, "met4", (top if TOP in v.rows else max(ys)) - min(ys))
    return out


def wiring_ff(rows: list[Row], routing: Routing) -> dict[str, float]:
    """Each net's wiring capacitance, fF; the rails left out."""
    return {net: round(FF_A_NET + sum(FF_PER_UM[layer] * um for layer, um in by_layer.items()), 1)
            for net, by_layer in sorted(lengths_um(rows, routing).items()) if net not in RAILS}


class WiringError(ValueError):
    """An extracted netlist the check cannot read."""


def extracted_ff(path: Path) -> dict[str, float]:
    """Each net's capacitance in an extracted netlist (C lines; a coupling counts on both nets), fF."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise WiringError(f"{path}: {e}") from None
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}
    out: dict[str, float] = {}
    for line in text.splitlines():
        if not line.startswith(("C", "c")):
            continue
        fields = line.split()
        m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", fields[3]) if len(fields) >= 4 else None
        unit = m.group(2).lower()[:1] if m else None
        if m is None or unit not in scale:
            raise WiringError(f"{path}: unparsed capacitor line: {line}")
        for net in fields[1:3]:
            out[net.upper()] = out.get(net.upper(), 0.0) + float(m.group(1)) * scale[unit]
    if not out:
        raise WiringError(f"{path}: no capacitor in the netlist")
    return out


def compare(estimate: dict[str, float], extracted: dict[str, float], nets: tuple[str, ...],
            each: float, total: float) -> list[str]:
    """Where the estimate misses the extraction: a net by more than `each` of its extracted value,
    or the nets' sum by more than `total`; a net missing from either side fails."""
    faults = []
    for net in nets:
        if net not in estimate or net not in extracted:
            faults.append(f"{net}: not in the {'estimate' if net not in estimate else 'extraction'}")
            continue
        if abs(estimate[net] - extracted[net]) > each * extracted[net]:
            faults.append(f"{net}: estimated {estimate[net]:.1f} fF against {extracted[net]:.1f} fF extracted")
    a = sum(estimate.get(n, 0.0) for n in nets)
    b = sum(extracted.get(n, 0.0) for n in nets)
    if abs(a - b) > total * b:
        faults.append(f"the turn-on nets together: estimated {a:.1f} fF against {b:.1f} fF extracted")
    return faults


EACH = 0.4      # a net within 40 % of its extracted value: a factor of 2 either way fails
TOTAL = 0.25    # the turn-on nets together within a quarter


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.layout.wiring")
    a.add_argument("--sizing", required=True, type=Path, help="sizing.json, whose predictions.wiring_ff is the estimate")
    a.add_argument("extracted", type=Path, help="the block's extracted netlist")
    args = a.parse_args(argv)
    try:
        body = json.loads(args.sizing.read_text())
        estimate = body["predictions"]["wiring_ff"]
        extracted = extracted_ff(args.extracted)
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"check-wiring: FAIL {e}")
        return 1
    for net in TURN_ON:
        print(f"{net:6s} estimated {estimate.get(net, float('nan')):6.1f} fF  extracted "
              f"{extracted.get(net, float('nan')):6.1f} fF")
    faults = compare(estimate, extracted, TURN_ON, EACH, TOTAL)
    for f in faults:
        print(f"check-wiring: FAIL {f}")
    print(f"check-wiring: {'FAIL' if faults else 'pass'} ({len(TURN_ON)} turn-on nets, each within "
          f"{EACH:.0%}, together within {TOTAL:.0%})")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
