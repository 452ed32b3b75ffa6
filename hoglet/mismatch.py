"""Pelgrom mismatch coefficients of a kit's core devices, fitted from one fixed-seed Monte Carlo deck
per kit and device at tt, 27 C, and the sigma of a mirror pair's current ratio they predict.

The deck holds many pairs of equal devices at three sizes, all on one gate sweep at a fixed drain
voltage, each device behind its own 0 V ammeter. Every instance draws its own mismatch while ngspice
expands the netlist:
  SKY130 (tt_mm): the subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 compute their
    delvto inside the subcircuit from AGAUSS(0,1.0,1) times sw_mm_vth0_... / sqrt(l*w*mult)
    (continuous/models_fet.spice, models_global.spice), so each expansion of the subcircuit draws
    anew. Only the threshold varies; the nfet term also carries the factors
    (0.008*8/l+0.992)(0.035*7/w+0.965)(0.001*56/(w*l)+0.999), which lift small devices above the law.
  SG13G2 (mos_tt_mismatch): the subcircuits sg13_lv_nmos and sg13_lv_pmos pass agauss() expressions
    as instance parameters of the PSP device (sg13g2_moslv_mod_mismatch.lib): delvto and factuo
    scaled by 1/sqrt(m*l*w), and w and l each varied by a fixed 4 nm and 2 nm, so each instance
    draws its own.
The seed: `.option seed=N` in the deck fixes the draws on ngspice 45: runs with the same N printed
the same currents on both kits, on SKY130 with the line right after .lib and at the end of the
netlist alike, and another N other currents. `set rndseed=N` in .spiceinit did not: three SKY130
runs with it printed three different currents, so it is not used. Each device deck has its own
seed (SEEDS), so the nmos and pmos fits do not share their draws.

Per pair (devices a and b) the deck prints, for each device, the gate voltage at a constant drain
current per square J_WEAK_A * W/L (moderate to weak inversion, gm/ID about 15-30 /V) with gm/ID
there, and the drain current at a common gate voltage VOV_V above the pair's mean weak-point gate
voltage (strong inversion, gm/ID about 5-9 /V) with gm/ID there. With dVT and e = dbeta/beta of the
pair (a less b), to first order
    dVGS(weak) = dVT - e / gm_id_weak        dI/I(strong) = e - gm_id_strong * dVT
and the two equations are solved for dVT and e pair by pair. The weak point is found on ln|ID|
(linear in VGS there, so the 3 mV sweep step moves it by microvolts), gm/ID is d ln|ID| / dVGS, and
the deck keeps only the ammeter currents (`save`) and drops each pair's work vectors (`unlet`),
which keeps ngspice's control block from dominating the run. sigma(dVT) = AVT / sqrt(WL) and
sigma(e) = Abeta / sqrt(WL) are fitted by weighted least squares through the origin in 1/sqrt(WL)
over the sizes (fit_law); how far each size lies from the law is kept with the fit.

Command line: python -m hoglet.mismatch --kit sky130 --out build/tables/sky130
"""
from __future__ import annotations

import argparse
import json
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoglet.design import DEVICE_NAMES
from hoglet.kits import KitError, kit_path
from hoglet.ngspice import Models, SimError, figures, run


class MismatchError(RuntimeError):
    """A fit the tool refuses, or a coefficient file it cannot read; the message names the cause."""


# The bias of every deck: a constant drain current per square for the weak point, the strong point
# VOV_V above it, one gate sweep in steps of STEP_V.
J_WEAK_A = 0.1e-6
VOV_V = 0.3
STEP_V = 0.003
CORNER = "tt"
TEMP_C = 27.0
MIN_PAIRS = 50      # per size: the relative standard error of a sigma is 1/sqrt(2 (n - 1)), 10 %
MIN_SIZES = 3       # distinct areas W x L, so the law itself is tested


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float

    def __post_init__(self) -> None:
        if not (self.w_um > 0 and self.l_um > 0):
            raise MismatchError(f"size {self.w_um} x {self.l_um} um is not a device")

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um


# Default sizes: W x L = 4 x 1, 10 x 2 and 25 x 4 um, area 4 to 100 um2, below the pump's sized
# sources (designs/sky130/sizing.json: MP 62.76 x 3 um, MN 21.2 x 6 um) and inside the model
# bins (SKY130 nfet_01v8 and pfet_01v8: W 0.42 to 1010 um, L 0.15 to 20.2 um; the SG13G2 PSP models
# are not binned). Smaller devices are left out: the SKY130 nfet's mismatch term grows above the law
# as W and L shrink; the factors in the docstring above are 1.50 at 1 x 0.5 um against 1.10, 1.02
# and 0.98 at these three sizes.
SIZES = (Size(4, 1), Size(10, 2), Size(25, 4))
PAIRS = 100
SEEDS = {"nmos": 101, "pmos": 102}


@dataclass(frozen=True)
class Bench:
    """Where a kit's device is biased in the deck: drain and gate magnitudes; pmos runs with its
    source and bulk at 0 V and negative drain and gate."""
    kit: str
    device: str
    vds_v: float
    sweep_v: tuple[float, float]

    @property
    def cell(self) -> str:
        return DEVICE_NAMES[self.kit][self.device]

    @property
    def sign(self) -> int:
        return 1 if self.device == "nmos" else -1

    def geometry(self, size: Size) -> str:
        if self.kit == "sky130":       # the kit's models scale instance sizes by 1 um
            return f"w={size.w_um:g} l={size.l_um:g}"
        return f"w={size.w_um:g}u l={size.l_um:g}u"


BENCHES = {
    ("sky130", "nmos"): Bench("sky130", "nmos", 0.9, (0.35, 1.0)),
    ("sky130", "pmos"): Bench("sky130", "pmos", 0.9, (0.75, 1.5)),
    ("sg13g2", "nmos"): Bench("sg13g2", "nmos", 0.6, (0.0, 0.65)),
    ("sg13g2", "pmos"): Bench("sg13g2", "pmos", 0.6, (0.15, 0.8)),
}
DEVICES = ("nmos", "pmos")


def bench(kit: str, device: str) -> Bench:
    kit_path(kit)
    if (kit, device) not in BENCHES:
        raise MismatchError(f"no mismatch bench for device {device!r} on kit {kit!r}")
    return BENCHES[(kit, device)]


@dataclass(frozen=True)
class Coefficients:
    """Pelgrom coefficients of a pair: sigma(dVT) = AVT / sqrt(WL), sigma(dbeta/beta) = Abeta / sqrt(WL)."""
    kit: str
    device: str
    avt_mv_um: float
    abeta_pct_um: float

    def __post_init__(self) -> None:
        for name in ("avt_mv_um", "abeta_pct_um"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise MismatchError(f"{self.kit} {self.device}: {name} = {value!r} is not a coefficient")


def sigma_ratio(gm_over_id_per_v: float, w_um: float, l_um: float, coeffs: Coefficients) -> float:
    """Sigma of a mirror pair's current ratio dI/I as a fraction, both devices W x L at the given
    gm/ID: sqrt((gm/ID * AVT / sqrt(WL))^2 + (Abeta / sqrt(WL))^2)."""
    if not (gm_over_id_per_v > 0 and w_um > 0 and l_um > 0):
        raise MismatchError(f"sigma_ratio needs gm/ID, W and L above zero, not {gm_over_id_per_v}, "
                            f"{w_um}, {l_um}")
    root = math.sqrt(w_um * l_um)
    vt_v = coeffs.avt_mv_um * 1e-3 / root
    beta = coeffs.abeta_pct_um * 1e-2 / root
    return math.hypot(gm_over_id_per_v * vt_v, beta)


# ---------------------------------------------------------------------------------------------
# The deck


def _name(pair: int, side: str) -> str:
    return f"{pair}{side}"


def deck(b: Bench, sizes: tuple[Size, ...], pairs: int, seed: int) -> str:
    """One fixed-seed Monte Carlo deck of `pairs` pairs at each size. Per device k it prints
    vw_v_k (gate voltage at the weak current), gw_pv_k (gm/ID there), is_a_k (drain current at the
    pair's strong gate voltage) and gs_pv_k (gm/ID there); signs as the device's polarity."""
    s = b.sign
    lo, hi = b.sweep_v
    header = Models(b.kit, CORNER, mismatch=True).header()
    lines = [f"* hoglet mismatch: {b.kit} {b.device} ({b.cell}), {pairs} pairs at each of "
             + ", ".join(f"{z.w_um:g} x {z.l_um:g} um" for z in sizes) + f"; {CORNER} mismatch, "
             f"{TEMP_C:g} C, seed {seed}",
             header.rstrip(), f".option seed={seed}", f".temp {TEMP_C:g}",
             f"vd d 0 {s * b.vds_v:g}", "vg g 0 0"]
    control = [".control", "save " + " ".join(f"i(vd{_name(p, side)})" for p in range(1, pairs * len(sizes) + 1)
                                          for side in "ab"),
               f"dc vg {s * lo:g} {s * hi:g} {s * STEP_V:g}"]
    p = 0
    for z in sizes:
        ln_weak = math.log(J_WEAK_A * z.w_um / z.l_um)
        lines.append(f"* W = {z.w_um:g} um, L = {z.l_um:g} um: pairs {p + 1} to {p + pairs}")
        for _ in range(pairs):
            p += 1
            for side in "ab":
                k = _name(p, side)
                lines += [f"vd{k} d d{k} 0", f"x{k} d{k} g 0 0 {b.cell} {b.geometry(z)}"]
                control += [f"let l{k} = ln(abs(i(vd{k})))", f"let g{k} = abs(deriv(l{k}))",
                            f"meas dc vw_v_{k} when l{k}={ln_weak:.8g}",
                            f"meas dc gw_pv_{k} find g{k} when l{k}={ln_weak:.8g}"]
            control.append(f"let vs_{p} = (vw_v_{p}a + vw_v_{p}b) / 2 + {s * VOV_V:g}")
            for side in "ab":
                k = _name(p, side)
                control += [f"meas dc is_a_{k} find i(vd{k}) at=$&vs_{p}",
                            f"meas dc gs_pv_{k} find g{k} at=$&vs_{p}"]
            control.append(f"unlet l{p}a g{p}a l{p}b g{p}b vs_{p}")
    return "\n".join(lines + control + [".endc", ".end", ""])


# ---------------------------------------------------------------------------------------------
# From the printed figures to the fit


@dataclass(frozen=True)
class Spread:
    """The spread of one size's pairs: sample sigmas (n - 1) of dVT and dbeta/beta."""
    size: Size
    pairs: int
    sigma_dvt_mv: float
    sigma_dbeta_pct: float
    gm_id_weak_per_v: float
    gm_id_strong_per_v: float


def pair_values(figs: dict[str, float], first: int, pairs: int) -> tuple[np.ndarray, np.ndarray,
                                                                         float, float]:
    """dVT in V and dbeta/beta as fractions of pairs first .. first + pairs - 1, and the mean gm/ID
    at the weak and the strong point. A figure missing from the run raises, naming it."""
    def get(name: str) -> float:
        if name not in figs:
            raise MismatchError(f"the deck printed no {name}")
        value = figs[name]
        if not math.isfinite(value):
            raise MismatchError(f"the deck printed {name} = {value}")
        return value

    dvt, dbeta, gws, gss = [], [], [], []
    for p in range(first, first + pairs):
        v = {side: abs(get(f"vw_v_{p}{side}")) for side in "ab"}
        i = {side: abs(get(f"is_a_{p}{side}")) for side in "ab"}
        gw = (get(f"gw_pv_{p}a") + get(f"gw_pv_{p}b")) / 2
        gs = (get(f"gs_pv_{p}a") + get(f"gs_pv_{p}b")) / 2
        if not (gw > gs > 0):
            raise MismatchError(f"pair {p}: gm/ID {gw:.3g} /V at the weak point is not above "
                                f"{gs:.3g} /V at the strong point")
        a = v["a"] - v["b"]
        r = (i["a"] - i["b"]) / ((i["a"] + i["b"]) / 2)
        e = (r + gs * a) / (1 - gs / gw)
        dvt.append(a + e / gw)
        dbeta.append(e)
        gws.append(gw)
        gss.append(gs)
    return np.array(dvt), np.array(dbeta), float(np.mean(gws)), float(np.mean(gss))


def spreads(figs: dict[str, float], sizes: tuple[Size, ...], pairs: int) -> tuple[Spread, ...]:
    out = []
    for n, z in enumerate(sizes):
        dvt, dbeta, gw, gs = pair_values(figs, n * pairs + 1, pairs)
        out.append(Spread(z, pairs, float(np.std(dvt, ddof=1)) * 1e3, float(np.std(dbeta, ddof=1)) * 1e2,
                          gw, gs))
    return tuple(out)


@dataclass(frozen=True)
class Law:
    """A fit of sigma = A / sqrt(WL) through the origin; per size, (sigma / law - 1) in %."""
    a_um: float
    deviation_pct: tuple[float, ...]

    @property
    def worst_pct(self) -> float:
        return max(self.deviation_pct, key=abs)


def fit_law(sizes: tuple[Size, ...], sigmas: tuple[float, ...]) -> Law:
    """Weighted least squares of sigma against x = 1 / sqrt(WL) through the origin. The sampling
    error of each size's sigma is proportional to the law's sigma (A x / sqrt(2 (n - 1)) with n
    pairs alike at every size), so each size is weighted by 1 / x^2 and minimizing
    sum((s - A x)^2 / x^2) gives A = mean(s / x): every size counts alike, where an unweighted fit
    would follow the smallest device alone."""
    if len(sizes) != len(sigmas):
        raise MismatchError(f"{len(sizes)} sizes but {len(sigmas)} sigmas")
    if len({z.area_um2 for z in sizes}) < MIN_SIZES:
        raise MismatchError(f"a fit needs at least {MIN_SIZES} distinct areas W x L, got "
                            + ", ".join(f"{z.w_um:g} x {z.l_um:g}" for z in sizes))
    x = np.array([1 / math.sqrt(z.area_um2) for z in sizes])
    s = np.array(sigmas, dtype=float)
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise MismatchError(f"sigmas {sigmas} are not all finite and positive")
    a = float(np.mean(s / x))
    if not a > 0:
        raise MismatchError("no spread at any size: the deck drew no mismatch")
    return Law(a, tuple(float(100 * (si / (a * xi) - 1)) for si, xi in zip(s, x)))


@dataclass(frozen=True)
class Fit:
    coefficients: Coefficients
    spreads: tuple[Spread, ...]
    vt_law: Law
    beta_law: Law
    seed: int

    @property
    def samples(self) -> int:
        return sum(sp.pairs for sp in self.spreads)

    def record(self) -> dict:
        c = self.coefficients
        return {
            "kit": c.kit, "device": c.device, "cell": DEVICE_NAMES[c.kit][c.device],
            "avt_mv_um": round(c.avt_mv_um, 4), "abeta_pct_um": round(c.abeta_pct_um, 5),
            "samples": self.samples, "sizes": [[sp.size.w_um, sp.size.l_um] for sp in self.spreads],
            "seed": self.seed, "corner": CORNER, "temp_c": TEMP_C,
            "per_size": [{"w_um": sp.size.w_um, "l_um": sp.size.l_um, "pairs": sp.pairs,
                          "sigma_dvt_mv": round(sp.sigma_dvt_mv, 5),
                          "sigma_dbeta_pct": round(sp.sigma_dbeta_pct, 5),
                          "dvt_law_deviation_pct": round(dv, 2), "dbeta_law_deviation_pct": round(db, 2),
                          "gm_id_weak_per_v": round(sp.gm_id_weak_per_v, 3),
                          "gm_id_strong_per_v": round(sp.gm_id_strong_per_v, 3)}
                         for sp, dv, db in zip(self.spreads, self.vt_law.deviation_pct,
                                               self.beta_law.deviation_pct)],
            "sampling_error_pct": round(100 / math.sqrt(2 * (min(sp.pairs for sp in self.spreads) - 1)), 2),
        }


def fit_spreads(kit: str, device: str, found: tuple[Spread, ...], seed: int) -> Fit:
    """The Pelgrom fit of a device from its spreads; refuses fewer than MIN_PAIRS pairs a size."""
    few = [sp for sp in found if sp.pairs < MIN_PAIRS]
    if few:
        raise MismatchError(f"{kit} {device}: " + ", ".join(f"{sp.pairs} pairs at {sp.size.w_um:g} x "
                            f"{sp.size.l_um:g} um" for sp in few) + f"; a fit needs {MIN_PAIRS} a size")
    sizes = tuple(sp.size for sp in found)
    vt = fit_law(sizes, tuple(sp.sigma_dvt_mv for sp in found))
    beta = fit_law(sizes, tuple(sp.sigma_dbeta_pct for sp in found))
    return Fit(Coefficients(kit, device, vt.a_um, beta.a_um), found, vt, beta, seed)


def fit(kit: str, device: str, work: Path, sizes: tuple[Size, ...] = SIZES, pairs: int = PAIRS,
        seed: int | None = None) -> Fit:
    """Run the device's one Monte Carlo deck in `work` and fit it."""
    b = bench(kit, device)
    if pairs < MIN_PAIRS:
        raise MismatchError(f"{kit} {device}: {pairs} pairs a size; a fit needs {MIN_PAIRS}")
    seed = SEEDS[device] if seed is None else seed
    try:
        text = run(Models(kit, CORNER, mismatch=True), deck(b, sizes, pairs, seed), work, "pelgrom")
    except SimError as err:
        raise MismatchError(f"{kit} {device}: {err}") from err
    return fit_spreads(kit, device, spreads(figures(text), sizes, pairs), seed)


# ---------------------------------------------------------------------------------------------
# The coefficient file


def write(path: Path, fits: tuple[Fit, ...]) -> None:
    """build/tables/KIT/pelgrom.json: one record per device. Written whole or not at all."""
    kits = {f.coefficients.kit for f in fits}
    if len(kits) != 1:
        raise MismatchError(f"one pelgrom.json holds one kit, not {sorted(kits)}")
    body = {"kit": kits.pop(), "made_by": "python -m hoglet.mismatch", "fits": [f.record() for f in fits]}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.part")
    tmp.write_text(json.dumps(body, indent=1) + "\n")
    os.replace(tmp, path)


def load(path: Path) -> dict[str, Coefficients]:
    """The coefficients in a pelgrom.json, by device; a missing or garbled file raises naming it."""
    try:
        body = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file (make it with python -m hoglet.mismatch)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise MismatchError(f"{path}: not readable as JSON ({err})") from None
    try:
        out = {}
        for rec in body["fits"]:
            c = Coefficients(str(rec["kit"]), str(rec["device"]), rec["avt_mv_um"], rec["abeta_pct_um"])
            if c.kit != body["kit"] or c.device not in DEVICES or c.device in out:
                raise MismatchError(f"record {c.kit} {c.device} does not belong in this file")
            out[c.device] = c
    except (KeyError, TypeError, AttributeError) as err:
        raise MismatchError(f"{path}: garbled, {type(err).__name__} {err}") from None
    except MismatchError as err:
        raise MismatchError(f"{path}: {err}") from None
    if not out:
        raise MismatchError(f"{path}: holds no fit")
    return out


# ---------------------------------------------------------------------------------------------


def _size(text: str) -> Size:
    try:
        w, l = (float(t) for t in text.lower().split("x"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"size {text!r} is not W x L in um, e.g. 10x2") from None
    return Size(w, l)


def main(argv: list[str] | None = None) -> int:
    """Fit both devices of a kit and write OUT/pelgrom.json; a failure raises (KitError,
    MismatchError) and writes nothing."""
    ap = argparse.ArgumentParser(prog="python -m hoglet.mismatch", description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", required=True, type=Path, help="folder of pelgrom.json, e.g. build/tables/sky130")
    ap.add_argument("--sizes", type=lambda t: tuple(_size(s) for s in t.split(",")), default=SIZES,
                    help="W x L in um, comma separated (default 4x1,10x2,25x4)")
    ap.add_argument("--pairs", type=int, default=PAIRS, help=f"pairs a size (default {PAIRS})")
    args = ap.parse_args(argv)
    kit_path(args.kit)
    fits = tuple(fit(args.kit, dev, args.out / "work" / f"mismatch_{dev}", args.sizes, args.pairs)
                 for dev in DEVICES)
    write(args.out / "pelgrom.json", fits)
    for f in fits:
        c = f.coefficients
        print(f"{c.kit} {c.device}: AVT = {c.avt_mv_um:.3f} mV um, Abeta = {c.abeta_pct_um:.4f} % um "
              f"({f.samples} pairs, seed {f.seed})")
        for sp, dv, db in zip(f.spreads, f.vt_law.deviation_pct, f.beta_law.deviation_pct):
            print(f"  {sp.size.w_um:g} x {sp.size.l_um:g} um: sigma dVT {sp.sigma_dvt_mv:.3f} mV "
                  f"({dv:+.1f} % from the law), sigma dbeta/beta {sp.sigma_dbeta_pct:.4f} % ({db:+.1f} %), "
                  f"gm/ID {sp.gm_id_weak_per_v:.1f} and {sp.gm_id_strong_per_v:.1f} /V")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wrote {args.out / 'pelgrom.json'}; ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KitError, MismatchError) as err:
        print(f"hoglet mismatch: {err}", file=sys.stderr)
        sys.exit(1)
