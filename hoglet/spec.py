"""The specification as frozen dataclasses, read from TOML (specs/cp_10u.toml).

A missing, unknown or garbled key, a window outside the rails, a supply other than the corners',
a pump current outside 1-50 uA or a kit that is not on this machine stops with a SpecError naming
the key; nothing is written. The corners and rows are those of the limits file each kit names, a
path taken from the specification's own folder.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hoglet.kits import KitError, kit_path

CURRENT_RANGE_UA = (1.0, 50.0)


class SpecError(ValueError):
    """A specification the tool refuses; the message names the key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float


@dataclass(frozen=True)
class KitSpec:
    kit: str
    vdd_v: float
    window_lo_v: float
    window_hi_v: float
    limits: Path
    corners: tuple[Corner, ...]
    bounds: dict = field(default_factory=dict)    # each row of the limits file: name -> (min, max)

    @property
    def window_mid_v(self) -> float:
        return (self.window_lo_v + self.window_hi_v) / 2


@dataclass(frozen=True)
class Spec:
    name: str
    pump_current_ua: float
    crystal_mhz: float
    reference_divider: int
    lo_divider: int
    kits: dict

    @property
    def fref_hz(self) -> float:
        return self.crystal_mhz * 1e6 / self.reference_divider

    @property
    def period_s(self) -> float:
        return 1.0 / self.fref_hz

    def kit(self, name: str) -> KitSpec:
        if name not in self.kits:
            raise SpecError(f"the specification has no [kit.{name}]")
        return self.kits[name]


TOP = {"name": str, "pump_current_ua": float, "crystal_mhz": float, "reference_divider": int,
       "lo_divider": int, "kit": dict}
KIT = {"vdd_v": float, "window_lo_v": float, "window_hi_v": float, "limits": str}


def _typed(value, kind, key: str):
    if kind is float:
        ok = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    elif kind is int:
        ok = isinstance(value, int) and not isinstance(value, bool)
    else:
        ok = isinstance(value, kind)
    if not ok:
        raise SpecError(f"key {key} = {value!r} is not a {kind.__name__}")
    return kind(value) if kind in (int, float) else value


def _keys(table: dict, schema: dict, where: str) -> dict:
    for key in table:
        if key not in schema:
            raise SpecError(f"unknown key {where}{key}")
    out = {}
    for key, kind in schema.items():
        if key not in table:
            raise SpecError(f"key {where}{key} is missing")
        out[key] = _typed(table[key], kind, where + key)
    return out


def corners(limits: Path, key: str) -> tuple[Corner, ...]:
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise SpecError(f"key {key}: limits file {limits} is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"key {key}: limits file {limits} is garbled: {e}") from None
    out = []
    for c in data.get("corner", []):
        try:
            out.append(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"key {key}: a corner of {limits} is garbled") from None
    if not out:
        raise SpecError(f"key {key}: limits file {limits} names no corner")
    return tuple(out)


def bounds(limits: Path, key: str) -> dict[str, tuple[float | None, float | None]]:
    """Each row of the limits file by name, with its bounds (None where it has none)."""
    data = tomllib.loads(Path(limits).read_text())
    out = {}
    for row in data.get("spec", []):
        try:
            out[row["name"]] = tuple(None if row.get(b) is None else float(row[b]) for b in ("min", "max"))
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"key {key}: a row of {limits} is garbled") from None
    return out


def parse(text: str, root: Path = Path(".")) -> Spec:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"the specification is garbled: {e}") from None
    top = _keys(data, TOP, "")
    lo, hi = CURRENT_RANGE_UA
    if not lo <= top["pump_current_ua"] <= hi:
        raise SpecError(f"key pump_current_ua = {top['pump_current_ua']:g} is outside {lo:g}-{hi:g} uA")
    for key in ("crystal_mhz", "reference_divider", "lo_divider"):
        if top[key] <= 0:
            raise SpecError(f"key {key} = {top[key]!r} is not positive")
    kits = {}
    for name, table in top["kit"].items():
        where = f"kit.{name}."
        try:
            kit_path(name)
        except KitError as e:
            raise SpecError(f"key kit.{name}: {e}") from None
        if not isinstance(table, dict):
            raise SpecError(f"key kit.{name} is not a table")
        k = _keys(table, KIT, where)
        if k["vdd_v"] <= 0:
            raise SpecError(f"key {where}vdd_v = {k['vdd_v']:g} is not a supply")
        if not 0 < k["window_lo_v"] < k["window_hi_v"] < k["vdd_v"]:
            raise SpecError(f"keys {where}window_lo_v and window_hi_v ({k['window_lo_v']:g}-{k['window_hi_v']:g} V) "
                            f"are not a window inside the rails 0-{k['vdd_v']:g} V")
        limits = root / k["limits"]
        kit_corners = corners(limits, where + "limits")
        supplies = sorted({c.vdd_v for c in kit_corners})
        if supplies != [k["vdd_v"]]:
            raise SpecError(f"key {where}vdd_v = {k['vdd_v']:g} V: the corners of {limits} are at "
                            + ", ".join(f"{v:g}" for v in supplies) + " V")
        kits[name] = KitSpec(name, k["vdd_v"], k["window_lo_v"], k["window_hi_v"], limits, kit_corners,
                             bounds(limits, where + "limits"))
    if not kits:
        raise SpecError("key kit names no kit")
    return Spec(top["name"], top["pump_current_ua"], top["crystal_mhz"], top["reference_divider"],
                top["lo_divider"], kits)


def load(path: Path, root: Path | None = None) -> Spec:
    """The specification at path; its limits paths are taken from root, by default its own folder."""
    path = Path(path)
    if path.is_dir():
        raise SpecError(f"specification {path} is a folder, not a file")
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SpecError(f"specification {path} is missing") from None
    except UnicodeDecodeError:
        raise SpecError(f"specification {path} is not a text file (UTF-8 TOML)") from None
    except OSError as e:
        raise SpecError(f"specification {path} cannot be read: {e.strerror}") from None
    return parse(text, path.parent if root is None else root)
