"""A picture of a drawn cell: KLayout's view of the GDS with the kit's layer colours, as PNG.

    python -m hoglet.layout.plot build/sky130/chargepump.gds doc/chargepump_sky130.png --width 1200
"""
from __future__ import annotations

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LYP = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp"}


def plot(gds: Path, png: Path, width: int, kit: str = "sky130") -> tuple[int, int]:
    """Write png; its width and height in pixels."""
    if not gds.is_file():
        raise SystemExit(f"plot: no GDS {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LYP[kit]
    if not lyp.is_file():
        raise SystemExit(f"plot: no layer properties {lyp}")
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return width, height


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("png", type=Path)
    ap.add_argument("--width", type=int, default=1200)
    args = ap.parse_args()
    w, h = plot(args.gds, args.png, args.width)
    print(f"wrote {args.png} ({w} x {h} px, {args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
