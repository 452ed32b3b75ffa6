"""The sizing tool's predictions held against the benches (make check-prediction, make proof).

Each point is a specification of tests/cases/ and a kit: the tool sizes it, an operating point of
the sized pump (OUT at mid-window, both sides on) reads the on-levels and cascode biases, the iout
bench runs once at tt and on fixed-seed mismatch samples, and with --charge the charge bench runs
once at tt. Pump current, output resistance at mid-window, the current's variation over the
window, mismatch sigma, on-levels and biases, and with --charge the droop model's net-charge
slope over the window, are held to their predictions within BAR_PCT. A miss over the bar passes
only when signoff/pending lists it as hoglet:miss:prediction/KIT/POINT/FIGURE; a run that gives
no value fails.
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
    band_pct: float              # the 95 % sampling band of a sigma estimate, else 0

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


SAMPLES = 60


def sigma_band_pct(n: int) -> float:
    """The 95 % band of a sigma estimated from n samples, 1.96 relative standard errors of
    1 / sqrt(2 (n - 1)) each: 18.0 % at 60 samples."""
    if n < 2:
        raise ValueError(f"a sigma from {n} samples has no band")
    return 196 / math.sqrt(2 * (n - 1))


def bench_deck(bench: str, sp: spec.Spec, kit_spec: spec.KitSpec, pump: Path, param: Path, seed: int | None) -> str:
    """A bench of benches/ on the sized pump, with the point's own supply, window and current."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    head = [f"* {bench} of {pump.parent.name}", f".param vdd={kit_spec.vdd_v}", f".param vlo={kit_spec.window_lo_v}",
            f".param vhi={kit_spec.window_hi_v}", f".param iref={sp.pump_current_ua * 1e-6}",
            f".param fref={sp.fref_hz:.6g}", ".param tphase=1e-9", ".param tedge=100e-12", f".include {param}",
            f".include {pump}"]
    if seed is not None:
        head.insert(1, f".option seed={seed}")
    return "\n".join(head) + "\n" + body


def op_deck(sp: spec.Spec, kit_spec: spec.KitSpec, pump: Path, param: Path) -> str:
    """The sized pump's operating point with OUT held at mid-window and UP and DN both on: each side
    then sits as in its own iout run, its pass and pre-charge switches open."""
    vdd = kit_spec.vdd_v
    return "\n".join([
        f"* operating point of {pump.parent.name}", f".include {param}", f".include {pump}",
        f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", f"ir vref ib {sp.pump_current_ua * 1e-6}",
        f"vup up 0 {vdd}", f"vdn dn 0 {vdd}", f"vout out 0 {kit_spec.window_mid_v}",
        "xdut vdd 0 ib up dn out chargepump",
        ".control", "op",
        "let a_on_v = v(xdut.a)", "let b_on_v = v(xdut.b)", "let vbpc_v = v(xdut.vbpc)", "let vbnc_v = v(xdut.vbnc)",
        "print a_on_v b_on_v vbpc_v vbnc_v", ".endc", ".end", ""])


def _one(job: tuple) -> dict[str, float]:
    kit, deck, folder, mismatch = job
    models = Models(kit, "tt", mismatch)
    try:
        title, body = deck.split("\n", 1)
        return figures(run(models, f"{title}\n{models.header()}{body}", Path(folder)))
    except SimError as err:
        print(f"check-prediction: {folder}: {err}", file=sys.stderr)
        return {}


def check_point(point: str, kit: str, tables: Path, work: Path, pool: ProcessPoolExecutor,
                charge: bool = False) -> list[Figure]:
    sp = spec.load(CASES / f"{point}.toml")
    ks = sp.kit(kit)
    out = work / f"{point}_{kit}"
    z = sizing.size(sp, kit, tables)
    sizing.write(z, sp, out, f"hoglet size tests/cases/{point}.toml --kit {kit}")
    pump, param = out / "chargepump.spice", out / "pump.param"
    # the charge bench first: it is the longest run, and the samples fill the other workers beside it
    jobs = [(kit, bench_deck("charge", sp, ks, pump, param, None), out / "charge", False)] if charge else []
    jobs += [(kit, op_deck(sp, ks, pump, param), out / "op", False),
             (kit, bench_deck("iout", sp, ks, pump, param, None), out / "tt", False)]
    jobs += [(kit, bench_deck("iout", sp, ks, pump, param, k), out / f"mc{k}", True) for k in range(1, SAMPLES + 1)]
    results = list(pool.map(_one, jobs))
    lock = results.pop(0) if charge else {}
    op, nominal, *draws = results
    p = z.predictions
    mm = [d["mismatch_mid_pct"] for d in draws if "mismatch_mid_pct" in d]
    sim_sigma = statistics.stdev(mm) if len(mm) == SAMPLES else None

    def fig(name: str, predicted: float, simulated: float | None) -> Figure:
        return Figure(kit, point, name, predicted, simulated, 0.0)

    figs = [fig("iup_mid_ua", p["iup_mid_ua"], nominal.get("iup_mid_ua")),
            fig("idn_mid_ua", p["idn_mid_ua"], nominal.get("idn_mid_ua")),
            fig("rout_up_mohm", p["rout_up_mid_mohm"], nominal.get("rout_up_mohm")),
            fig("rout_dn_mohm", p["rout_dn_mid_mohm"], nominal.get("rout_dn_mohm")),
            fig("ipump_dev_max_pct", p["ipump_dev_max_pct"], nominal.get("ipump_dev_max_pct")),
            Figure(kit, point, "mismatch_sigma_pct", p["mismatch_sigma_pct"], sim_sigma, sigma_band_pct(SAMPLES))]
    figs += [fig(name, p[name], op.get(name)) for name in ("a_on_v", "b_on_v", "vbpc_v", "vbnc_v")]
    if charge:
        slope = (lock["qnet_hi_fc"] - lock["qnet_lo_fc"]
                 if "qnet_hi_fc" in lock and "qnet_lo_fc" in lock else None)
        figs.append(fig("qnet_slope_fc", p["turn_on"]["qnet_slope_fc"], slope))
    return figs


def table(rows: list[tuple[Figure, str]]) -> str:
    out = ["| kit | point | figure | predicted | simulated | error % | 95 % band % | verdict |",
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
    a.add_argument("--charge", action="store_true", help="also the charge bench, once a point at tt")
    a.add_argument("--jobs", type=int, default=None, help="runs at once (default: the core count)")
    args = a.parse_args(argv)
    args.work = args.work.resolve()     # the decks include the sized pump from their own folders
    listed = listed_misses(args.pending)
    rows = []
    with ProcessPoolExecutor(max_workers=args.jobs or os.cpu_count() or 1) as pool:
        for point in args.points:
            for kit in args.kits:
                try:
                    figs = check_point(point, kit, args.tables, args.work, pool, args.charge)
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
