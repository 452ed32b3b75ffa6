"""The pre-layout check's netlist and configuration: the sized schematic with each net's wiring
from the sizing record (predictions.wiring_ff) as a capacitor to VSS, and a sign-off configuration
that runs the charge benches on it at tt (`make prelayout`). A timing that fails here fails before
any layout is drawn. The capacitors are ideal, so this netlist is never the signed-off block.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path


class PrelayoutError(ValueError):
    """A schematic or sizing record the check cannot use."""


def wired(schematic: str, wiring_ff: dict[str, float]) -> str:
    """The schematic's chargepump with a wiring capacitor on each net before its .ends."""
    lines = schematic.splitlines()
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise PrelayoutError("the schematic has no .ends")
    for net, c in wiring_ff.items():
        if not isinstance(c, (int, float)) or c < 0:
            raise PrelayoutError(f"wiring of {net} is {c!r}, not a capacitance in fF")
    caps = [f"CW{k} {net} VSS {c:.3f}f" for k, (net, c) in enumerate(sorted(wiring_ff.items()))]
    end = ends[-1]
    return "\n".join(lines[:end] + ["* wiring from the sizing record, predictions.wiring_ff"] + caps + lines[end:]) + "\n"


def config(kit: str, netlist: Path, param: Path) -> str:
    return "\n".join([
        "# written by python -m hoglet.prelayout; the charge benches on the schematic with its wiring",
        f'include = "signoff/chargepump_{kit}.limits.toml"',
        f'name = "prelayout_{kit}"',
        "",
        "[[cell]]",
        'name = "chargepump"',
        f'schematic = "{netlist}"',
        "",
        "[spice]",
        f'include = ["{param}"]',
        "",
        "[[bench]]",
        'name = "charge"',
        'deck = "benches/charge.sp"',
        "",
        "[[bench]]",
        'name = "charge_small"',
        'deck = "benches/charge_small.sp"',
        ""])


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.prelayout")
    a.add_argument("--kit", required=True)
    a.add_argument("--design", required=True, type=Path, help="the folder hoglet size wrote")
    a.add_argument("--out", required=True, type=Path)
    args = a.parse_args(argv)
    try:
        body = json.loads((args.design / "sizing.json").read_text())
        wiring = body["predictions"]["wiring_ff"]
        if not isinstance(wiring, dict) or not wiring:
            raise PrelayoutError("the sizing record has no wiring estimate: the kit is not drawn yet")
        text = wired((args.design / "chargepump.spice").read_text(), wiring)
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"prelayout: FAIL {e}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    netlist = args.out / "chargepump.spice"
    netlist.write_text(text)
    (args.out / f"prelayout_{args.kit}.toml").write_text(config(args.kit, netlist, args.design / "pump.param"))
    print(f"prelayout: wrote {netlist} with {len(wiring)} wiring capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
