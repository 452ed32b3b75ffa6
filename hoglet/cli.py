"""hoglet on the command line: size, layout, lookup and tables."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from hoglet.design import DesignError
from hoglet.grid import GridError
from hoglet.kits import KitError, layout_rules
from hoglet.layout.array import PatternError
from hoglet.layout.draw import DrawError
from hoglet.layout.rules import implant_faults

ARRAYS = ("cp_psrc", "cp_nsrc")
ROOT = Path(__file__).resolve().parent.parent


def layout(kit: str, sizing_path: Path, out: Path) -> list[Path]:
    """Draw the whole pump and its two source arrays from a sizing record; everything is made in
    memory and written only when every cell has passed the generator's own checks."""
    from hoglet.layout.matched import draw_matched
    from hoglet.layout.cells import arrays
    from hoglet.layout.lef import lef_text
    from hoglet.layout.pump import draw_block
    from hoglet.pump import devices, read_sizes
    rules = layout_rules(kit)
    devs = devices(read_sizes(sizing_path))
    plan = recorded_plan(sizing_path)
    block, block_report = draw_block(rules, devs, plan)
    made = []
    for rep in block_report.arrays:
        m = arrays(rules, devs, dict(block_report.array_rows))[rep.cell]
        drawing, report = draw_matched(rules, m, rep.inner[3] - rep.inner[1])
        made.append((rep.cell, drawing, m, report))
    for name, drawing, *_ in [*made, ("chargepump", block)]:
        faults = implant_faults(drawing.layout, drawing.cell, rules)
        if faults:
            raise PatternError(f"{name}: " + "; ".join(faults))

    generator = f"hoglet layout --kit {kit} --sizing {sizing_path}"
    lef = lef_text(block.layout, block.cell, block.layers, generator)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, drawing, m, report in made:
        drawing.write(str(out / f"{name}.gds"))
        drain = (f"drain diffusion of {m.a.name} (node {m.a.d}) as drawn: "
                 f"{m.units_per_device} drains each shared by two fingers, "
                 f"AD = {report.drain_area_um2:.2f} um2, PD = {report.drain_perimeter_um:.2f} um "
                 f"(gate edges left out), {m.a.w_um:g} um of drain-side gate edge")
        (out / f"{name}.spice").write_text(m.spice(kit, generator, (f"pattern {' '.join(report.pattern)}", drain)))
        written += [out / f"{name}.gds", out / f"{name}.spice"]
        print(f"{name}: {report.width_um:.2f} x {report.height_um:.2f} um = {report.area_um2:.0f} um2, "
              f"rows {m.rows}, drain diffusion {report.drain_area_um2:.2f} um2 / {report.drain_perimeter_um:.2f} um")
    block.write(str(out / "chargepump.gds"))
    (out / "chargepump.lef").write_text(lef)
    lines = [f"# {generator}", "cell row x0_um y0_um x1_um y1_um area_um2"]
    for p in block_report.cells:
        x0, y0, x1, y1 = (v / 1000 for v in p.box)
        lines.append(f"{p.name} {p.row} {x0:.2f} {y0:.2f} {x1:.2f} {y1:.2f} {p.area_um2:.0f}")
    for row, used, held in block_report.tracks:
        lines.append(f"tracks {row} used={used} held={held}")
    lines.append(f"chargepump width_um={block_report.width_um:.2f} height_um={block_report.height_um:.2f} "
                 f"area_um2={block_report.area_um2:.0f}")
    (out / "layout.txt").write_text("\n".join(lines) + "\n")
    written += [out / "chargepump.gds", out / "chargepump.lef", out / "layout.txt"]
    print(f"chargepump: {block_report.width_um:.2f} x {block_report.height_um:.2f} um = "
          f"{block_report.area_um2:.0f} um2, tracks " + ", ".join(f"{r} {u}/{h}" for r, u, h in block_report.tracks))
    return written


SIZE_HELP = """\
Sizes the charge pump for one kit from a specification and writes chargepump.spice (the
schematic), sizing.json (every choice and prediction) and pump.param (tpulse) to --out.

The specification (specs/cp_10u.toml is one):
  name                  a name for the records
  pump_current_ua       the pump current, uA, 1 to 50
  crystal_mhz           the crystal, MHz; the comparison frequency is crystal / reference_divider
  reference_divider     a whole number
  lo_divider            a whole number (the synthesizer's N)
  [kit.KIT]             one table for each kit to size for (sky130, sg13g2):
    vdd_v               the supply, V
    window_lo_v         the lowest V(OUT) the pump must hold its current at, V
    window_hi_v         the highest, V; inside 0 to vdd_v
    limits              the limits file whose corners and rows the kit uses, a path from the
                        specification's folder; vdd_v must be its corners' supply

A window that leaves a side too little headroom for its switch, source and cascode is refused
with the headroom it leaves; so is a pump current outside 1 to 50 uA. A folder that holds a design
already is refused unless --replace is given. Each row the sizing predicts will miss (area, net
charge by the tpulse rule, mismatch sigma, current over the window, leakage) is printed with its
figure and limit; the design is written as sized all the same, and the exit status is 0. A refused
specification or folder exits with 2 and writes nothing.
"""

CONFIGURE_HELP = """\
Writes signoff.toml and limits.toml into a folder that hoglet size wrote, so that `signoff run
FOLDER/signoff.toml`, from the project's root, measures that pump and no other (its name is
NAME_KIT, NAME the specification's). The limits are the kit's limits file at the specification's
current, window and comparison frequency; rows in uA and fC scale with the current. The cells,
benches and the project's own rows are those of signoff/chargepump_KIT.toml, pointed at the
folder; the case-2 goal takes the pump's tpulse and current. `make pump SPEC=... KIT=...` sizes,
draws, configures and signs off in one go.
"""


def recorded_plan(sizing_path: Path):
    """The floorplan the sizing record holds, or None for a record without one."""
    from hoglet.layout.floorplan import read_plan
    body = json.loads(Path(sizing_path).read_text())
    area = body.get("area_um2") if isinstance(body, dict) else None
    if isinstance(area, dict) and "floorplan" in area:
        return read_plan(area["floorplan"])
    return None


def check_out(out: Path, names: tuple[str, ...], replace: bool) -> None:
    """--out must be a folder, or a path where one can be made; a design already there (files
    whose first line names `hoglet size`) is overwritten only with --replace, and another file of
    the same name never."""
    for parent in [out, *out.parents]:
        if parent.exists() and not parent.is_dir():
            raise DesignError(f"--out {out}: {parent} is a file, not a folder")
    held = []
    for name in names:
        path = out / name
        if path.exists():
            first = path.read_text(errors="replace").split("\n", 1)[0]
            if "hoglet size" not in first:
                raise DesignError(f"--out {out} holds a {name} that hoglet size did not write; "
                                  "give another folder or move the file")
            held.append(name)
    if held and not replace:
        raise DesignError(f"--out {out} holds a design already ({', '.join(held)}); give another folder, "
                          "or --replace to overwrite it")


def predicted_misses(predictions: dict, area_um2: float, bounds: dict) -> list[str]:
    """Each row the sizing's own predictions say will miss, with the figure and the limit."""
    figures = {
        "area": (area_um2, "um2", "the floorplan's area"),
        "net_charge": (predictions["tpulse_rule"]["value_fc"], "fC",
                       "the tpulse rule: the reservoirs' droop and three sigma of mismatch charge"),
        "mismatch_sigma": (max(predictions["mismatch_sigma_pct"], predictions["mismatch_sigma_cold_pct"]), "%",
                           "Pelgrom, the worse of 27 C and -40 C"),
        "current_window": (predictions["ipump_dev_max_pct"], "%", "the output resistance over the window"),
        "leakage": (predictions["ileak_bound_na"], "nA", "the cascodes' off current at 85 C"),
    }
    out = []
    for row, (value, unit, how) in figures.items():
        low, high = bounds.get(row, (None, None))
        if high is not None and value > high:
            out.append(f"{row}: {value:g} {unit} predicted, at most {high:g} {unit} ({how})")
        if low is not None and value < low:
            out.append(f"{row}: {value:g} {unit} predicted, at least {low:g} {unit} ({how})")
    return out


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    """A number as SPICE writes it: 2u, 0.2, 1.5meg; anything else is refused."""
    t = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if t.endswith(suffix):
            head, scale = t[: -len(suffix)], SUFFIX[suffix]
            break
    else:
        head, scale = t, 1.0
    try:
        value = float(head) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def lookup(args) -> list[str]:
    from hoglet.kits import kit_path
    from hoglet.lookup import at_density, at_gmid, at_vgs, load, table_path
    kit_path(args.kit)
    if args.device not in ("nmos", "pmos"):
        raise DesignError(f"device {args.device!r} is neither nmos nor pmos")
    table = load(table_path(args.tables, args.kit, args.device, args.temp))
    l_um = args.l * 1e6
    chosen = [x is not None for x in (args.gmid, args.density, args.vgs)]
    if sum(chosen) != 1:
        raise DesignError("give exactly one of --gmid, --density, --vgs")
    if args.gmid is not None:
        p = at_gmid(table, l_um, args.vds, args.vsb, args.gmid)
    elif args.density is not None:
        p = at_density(table, l_um, args.vds, args.vsb, args.density)
    else:
        p = at_vgs(table, l_um, args.vds, args.vsb, args.vgs)
    return [f"l_um = {p.l_um:g}", f"vsb_v = {p.vsb_v:g}", f"vds_v = {p.vds_v:g}",
            f"vgs_v = {p.vgs_v:.4f}", f"vth_v = {p.vth_v:.4f}", f"gm_id_per_v = {p.gm_id_per_v:.3f}",
            f"id_ua_per_um = {p.id_a_per_um * 1e6:.5g}", f"gm_gds = {p.gm_gds:.4g}",
            f"gds_id_per_v = {p.gds_id_per_v:.4g}", f"vdsat_v = {p.vdsat_v:.4f}",
            f"cgg_ff_per_um = {p.cgg_f_per_um * 1e15:.4g}", f"cgd_ff_per_um = {p.cgd_f_per_um * 1e15:.4g}",
            f"cdb_ff_per_um = {p.cdb_f_per_um * 1e15:.4g}"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="hoglet")
    sub = parser.add_subparsers(dest="command", required=True)
    c = sub.add_parser("layout", help="draw the pump and its source arrays from a sizing record")
    c.add_argument("--kit", required=True)
    c.add_argument("--sizing", required=True, type=Path, help="sizing.json written by hoglet size")
    c.add_argument("--out", required=True, type=Path)
    k = sub.add_parser("lookup", help="read a gm/ID table at one operating point")
    k.add_argument("kit")
    k.add_argument("device")
    k.add_argument("--l", required=True, type=spice_number, help="gate length, m (2u)")
    k.add_argument("--vds", required=True, type=spice_number, help="VDS (VSD for pmos), V")
    k.add_argument("--vsb", default=0.0, type=spice_number, help="VSB (VBS for pmos), V")
    k.add_argument("--gmid", type=spice_number, help="gm/ID, 1/V")
    k.add_argument("--density", type=spice_number, help="ID/W, A/um")
    k.add_argument("--vgs", type=spice_number, help="VGS (VSG for pmos), V")
    k.add_argument("--temp", default=27.0, type=spice_number, help="27, 85 or -40 (C)")
    k.add_argument("--tables", default=Path("build/tables"), type=Path)
    z = sub.add_parser("size", help="size the pump from a specification", description=SIZE_HELP,
                       formatter_class=argparse.RawDescriptionHelpFormatter)
    z.add_argument("spec", type=Path, help="the specification, a TOML file (keys below)")
    z.add_argument("--kit", required=True, help="sky130 or sg13g2; the specification must name it")
    z.add_argument("--tables", default=ROOT / "build" / "tables", type=Path,
                   help="gm/ID tables (make tables; default the project's build/tables)")
    z.add_argument("--out", required=True, type=Path,
                   help="a folder for chargepump.spice, sizing.json and pump.param")
    z.add_argument("--replace", action="store_true", help="overwrite the design already in --out")
    g = sub.add_parser("configure", help="write a sized pump's own sign-off configuration",
                       description=CONFIGURE_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    g.add_argument("spec", type=Path, help="the specification the pump was sized from")
    g.add_argument("--kit", required=True)
    g.add_argument("--design", required=True, type=Path, help="the folder hoglet size wrote")
    g.add_argument("--corners", help="a comma-separated subset of the limits' corners (default all)")
    t = sub.add_parser("tables", help="sweep each kit's models into gm/ID tables and fit Pelgrom")
    t.add_argument("--kit", required=True)
    t.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    from hoglet.lookup import TableError
    from hoglet.mismatch import MismatchError
    from hoglet.sizing import SizingError
    from hoglet.spec import SpecError
    try:
        if args.command == "layout":
            layout(args.kit, args.sizing, args.out)
        elif args.command == "lookup":
            print("\n".join(lookup(args)))
        elif args.command == "size":
            from hoglet import configure, sizing, spec
            sp = spec.load(args.spec)
            kit_spec = sp.kit(args.kit)
            check_out(args.out, sizing.WRITES, args.replace)
            rows = configure.own_limits(configure.template(kit_spec.limits, configure.project_config(args.kit)),
                                        sp, args.kit, None)["spec"]
            bounds = {r["name"]: (r.get("min"), r.get("max")) for r in rows}
            z = sizing.size(sp, args.kit, args.tables)
            for path in sizing.write(z, sp, args.out, f"hoglet size {args.spec} --kit {args.kit}"):
                print(f"wrote {path}")
            misses = predicted_misses(z.predictions, z.area_um2["total"], bounds)
            print(f"hoglet size: area {z.area_um2['total']:g} um2 predicted ({z.area_um2['note']})")
            for line in misses:
                print(f"hoglet size: predicted to miss {line}")
            print(f"hoglet size: {args.out} holds the pump as sized"
                  + (f", with {len(misses)} row{'s' if len(misses) > 1 else ''} predicted to miss; " if misses else "; ")
                  + "signoff measures it (hoglet configure, then signoff run)")
        elif args.command == "configure":
            from hoglet import configure, spec
            sp = spec.load(args.spec)
            sp.kit(args.kit)
            corners = tuple(c for c in args.corners.split(",") if c) if args.corners else None
            for path in configure.write(args.spec, sp, args.kit, args.design, corners):
                print(f"wrote {path}")
        elif args.command == "tables":
            from hoglet import mismatch, tables
            tables.main(["--kit", args.kit, "--out", str(args.out)])
            mismatch.main(["--kit", args.kit, "--out", str(args.out)])
    except (KitError, DesignError, PatternError, GridError, DrawError, TableError, MismatchError,
            SizingError, SpecError) as e:
        print(f"hoglet: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
