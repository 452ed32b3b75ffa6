"""hoglet on the command line: `hoglet cells --kit sky130 --sizes FILE --out DIR`."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from hoglet.design import DesignError, read_sizes, source_pairs
from hoglet.grid import GridError
from hoglet.kits import KitError, layout_rules
from hoglet.layout.array import PatternError
from hoglet.layout.draw import DrawError
from hoglet.layout.rules import implant_faults
from hoglet.layout.source_pair import draw_pair

CELLS = ("cp_psrc", "cp_nsrc")


def cells(kit: str, sizes_path: Path, out: Path) -> list[Path]:
    """Draw and render the source-pair cells; everything is made in memory and written only when
    every cell has passed the generator's own checks."""
    rules = layout_rules(kit)
    pairs = source_pairs(read_sizes(sizes_path, CELLS))
    made = []
    for name in CELLS:
        pair = pairs[name]
        drawing, report = draw_pair(rules, pair)
        faults = implant_faults(drawing.layout, drawing.cell, rules)
        if faults:
            raise PatternError(f"{name}: " + "; ".join(faults))
        made.append((pair, drawing, report))
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for pair, drawing, report in made:
        gds = out / f"{pair.cell}.gds"
        drawing.write(str(gds))
        spice = out / f"{pair.cell}.spice"
        drain = (f"drain diffusion of {pair.a.name} (node {pair.a.d}) as drawn: "
                 f"{pair.units_per_device} drains each shared by two fingers, "
                 f"AD = {report.drain_area_um2:.2f} um2, PD = {report.drain_perimeter_um:.2f} um "
                 f"(gate edges left out), {pair.a.w_um:g} um of drain-side gate edge")
        spice.write_text(pair.spice(kit, "hoglet cells (hoglet/design.py)", (drain,)))
        written += [gds, spice]
        print(f"{pair.cell}: {report.width_um:.2f} x {report.height_um:.2f} um = {report.area_um2:.0f} um2, "
              f"centroid offset {report.centroid_offset_nm:.1f} nm, drain diffusion "
              f"{report.drain_area_um2:.2f} um2 / {report.drain_perimeter_um:.2f} um")
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="hoglet")
    sub = parser.add_subparsers(dest="command", required=True)
    c = sub.add_parser("cells", help="draw the source-pair cells and write their schematics")
    c.add_argument("--kit", required=True)
    c.add_argument("--sizes", required=True, type=Path)
    c.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            cells(args.kit, args.sizes, args.out)
    except (KitError, DesignError, PatternError, GridError, DrawError) as e:
        print(f"hoglet: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
