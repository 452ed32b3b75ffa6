"""The behavioural model's card for one corner (designs/sky130/chargepump.va), fitted to the figures
that a sign-off run of the extracted block printed: the DC currents and output resistance of the
iout bench, the 1 ns phase steps and lock charge of the charge bench, the 0.2 ns steps of
charge_small, and the leak bench's currents. Every parameter of the card names its figures.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SMALL_LEAD_S = 0.2e-9  # e2 of benches/charge_small.sp
TIME_RISE_MAX_S = 100e-9
TIME_RISE_MIN_S = 0.05e-9
KNEE_LEAST = 1e-9  # knee drop as a share of the current where a figure leaves none
KNEE_FIT_PCT = 0.02  # the knees' fit of mismatch_max and ipump_dev_max, a fifth of the check's 0.1 points

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CardError(ValueError):
    """A sign-off run whose figures the fit cannot use."""


def figures(text: str) -> dict[str, float]:
    """The `name = number` lines of an ngspice log (the last of each name)."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return {name: value for name, value in found.items() if math.isfinite(value)}


def number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise CardError(f"{text!r} is not a number")
    return float(match[1]) * _SUFFIX.get(match[2] or "", 1.0)


def deck_params(text: str) -> dict[str, float]:
    """The first value of each `.param name=value` of a deck that is a plain number."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = _PARAM.match(line.strip())
        if match and match[1].lower() not in found:
            try:
                found[match[1].lower()] = number(match[2])
            except CardError:
                continue
    return found


def read_run(folder: Path, need: tuple[str, ...]) -> dict[str, float]:
    """The figures of one run folder (run.log), every name of `need` present."""
    log = folder / "run.log"
    try:
        text = log.read_text()
    except (FileNotFoundError, NotADirectoryError):
        raise CardError(f"{log} is missing") from None
    except UnicodeDecodeError:
        raise CardError(f"{log} is garbled") from None
    found = figures(text)
    missing = [name for name in need if name not in found]
    if missing:
        raise CardError(f"{log} prints no {', '.join(missing)}")
    return found


# the bench and corner figures the fit reads
IOUT = ("iup_mid_ua", "idn_mid_ua", "rout_up_mohm", "rout_dn_mohm", "mismatch_max_pct", "ipump_dev_max_pct")
CHARGE = tuple(f"{kind}_{level}_pct" for kind in ("gup", "gdn") for level in ("lo", "mid", "hi")) + (
    "qnet_lo_fc", "qnet_mid_fc", "qnet_hi_fc", "idd_avg_ua")
SMALL = ("gs_u2_pct", "gs_d2_pct")
LEAK = ("il_lo_a", "il_mid_a", "il_hi_a")
CORNER = ("vdd", "vlo", "vhi", "iref", "fref", "tphase", "tedge")


@dataclass(frozen=True)
class Corner:
    vdd: float
    vlo: float
    vhi: float
    iref: float
    fref: float
    tphase: float
    tedge: float
    tpulse: float

    @property
    def vmid(self) -> float:
        return (self.vlo + self.vhi) / 2

    @property
    def half(self) -> float:
        return (self.vhi - self.vlo) / 2

    @property
    def width(self) -> float:
        """A lock pulse between the crossings of half the supply."""
        return self.tpulse + self.tedge


@dataclass(frozen=True)
class Side:
    """One side's DC current and turn-on. Delays at vlo, mid and vhi; the knee is the tanh width
    of the compliance at its rail."""
    current: float
    rout: float
    knee: float
    delay: tuple[float, float, float]
    rise: float


@dataclass(frozen=True)
class Card:
    corner: Corner
    up: Side
    dn: Side
    charge: tuple[float, float, float]
    idd: float
    leak: tuple[float, float, float]


# DC currents, as in chargepump.va
def up_dc(c: Corner, rout: float, current: float, knee: float, v: float) -> float:
    return (current - (v - c.vmid) / rout) * math.tanh((c.vdd - v) / knee)


def dn_dc(c: Corner, rout: float, current: float, knee: float, v: float) -> float:
    return (current + (v - c.vmid) / rout) * math.tanh(v / knee)


def window(c: Corner, v: float, points: tuple[float, float, float]) -> float:
    s = min(max((v - c.vmid) / c.half, -1.0), 1.0)
    lo, mid, hi = points
    return mid + s * (hi - lo) / 2 + s * s * (hi + lo - 2 * mid) / 2


def ramp_area(a: float, b: float, delay: float, rise: float) -> float:
    """Integral from a to b of the turn-on ramp, 0 before delay and 1 after delay + rise."""
    def upto(t: float) -> float:
        if t <= delay:
            return 0.0
        if t <= delay + rise:
            return (t - delay) ** 2 / (2 * rise)
        return rise / 2 + t - delay - rise
    return upto(b) - upto(a)


def knee_width(distance: float, current: float, drop: float) -> float:
    """The tanh width that takes `drop` off `current` at `distance` from the rail."""
    share = min(max(drop / current, KNEE_LEAST), 0.5)
    return distance / math.atanh(1 - share)


def window_figures(c: Corner, up: tuple[float, float, float], dn: tuple[float, float, float]) -> tuple[float, float]:
    """mismatch_max_pct and ipump_dev_max_pct over the iout bench's 111 points, each side (current,
    rout, knee)."""
    points = [c.vlo + k * (c.vhi - c.vlo) / 110 for k in range(111)]
    iu = [up_dc(c, up[1], up[0], up[2], v) for v in points]
    id_ = [dn_dc(c, dn[1], dn[0], dn[2], v) for v in points]
    mismatch = max(abs(200 * (u - d) / (u + d)) for u, d in zip(iu, id_))
    deviation = max(max(abs(u - iu[55]) / iu[55] for u in iu), max(abs(d - id_[55]) / id_[55] for d in id_))
    return mismatch, 100 * deviation


def fit_knees(c: Corner, iup: float, idn: float, rup: float, rdn: float, mismatch_pct: float,
              deviation_pct: float) -> tuple[float, float]:
    """The knee widths that come nearest the iout bench's largest mismatch and deviation. The
    deviation is one side's drop at its own rail; the mismatch is taken at either end, and the knee
    it leaves free gets no drop. The transistors' currents also bend inside the window, so the
    two figures need not fit exactly (0.006 points apart at fs_hot)."""
    h = c.half
    up_hi, dn_lo = iup - h / rup, idn - h / rdn
    dn_hi, up_lo = idn + h / rdn, iup + h / rup
    m = mismatch_pct / 200

    def drops_for(other: float, side_at: float) -> list[float]:
        # the side's current at that end for abs(mismatch) = m: (i - o) / (i + o) = +-m
        return [side_at - other * (1 + sign * m) / (1 - sign * m) for sign in (1, -1)]

    candidates: list[tuple[float, float]] = []
    dn_drop = deviation_pct / 100 * idn - h / rdn
    candidates += [(ku, dn_drop) for ku in drops_for(dn_hi, up_hi)] + [(0.0, dn_drop)]
    up_drop = deviation_pct / 100 * iup - h / rup
    candidates += [(up_drop, kd) for kd in drops_for(up_lo, dn_lo)] + [(up_drop, 0.0)]
    best: tuple[float, tuple[float, float]] | None = None
    for ku, kd in candidates:
        if ku < 0 or kd < 0:
            continue
        knees = (knee_width(c.vdd - c.vhi, up_hi, ku), knee_width(c.vlo, dn_lo, kd))
        got = window_figures(c, (iup, rup, knees[0]), (idn, rdn, knees[1]))
        error = max(abs(got[0] - mismatch_pct), abs(got[1] - deviation_pct))
        if best is None or error < best[0]:
            best = (error, knees)
    if best is None or best[0] > KNEE_FIT_PCT:
        raise CardError(f"no knee gives mismatch_max {mismatch_pct:.4f} % and deviation {deviation_pct:.4f} %"
                        + (f" (best {best[0]:.4f} points off)" if best else ""))
    return best[1]


def fit_delay(c: Corner, share: float, rise: float) -> float:
    """The delay whose ramp carries `share` of the current on average over the phase error that
    follows the locked overlap (tpulse + tedge to that plus tphase)."""
    a, b = c.width, c.width + c.tphase
    if not 0 < share < 1:
        raise CardError(f"a phase step of {share:.3f} of iref x tphase cannot be fitted by a ramp")
    early, late = a - rise - 1e-9, b
    for _ in range(200):
        delay = (early + late) / 2
        if ramp_area(a, b, delay, rise) / c.tphase > share:
            early = delay
        else:
            late = delay
    return (early + late) / 2


def fit_side(c: Corner, steps: dict[str, float], small: float) -> tuple[tuple[float, float, float], float]:
    """Delays at vlo, mid and vhi and the rise. `steps` are each level's 1 ns step and `small` the
    0.2 ns step at mid, as a share of the side's own current."""
    def miss(rise: float) -> float:
        delay = fit_delay(c, steps["mid"], rise)
        return ramp_area(c.width, c.width + SMALL_LEAD_S, delay, rise) / SMALL_LEAD_S - small

    # a slower rise is flatter, so the 0.2 ns step climbs to the 1 ns one
    if miss(TIME_RISE_MAX_S) <= 0:
        rise = TIME_RISE_MAX_S
    elif miss(TIME_RISE_MIN_S) >= 0:
        rise = TIME_RISE_MIN_S
    else:
        fast, slow = TIME_RISE_MIN_S, TIME_RISE_MAX_S
        for _ in range(200):
            rise = math.sqrt(fast * slow)
            if miss(rise) > 0:
                slow = rise
            else:
                fast = rise
        rise = math.sqrt(fast * slow)
    return (fit_delay(c, steps["lo"], rise), fit_delay(c, steps["mid"], rise), fit_delay(c, steps["hi"], rise)), rise


def fit(c: Corner, iout: dict[str, float], charge: dict[str, float], small: dict[str, float],
        leak: dict[str, float]) -> Card:
    iup, idn = iout["iup_mid_ua"] * 1e-6, iout["idn_mid_ua"] * 1e-6
    rup, rdn = iout["rout_up_mohm"] * 1e6, iout["rout_dn_mohm"] * 1e6
    kup, kdn = fit_knees(c, iup, idn, rup, rdn, iout["mismatch_max_pct"], iout["ipump_dev_max_pct"])
    levels = {"lo": c.vlo, "mid": c.vmid, "hi": c.vhi}
    at_up = {name: up_dc(c, rup, iup, kup, v) for name, v in levels.items()}
    at_dn = {name: dn_dc(c, rdn, idn, kdn, v) for name, v in levels.items()}

    # each step, iref x tphase less its error, as a share of the side's own current
    def steps(kind: str, at: dict[str, float]) -> dict[str, float]:
        return {name: (1 - charge[f"{kind}_{name}_pct"] / 100) * c.iref / at[name] for name in levels}

    up_delays, up_rise = fit_side(c, steps("gup", at_up), (1 - small["gs_u2_pct"] / 100) * c.iref / at_up["mid"])
    dn_delays, dn_rise = fit_side(c, steps("gdn", at_dn), (1 - small["gs_d2_pct"] / 100) * c.iref / at_dn["mid"])
    leak_points = (leak["il_lo_a"], leak["il_mid_a"], leak["il_hi_a"])

    # the edges carry what the ramps and the leakage leave of the lock charge
    period = 1 / c.fref

    def edges(k: int, name: str) -> float:
        ramps = (at_up[name] * ramp_area(0, c.width, up_delays[k], up_rise)
                 - at_dn[name] * ramp_area(0, c.width, dn_delays[k], dn_rise))
        return charge[f"qnet_{name}_fc"] * 1e-15 - ramps + leak_points[k] * (period - c.width)

    idd = charge["idd_avg_ua"] * 1e-6 - at_up["mid"] * ramp_area(0, c.width, up_delays[1], up_rise) / period
    return Card(c, Side(iup, rup, kup, up_delays, up_rise), Side(idn, rdn, kdn, dn_delays, dn_rise),
                (edges(0, "lo"), edges(1, "mid"), edges(2, "hi")), idd, leak_points)


def text(card: Card, corner: str, source: str) -> str:
    c, up, dn = card.corner, card.up, card.dn
    rows = [
        ("vlo", c.vlo, "the corner's vlo"), ("vhi", c.vhi, "the corner's vhi"), ("iref", c.iref, "the corner's iref"),
        ("iup", up.current, "iout.iup_mid_ua"), ("idn", dn.current, "iout.idn_mid_ua"),
        ("rup", up.rout, "iout.rout_up_mohm"), ("rdn", dn.rout, "iout.rout_dn_mohm"),
        ("kup", up.knee, "iout.mismatch_max_pct, iout.ipump_dev_max_pct"),
        ("kdn", dn.knee, "iout.mismatch_max_pct, iout.ipump_dev_max_pct"),
        ("trup", up.rise, "charge_small.gs_u2_pct, charge.gup_mid_pct"),
        ("tdup_lo", up.delay[0], "charge.gup_lo_pct"), ("tdup_mid", up.delay[1], "charge.gup_mid_pct"),
        ("tdup_hi", up.delay[2], "charge.gup_hi_pct"),
        ("trdn", dn.rise, "charge_small.gs_d2_pct, charge.gdn_mid_pct"),
        ("tddn_lo", dn.delay[0], "charge.gdn_lo_pct"), ("tddn_mid", dn.delay[1], "charge.gdn_mid_pct"),
        ("tddn_hi", dn.delay[2], "charge.gdn_hi_pct"),
        ("qlo", card.charge[0], "charge.qnet_lo_fc less the ramps"),
        ("qmid", card.charge[1], "charge.qnet_mid_fc less the ramps"),
        ("qhi", card.charge[2], "charge.qnet_hi_fc less the ramps"),
        ("idd", card.idd, "charge.idd_avg_ua less the up ramp"),
        ("ileak_lo", card.leak[0], "leak.il_lo_a (85 C)"), ("ileak_mid", card.leak[1], "leak.il_mid_a (85 C)"),
        ("ileak_hi", card.leak[2], "leak.il_hi_a (85 C)"),
    ]
    lines = [f"* chargepump_{corner}.lib: written by python -m hoglet.model_card from {source}; do not edit",
             f"* the behavioural model at {corner} (designs/sky130/chargepump.va); each parameter names its figures",
             ".model chargepump_card chargepump_va"]
    lines += [f"+ {name}={value:.9g}  $ {where}" for name, value, where in rows]
    return "\n".join(lines) + "\n"


def corner_of(spec: Path, corner: str, tpulse: float) -> Corner:
    deck = spec / "charge" / corner / "run.sp"
    try:
        params = deck_params(deck.read_text())
    except (FileNotFoundError, NotADirectoryError):
        raise CardError(f"{deck} is missing") from None
    missing = [name for name in CORNER if name not in params]
    if missing:
        raise CardError(f"{deck} sets no {', '.join(missing)}")
    return Corner(*(params[name] for name in CORNER), tpulse=tpulse)


def card_for(spec: Path, corner: str, tpulse: float) -> Card:
    c = corner_of(spec, corner, tpulse)
    leak_folder = spec / "leak" / f"{corner}_temp_85"
    return fit(c, read_run(spec / "iout" / corner, IOUT), read_run(spec / "charge" / corner, CHARGE),
               read_run(spec / "charge_small" / corner, SMALL), read_run(leak_folder, LEAK))


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.model_card")
    a.add_argument("--spec", type=Path, default=Path("build/signoff/chargepump_sky130/spec"),
                   help="a sign-off run's spec folder (run.log of iout, charge, charge_small, leak)")
    a.add_argument("--param", type=Path, default=Path("designs/sky130/pump.param"), help="the design's tpulse")
    a.add_argument("--corners", default="tt")
    a.add_argument("--source", required=True, help="the run, as the card's first line names it")
    a.add_argument("--out", type=Path, default=Path("designs/sky130/model"))
    args = a.parse_args(argv)
    try:
        tpulse = deck_params(args.param.read_text()).get("tpulse")
        if tpulse is None:
            raise CardError(f"{args.param} sets no tpulse")
        cards = {corner: card_for(args.spec, corner, tpulse) for corner in args.corners.split(",")}
    except (CardError, OSError) as e:
        print(f"model-card: FAIL {e}")
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for corner, card in cards.items():
        path = args.out / f"chargepump_{corner}.lib"
        path.write_text(text(card, corner, args.source))
        print(f"model-card: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
