"""The SKY130 datasheet, from a sign-off run's report and tables: doc/datasheet_sky130.md and its
SVG plots. `--check` makes it in a scratch folder and compares it with the committed one."""
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoglet.layout.lef import PORTS
from hoglet.ngspice import figures

ROOT = Path(__file__).resolve().parent.parent
IF_MHZ = 1.023                     # the GPS radio's IF (reference paper, Section IV-A)
DESIGN_PATHS = ("designs/sky130", "benches", "signoff/chargepump_sky130.toml", "signoff/chargepump_sky130.limits.toml")
PORT_ROLE = {"VDD": "supply, 1.8 V", "VSS": "ground", "IBIAS": "reference current in, iref (10 uA)",
             "UP": "up pulse from the PFD, 1.8 V logic", "DN": "down pulse from the PFD, 1.8 V logic",
             "OUT": "pump output to the loop filter"}
# the window's 111 points of V(OUT), |Iup| and |Idn| as the iout deck leaves them, in a plot of
# their own so that wrdata pairs them with one scale
WRITE_CURVE = """set dcplot = $curplot
setplot new
let vw = {$upplot}.vo[1,111]
let iuw = {$dcplot}.iu
let idw = {$dcplot}.id
wrdata curve.txt vw iuw idw
"""
CORNER_COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool


@dataclass(frozen=True)
class Reading:
    where: str
    value: float


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None


def rows(config: Path) -> list[Row]:
    """The specification's rows and the project's own, in the order the configuration gives them."""
    data = tomllib.loads(read_text(config))
    limits = tomllib.loads(read_text(ROOT / data["include"]))
    out = []
    for r in limits.get("spec", []) + data.get("spec", []):
        out.append(Row(r["name"], r.get("about", ""), r.get("unit", ""), r.get("min"), r.get("max"),
                       bool(r.get("stretch", False))))
    return out


def readings(values_csv: Path) -> dict[str, list[Reading]]:
    out: dict[str, list[Reading]] = {}
    for line in csv.DictReader(read_text(values_csv).splitlines()):
        try:
            out.setdefault(line["row"], []).append(Reading(line["where"], float(line["value"])))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{values_csv}: an unreadable line {line}") from None
    return out


def margin(row: Row, value: float) -> float:
    """The distance to the nearer bound, in the row's unit; negative where the row misses."""
    sides = [value - row.low] if row.low is not None else []
    sides += [row.high - value] if row.high is not None else []
    if not sides:
        raise DatasheetError(f"row {row.name} has no bound")
    return min(sides)


def worst(row: Row, found: list[Reading]) -> Reading:
    """The reading nearest a bound (the first of equals)."""
    if not found:
        raise DatasheetError(f"row {row.name} has no figure in the run")
    return min(found, key=lambda r: margin(row, r.value))


def figure(value: float) -> str:
    return f"{value:.4g}"


def limit_text(row: Row) -> str:
    if row.low is not None and row.high is not None:
        return f"{figure(row.low)} to {figure(row.high)}"
    return f"at least {figure(row.low)}" if row.low is not None else f"at most {figure(row.high)}"


def log_figures(log: Path, names: tuple[str, ...]) -> dict[str, float]:
    found = figures(read_text(log))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def charge_curves(run: Path, corners: list[str]) -> dict[str, dict[str, list[float]]]:
    """Net charge, and the extra charge a 1 ns lead of UP and of DN gives, at vlo, mid and vhi."""
    out = {}
    for c in corners:
        names = tuple(f"c{level}{k}" for level in ("lo", "mi", "hi") for k in (8, 9, 10, 11))
        f = log_figures(run / "spec" / "charge" / c / "run.log", names)
        out[c] = {"net": [f[f"c{level}8"] for level in ("lo", "mi", "hi")],
                  "up": [f[f"c{level}9"] - f[f"c{level}8"] for level in ("lo", "mi", "hi")],
                  "down": [f[f"c{level}11"] - f[f"c{level}10"] for level in ("lo", "mi", "hi")]}
    return out


def mismatch_samples(run: Path, corner: str) -> list[float]:
    folders = sorted((run / "spec" / "iout").glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"no mismatch samples at {corner} in {run}")
    return [log_figures(p / "run.log", ("mismatch_mid_pct",))["mismatch_mid_pct"] for p in folders]


def current_curves(run: Path, corners: list[str], work: Path) -> dict[str, list[tuple[float, float, float]]]:
    """V(OUT), Iup and Idn over the window: the sign-off's own iout deck at each corner, with its
    vectors written out."""
    out = {}
    for c in corners:
        folder = run / "spec" / "iout" / c
        deck = read_text(folder / "run.sp")
        if ".endc" not in deck:
            raise DatasheetError(f"{folder}/run.sp has no control block")
        here = work / c
        here.mkdir(parents=True, exist_ok=True)
        (here / "cells.spice").write_text(read_text(folder / "cells.spice"))
        (here / "run.sp").write_text(deck.replace(".endc", WRITE_CURVE + ".endc", 1))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=here, capture_output=True, text=True,
                              env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
        if done.returncode != 0 or not (here / "curve.txt").is_file():
            raise DatasheetError(f"ngspice failed on the iout deck at {c}: {done.stderr[-300:]}")
        points = []
        for line in (here / "curve.txt").read_text().split("\n"):
            cols = line.split()
            if cols:
                points.append((float(cols[1]), float(cols[3]) * 1e6, float(cols[5]) * 1e6))
        out[c] = points
    return out


def svg_plot(title: str, xlabel: str, ylabel: str, series: list[tuple[str, str, list[tuple[float, float]], bool]],
             width: int = 640, height: int = 360) -> str:
    """A line plot: series of (label, colour, points, dashed)."""
    xs = [x for _, _, pts, _ in series for x, _ in pts]
    ys = [y for _, _, pts, _ in series for _, y in pts]
    if not xs:
        raise DatasheetError(f"{title}: nothing to plot")
    x0, x1 = min(xs), max(xs)
    y0, y1 = min(ys), max(ys)
    if y1 - y0 < 1e-12:
        y0, y1 = y0 - 1, y1 + 1
    pad = 0.05 * (y1 - y0)
    y0, y1 = y0 - pad, y1 + pad
    left, right, top, bottom = 70, width - 150, 30, height - 45

    def px(x: float) -> float:
        return left + (x - x0) / (x1 - x0 or 1) * (right - left)

    def py(y: float) -> float:
        return bottom - (y - y0) / (y1 - y0) * (bottom - top)

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<text x="{width / 2:.0f}" y="16" text-anchor="middle" font-size="13">{title}</text>',
           f'<rect x="{left}" y="{top}" width="{right - left}" height="{bottom - top}" fill="none" stroke="black"/>']
    for k in range(5):
        xv, yv = x0 + k * (x1 - x0) / 4, y0 + k * (y1 - y0) / 4
        out.append(f'<text x="{px(xv):.1f}" y="{bottom + 14}" text-anchor="middle">{xv:.4g}</text>')
        out.append(f'<text x="{left - 4}" y="{py(yv) + 4:.1f}" text-anchor="end">{yv:.4g}</text>')
        out.append(f'<line x1="{left}" y1="{py(yv):.1f}" x2="{right}" y2="{py(yv):.1f}" stroke="#dddddd"/>')
    out.append(f'<text x="{(left + right) / 2:.0f}" y="{height - 8}" text-anchor="middle">{xlabel}</text>')
    out.append(f'<text x="14" y="{(top + bottom) / 2:.0f}" text-anchor="middle" '
               f'transform="rotate(-90 14 {(top + bottom) / 2:.0f})">{ylabel}</text>')
    for k, (label, colour, pts, dashed) in enumerate(series):
        path = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in pts)
        dash = ' stroke-dasharray="5,3"' if dashed else ""
        out.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')
        out.append(f'<line x1="{right + 10}" y1="{top + 10 + 14 * k}" x2="{right + 30}" y2="{top + 10 + 14 * k}" '
                   f'stroke="{colour}" stroke-width="1.5"{dash}/>')
        out.append(f'<text x="{right + 34}" y="{top + 14 + 14 * k}">{label}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def histogram(title: str, xlabel: str, samples: dict[str, list[float]], bins: int = 12) -> str:
    values = [v for s in samples.values() for v in s]
    lo, hi = min(values), max(values)
    step = (hi - lo) / bins or 1.0
    series = []
    for k, (corner, s) in enumerate(samples.items()):
        counts = [0] * bins
        for v in s:
            counts[min(bins - 1, int((v - lo) / step))] += 1
        pts = []
        for b, n in enumerate(counts):
            pts += [(lo + b * step, n), (lo + (b + 1) * step, n)]
        series.append((f"{corner} ({len(s)})", CORNER_COLOURS[k % len(CORNER_COLOURS)], pts, False))
    return svg_plot(title, xlabel, "samples", series)


def design_commit() -> str:
    done = subprocess.run(["git", "log", "-1", "--format=%h %cs", "--", *DESIGN_PATHS], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError("git names no commit of the design")
    return done.stdout.strip()


def make(run: Path, config: Path, spec_path: Path, out: Path, work: Path) -> dict[Path, str]:
    """Every file of the datasheet, by path under out."""
    report = json.loads(read_text(run / "report.json"))
    table = readings(run / "spec" / "values.csv")
    limits = tomllib.loads(read_text(ROOT / tomllib.loads(read_text(config))["include"]))
    corners = [c["name"] for c in limits["corner"]]
    spec = tomllib.loads(read_text(spec_path))
    tpulse = re.search(r"tpulse=(\S+)", read_text(ROOT / "designs" / "sky130" / "pump.param"))
    if tpulse is None:
        raise DatasheetError("designs/sky130/pump.param gives no tpulse")
    verdict = f"SIGNOFF {report['verdict']} {report['name']}"
    commit, date = design_commit().split()

    lines = ["# Charge pump, SKY130: datasheet", "",
             f"Made by `make datasheet` from `signoff run signoff/chargepump_sky130.toml` on the design of "
             f"{commit} ({date}), the last commit that changed designs/sky130, the benches or the "
             f"configuration; its last line read {verdict}. Every figure below is read on Magic's "
             "extraction of the drawn block (wiring capacitance), at the corners of the specification.",
             "", "The block is the source-switched charge pump with cascodes, switches and an auxiliary "
             "buffer of \"A Fully Integrated Low-IF CMOS GPS Radio With On-Chip Analog Image Rejection\" "
             "(Section IV-C, Fig. 9).", "", "## Ports", "", "| port | direction | use | role |", "|---|---|---|---|"]
    lines += [f"| {p.name} | {p.direction.lower()} | {p.use.lower()} | {PORT_ROLE[p.name]} |" for p in PORTS]

    lines += ["", "## Operating conditions", "", "| corner | process | VDD, V | temperature, C |", "|---|---|---|---|"]
    lines += [f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} |" for c in limits["corner"]]
    p = limits["corner"][0]["params"]
    # The overlap and supply sentences are fixed text from runs on the design of c6e0948, not read
    # from the run. Measure them again when the block changes.
    lines += ["", f"Output window {p['vlo']:g} to {p['vhi']:g} V; reference current {p['iref'] * 1e6:g} uA into "
              f"IBIAS; UP and DN edges {p['tedge'] * 1e12:g} ps; UP and DN overlap in lock (tpulse) "
              f"{tpulse.group(1)}s, the phase error of the phase-gain row {p['tphase'] * 1e9:g} ns. "
              "The net_charge row holds at a 2 ns overlap. The net charge grows with the overlap, and a 3 ns "
              "overlap fails the row at tt.",
              "", "Every row is read at VDD = 1.8 V. At 1.62 V the up side leaves compliance at the window's "
              "top, and the mismatch_window row fails at 1.45 V."]

    lines += ["", "## Rows", "", "Margin is the distance from the worst reading to the nearer limit; a "
              "negative margin is a missed row.", "",
              "| row | limit | unit | worst | at | margin | verdict |", "|---|---|---|---|---|---|---|"]
    stretch_lines = []
    for row in rows(config):
        found = table.get(row.name, [])
        if not found:
            line = f"| {row.name} | {limit_text(row)} | {row.unit} | not measured | | | |"
        else:
            w = worst(row, found)
            m = margin(row, w.value)
            line = (f"| {row.name} | {limit_text(row)} | {row.unit} | {figure(w.value)} | {w.where} | {figure(m)} | "
                    f"{'met' if m >= 0 else 'missed'} |")
        (stretch_lines if row.stretch else lines).append(line)
    lines += ["", "Stretch rows, printed and gating nothing:", "",
              "| row | limit | unit | worst | at | margin | verdict |", "|---|---|---|---|---|---|---|"] + stretch_lines

    goals = tomllib.loads(read_text(config)).get("goal", [])
    if goals:
        lines += ["", "The project's own goals:", "", "| goal | formula | limit | figure | verdict |", "|---|---|---|---|---|"]
        for g in goals:
            value = report["figures"].get(g["figure"])
            if value is None:
                raise DatasheetError(f"the run gives no figure {g['figure']}")
            row = Row(g["figure"], "", "fC", g.get("min"), g.get("max"), False)
            lines.append(f"| {g['figure']} | {g['value']} | {limit_text(row)} | {figure(value)} | "
                         f"{'met' if margin(row, value) >= 0 else 'missed'} |")

    fref_mhz = spec["crystal_mhz"] / spec["reference_divider"]
    lo_mhz = fref_mhz * spec["lo_divider"]
    lines += ["", "## Loop figures", "", "| figure | value |", "|---|---|",
              f"| crystal | {spec['crystal_mhz']:g} MHz |", f"| comparison frequency, crystal / {spec['reference_divider']} | {fref_mhz:.4f} MHz |",
              f"| LO, {spec['lo_divider']} x the comparison frequency | {lo_mhz:.3f} MHz |",
              f"| GPS L1, LO + the {IF_MHZ:g} MHz IF | {lo_mhz + IF_MHZ:.3f} MHz |"]

    files: dict[Path, str] = {}
    curves = current_curves(run, corners, work)
    colours = dict(zip(corners, CORNER_COLOURS))
    files[out / "datasheet_sky130" / "iout.svg"] = svg_plot(
        "Output current against output voltage", "V(OUT), V", "current, uA",
        [(f"{c} up", colours[c], [(v, u) for v, u, _ in curves[c]], False) for c in corners]
        + [(f"{c} down", colours[c], [(v, d) for v, _, d in curves[c]], True) for c in corners])
    charge = charge_curves(run, corners)
    levels = [p["vlo"], (p["vlo"] + p["vhi"]) / 2, p["vhi"]]
    files[out / "datasheet_sky130" / "net_charge.svg"] = svg_plot(
        "Net charge a locked cycle against output voltage", "V(OUT), V", "net charge, fC",
        [(c, colours[c], list(zip(levels, charge[c]["net"])), False) for c in corners])
    files[out / "datasheet_sky130" / "charge_step.svg"] = svg_plot(
        f"Charge a {p['tphase'] * 1e9:g} ns lead adds, against output voltage (ideal {p['iref'] * p['tphase'] * 1e15:g} fC)",
        "V(OUT), V", "charge, fC",
        [(f"{c} UP", colours[c], list(zip(levels, charge[c]["up"])), False) for c in corners]
        + [(f"{c} DN", colours[c], [(v, -q) for v, q in zip(levels, charge[c]["down"])], True) for c in corners])
    sigma_corners = [c for c in corners if (run / "spec" / "iout" / f"{c}_sample_1").is_dir()]
    files[out / "datasheet_sky130" / "mismatch.svg"] = histogram(
        "Monte Carlo mismatch at mid-window", "(|Iup| - |Idn|) / mean, %",
        {c: mismatch_samples(run, c) for c in sigma_corners})

    lines += ["", "## Plots", "", "![Output current](datasheet_sky130/iout.svg)", "",
              "![Net charge](datasheet_sky130/net_charge.svg)", "",
              "![Charge step](datasheet_sky130/charge_step.svg)", "",
              "The DN curves give the magnitude of the charge a DN lead takes out of OUT.", "",
              "![Mismatch](datasheet_sky130/mismatch.svg)", "",
              "![Layout](chargepump_sky130.png)", "",
              "The layout picture is `make plot`'s."]
    files[out / "datasheet_sky130.md"] = "\n".join(lines) + "\n"
    return files


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hoglet.datasheet")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "chargepump_sky130")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "chargepump_sky130.toml")
    parser.add_argument("--spec", type=Path, default=ROOT / "specs" / "cp_10u.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--check", action="store_true", help="compare with the committed datasheet")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            files = make(args.run, args.config, args.spec, Path(scratch) / "out" if args.check else args.out,
                         Path(scratch) / "work")
            if args.check:
                differ = []
                for path, text in files.items():
                    committed = args.out / path.relative_to(Path(scratch) / "out")
                    if not committed.is_file() or committed.read_text() != text:
                        differ.append(str(committed))
                for name in differ:
                    print(f"check-datasheet: FAIL {name} differs from the one this run makes")
                print("check-datasheet: " + ("FAIL" if differ else f"pass ({len(files)} files)"))
                return 1 if differ else 0
            for path, text in files.items():
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                print(f"wrote {path}")
    except (DatasheetError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as e:
        print(f"datasheet: FAIL {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
