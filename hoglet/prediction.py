"""The sizing tool's predictions held against the benches (make check-prediction, make proof).

Each point is a specification of tests/cases/ and a kit: the tool sizes it, the iout bench runs
once at tt and on fixed-seed mismatch samples, and pump current, output resistance at mid-window
and mismatch sigma are held to their predictions within BAR_PCT. A miss over the bar passes only
when signoff/pending lists it as hoglet:miss:prediction/KIT/POINT/FIGURE; a run that gives no
value fails.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hoglet import sizing, spec
from hoglet.ngspice import Models, SimError, figures, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BAR_PCT = 15.0
CI_POINTS = ("grid_10u_narrow", "grid_10u_wide")
ALL_POINTS = tuple(f"grid_{i}u_{w}" for i in (1, 10, 50) for w in ("narrow", "wide"))
KITS = ("sky130", "sg13g2")
MISS_KEY = "hoglet:miss:prediction/"


@dataclass(frozen=True)
class Figure:
    kit: str
    point: str
    name: str
    predicted: float
    simulated: float | None      # None: the runs gave no value
    band_pct: float              # the sampling band of a sigma estimate, else 0

    @property
    def error_pct(self) -> float | None:
        if self.simulated is None or self.simulated == 0:
            return None
        return 100 * (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def key(self) -> str:
        return f"{MISS_KEY}{self.kit}/{self.point}/{self.name}"


def verdict(f: Figure, listed: set[str]) -> str:
    """pass, miss (listed) or FAIL: a figure without a value always fails, and so does a listed
    miss that is now within the bar, until its row leaves signoff/pending."""
    err = f.error_pct
    if err is None:
        return "FAIL (no value)"
    if abs(err) <= BAR_PCT:
        return "FAIL (listed, now within the bar)" if f.key in listed else "pass"
    return "miss (listed)" if f.key in listed else "FAIL"


def listed_misses(pending: Path) -> set[str]:
    """The prediction misses signoff/pending lists; a missing file fails."""
    rows = set()
    for line in Path(pending).read_text().splitlines():
        word = line.split(maxsplit=1)[0] if line.strip() else ""
        if word.startswith(MISS_KEY):
            rows.add(word)
    return rows


def samples_for(current_ua: float) -> int:
    return 60 if current_ua == 10.0 else 20


def sigma_band_pct(n: int) -> float:
    """The relative standard error of a sigma estimated from n samples, 1 / sqrt(2 (n - 1))."""
    return 100 / math.sqrt(2 * (n - 1))


def iout_deck(kit_spec: spec.KitSpec, current_ua: float, pump: Path, param: Path, seed: int | None) -> str:
    body = (ROOT / "benches" / "iout.sp").read_text().split("\n", 1)[1]
    head = [f"* iout of {pump.parent.name}", f".param vdd={kit_spec.vdd_v}", f".param vlo={kit_spec.window_lo_v}",
            f".param vhi={kit_spec.window_hi_v}", f".param iref={current_ua * 1e-6}", ".param fref=4.6035e6",
            ".param tphase=1e-9", ".param tedge=100e-12", f".include {param}", f".include {pump}"]
    if seed is not None:
        head.insert(1, f".option seed={seed}")
    return "\n".join(head) + "\n" + body


def _one(job: tuple) -> dict[str, float]:
    kit, deck, folder, mismatch = job
    models = Models(kit, "tt", mismatch)
    try:
        title, body = deck.split("\n", 1)
        return figures(run(models, f"{title}\n{models.header()}{body}", Path(folder)))
    except SimError as err:
        print(f"check-prediction: {folder}: {err}", file=sys.stderr)
        return {}


def check_point(point: str, kit: str, tables: Path, work: Path, pool: ProcessPoolExecutor) -> list[Figure]:
    sp = spec.load(CASES / f"{point}.toml")
    ks = sp.kit(kit)
    out = work / f"{point}_{kit}"
    z = sizing.size(sp, kit, tables)
    sizing.write(z, sp, out, f"hoglet size tests/cases/{point}.toml --kit {kit}")
    pump, param = out / "chargepump.spice", out / "pump.param"
    n = samples_for(sp.pump_current_ua)
    jobs = [(kit, iout_deck(ks, sp.pump_current_ua, pump, param, None), out / "tt", False)]
    jobs += [(kit, iout_deck(ks, sp.pump_current_ua, pump, param, k), out / f"mc{k}", True) for k in range(1, n + 1)]
    nominal, *draws = list(pool.map(_one, jobs))
    p = z.predictions
    mm = [d["mismatch_mid_pct"] for d in draws if "mismatch_mid_pct" in d]
    sim_sigma = statistics.stdev(mm) if len(mm) == n else None

    def got(name: str) -> float | None:
        return nominal.get(name)

    return [Figure(kit, point, "iup_mid_ua", p["iup_mid_ua"], got("iup_mid_ua"), 0.0),
            Figure(kit, point, "idn_mid_ua", p["idn_mid_ua"], got("idn_mid_ua"), 0.0),
            Figure(kit, point, "rout_up_mohm", p["rout_up_mid_mohm"], got("rout_up_mohm"), 0.0),
            Figure(kit, point, "rout_dn_mohm", p["rout_dn_mid_mohm"], got("rout_dn_mohm"), 0.0),
            Figure(kit, point, "mismatch_sigma_pct", p["mismatch_sigma_pct"], sim_sigma, sigma_band_pct(n))]


def table(rows: list[tuple[Figure, str]]) -> str:
    out = ["| kit | point | figure | predicted | simulated | error % | band % | verdict |",
           "|---|---|---|---|---|---|---|---|"]
    for f, v in rows:
        sim = "none" if f.simulated is None else f"{f.simulated:.4g}"
        err = "-" if f.error_pct is None else f"{f.error_pct:+.1f}"
        band = f"{f.band_pct:.1f}" if f.band_pct else "-"
        out.append(f"| {f.kit} | {f.point} | {f.name} | {f.predicted:.4g} | {sim} | {err} | {band} | {v} |")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.prediction")
    a.add_argument("--points", nargs="+", default=list(CI_POINTS))
    a.add_argument("--kits", nargs="+", default=list(KITS))
    a.add_argument("--tables", type=Path, default=ROOT / "build" / "tables")
    a.add_argument("--work", type=Path, default=ROOT / "build" / "prediction")
    a.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = a.parse_args(argv)
    args.work = args.work.resolve()     # the decks include the sized pump from their own folders
    listed = listed_misses(args.pending)
    rows = []
    with ProcessPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for point in args.points:
            for kit in args.kits:
                try:
                    figs = check_point(point, kit, args.tables, args.work, pool)
                except (sizing.SizingError, spec.SpecError, ValueError) as err:
                    print(f"check-prediction: FAIL {point} on {kit}: {err}", file=sys.stderr)
                    return 1
                rows += [(f, verdict(f, listed)) for f in figs]
    print(table(rows))
    (args.work / "table.md").write_text(table(rows) + "\n")
    failed = [f for f, v in rows if v.startswith("FAIL")]
    for f in failed:
        print(f"check-prediction: FAIL {f.key}")
    print(f"check-prediction: {len(rows)} figures, {len(failed)} failed, "
          f"{sum(v.startswith('miss') for _, v in rows)} listed misses, bar {BAR_PCT:g} %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
