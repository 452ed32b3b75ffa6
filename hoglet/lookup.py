"""Lookups in the gm/ID tables that hoglet.tables writes (build/tables/KIT/DEVICE_TEMP.npz).

A table holds, per um of width, id, gm, gds, gmb, cgg, cgd, the drain junction capacitance cdb and
vth on a grid of L x VSB x VGS x VDS, in magnitudes (a PMOS reads VSG, VSD and body above source).
The sizing's lookups (at_vgs, at_gmid, at_density) take the nearest tabulated L and VSB and
interpolate linearly in VDS and then in VGS. The predictions' (at_bias, carrying) interpolate in
VSB too, and take id, gm, gds and gmb in log space: near a device's saturation edge gds moves 1.6x
per 25 mV step of VDS, where a straight line between the steps reads it 5-10 % high. Every lookup
refuses a value past a table edge. This module never sweeps: a change here never rebuilds a table.
"""
from __future__ import annotations

import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

AXES = ("l_um", "vsb_v", "vgs_v", "vds_v")
QUANTITIES = ("id_a_per_um", "gm_s_per_um", "gds_s_per_um", "gmb_s_per_um", "cgg_f_per_um",
              "cgd_f_per_um", "cdb_f_per_um", "vth_v")
LOG_QUANTITIES = ("id_a_per_um", "gm_s_per_um", "gds_s_per_um", "gmb_s_per_um")
META = ("kit", "device", "model", "temp_c", "w_ref_um", "process")
ID_FLOOR_A_PER_UM = 1e-12   # below this the gm/ID curve is leakage, not the device
EDGE_TOL = 1e-9


class TableError(ValueError):
    """A table that is missing or garbled, or a lookup outside it."""


@dataclass(frozen=True)
class Table:
    path: Path
    kit: str
    device: str
    temp_c: float
    w_ref_um: float
    l_um: np.ndarray
    vsb_v: np.ndarray
    vgs_v: np.ndarray
    vds_v: np.ndarray
    data: dict


@dataclass(frozen=True)
class Point:
    """One operating point of a device, per um of width; magnitudes."""
    l_um: float
    vsb_v: float
    vds_v: float
    vgs_v: float
    id_a_per_um: float
    gm_s_per_um: float
    gds_s_per_um: float
    gmb_s_per_um: float
    cgg_f_per_um: float
    cgd_f_per_um: float
    cdb_f_per_um: float
    vth_v: float

    @property
    def gm_id_per_v(self) -> float:
        return self.gm_s_per_um / self.id_a_per_um

    @property
    def gm_gds(self) -> float:
        return self.gm_s_per_um / self.gds_s_per_um

    @property
    def gds_id_per_v(self) -> float:
        """lambda of gds = lambda ID."""
        return self.gds_s_per_um / self.id_a_per_um

    @property
    def vdsat_v(self) -> float:
        """2 / (gm/ID): the square-law overdrive in strong inversion, about 2 kT/q x n in weak."""
        return 2.0 / self.gm_id_per_v


def table_path(root: Path, kit: str, device: str, temp_c: float) -> Path:
    tag = f"m{-int(temp_c)}" if temp_c < 0 else f"{int(temp_c)}"
    return Path(root) / kit / f"{device}_{tag}.npz"


def load(path: Path) -> Table:
    """Read and check one table; a missing, garbled or incomplete file raises naming it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing (run `make tables`)")
    try:
        with np.load(path, allow_pickle=False) as f:
            raw = {k: f[k] for k in f.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as e:
        raise TableError(f"table {path} is garbled: {e}") from None
    missing = [k for k in AXES + QUANTITIES + META if k not in raw]
    if missing:
        raise TableError(f"table {path} lacks {', '.join(missing)}")
    shape = tuple(len(raw[a]) for a in AXES)
    for a in AXES:
        axis = raw[a]
        if axis.ndim != 1 or len(axis) < 2 and a in ("vgs_v", "vds_v") or np.any(np.diff(axis) <= 0):
            raise TableError(f"table {path}: axis {a} is not ascending")
    for q in QUANTITIES:
        if raw[q].shape != shape:
            raise TableError(f"table {path}: {q} has shape {raw[q].shape}, not {shape}")
        if not np.all(np.isfinite(raw[q])):
            raise TableError(f"table {path}: {q} holds a value that is not finite")
    return Table(path, str(raw["kit"]), str(raw["device"]), float(raw["temp_c"]),
                 float(raw["w_ref_um"]), raw["l_um"], raw["vsb_v"], raw["vgs_v"], raw["vds_v"],
                 {q: raw[q] for q in QUANTITIES})


def nearest(axis: np.ndarray, value: float, name: str) -> int:
    """Index of the tabulated value nearest `value` (the lower one on a tie); past an edge refused."""
    lo, hi = float(axis[0]), float(axis[-1])
    if not np.isfinite(value) or value < lo - EDGE_TOL * max(1.0, abs(lo)) or value > hi + EDGE_TOL * max(1.0, abs(hi)):
        raise TableError(f"{name} = {value:g} is outside the table ({lo:g} to {hi:g})")
    d = np.abs(axis - value)
    return int(np.flatnonzero(d == d.min())[0])


def _bracket(axis: np.ndarray, value: float, name: str) -> tuple[int, float]:
    """Lower index and weight of the upper point for linear interpolation; past an edge refused."""
    nearest(axis, value, name)
    i = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    t = float((value - axis[i]) / (axis[i + 1] - axis[i]))
    return i, min(max(t, 0.0), 1.0)


def curves(table: Table, l_um: float, vds_v: float, vsb_v: float) -> tuple[Point, dict]:
    """Every quantity against VGS at the nearest L and VSB, interpolated at vds_v."""
    il = nearest(table.l_um, l_um, "L (um)")
    iv = nearest(table.vsb_v, vsb_v, "VSB (V)")
    i, t = _bracket(table.vds_v, vds_v, "VDS (V)")
    out = {q: (1 - t) * table.data[q][il, iv, :, i] + t * table.data[q][il, iv, :, i + 1]
           for q in QUANTITIES}
    return (float(table.l_um[il]), float(table.vsb_v[iv])), out


def at_vgs(table: Table, l_um: float, vds_v: float, vsb_v: float, vgs_v: float) -> Point:
    (l, vsb), c = curves(table, l_um, vds_v, vsb_v)
    j, t = _bracket(table.vgs_v, vgs_v, "VGS (V)")
    vals = {q: float((1 - t) * c[q][j] + t * c[q][j + 1]) for q in QUANTITIES}
    return Point(l, vsb, vds_v, vgs_v, **vals)


def at_gmid(table: Table, l_um: float, vds_v: float, vsb_v: float, gmid_per_v: float) -> Point:
    """The point whose gm/ID is gmid_per_v: the highest VGS that reaches it (gm/ID falls as VGS
    rises above weak inversion), so a value above the curve's peak is refused."""
    (l, vsb), c = curves(table, l_um, vds_v, vsb_v)
    ok = c["id_a_per_um"] > ID_FLOOR_A_PER_UM
    gmid = np.where(ok, c["gm_s_per_um"] / np.where(ok, c["id_a_per_um"], 1.0), np.nan)
    valid = np.flatnonzero(ok)
    if len(valid) < 2:
        raise TableError(f"no conducting points at L = {l} um, VDS = {vds_v} V in {table.path}")
    lo, hi = np.nanmin(gmid[valid]), np.nanmax(gmid[valid])
    if not lo <= gmid_per_v <= hi:
        raise TableError(f"gm/ID = {gmid_per_v:g} /V is outside the table ({lo:.3g} to {hi:.3g})")
    for j in range(len(gmid) - 2, -1, -1):
        a, b = gmid[j], gmid[j + 1]
        if np.isfinite(a) and np.isfinite(b) and min(a, b) <= gmid_per_v <= max(a, b):
            t = 0.0 if a == b else (gmid_per_v - a) / (b - a)
            vgs = float(table.vgs_v[j] + t * (table.vgs_v[j + 1] - table.vgs_v[j]))
            return at_vgs(table, l, vds_v, vsb, vgs)
    raise TableError(f"gm/ID = {gmid_per_v:g} /V not reached")


def at_density(table: Table, l_um: float, vds_v: float, vsb_v: float, id_a_per_um: float) -> Point:
    """The point that carries id_a_per_um per um of width (the inverse lookup: gm/ID at a density)."""
    (l, vsb), c = curves(table, l_um, vds_v, vsb_v)
    ids = c["id_a_per_um"]
    lo, hi = float(ids.min()), float(ids.max())
    if not lo <= id_a_per_um <= hi or id_a_per_um <= ID_FLOOR_A_PER_UM:
        raise TableError(f"ID/W = {id_a_per_um:g} A/um is outside the table ({max(lo, ID_FLOOR_A_PER_UM):.3g} to {hi:.3g})")
    for j in range(len(ids) - 1):
        a, b = ids[j], ids[j + 1]
        if min(a, b) <= id_a_per_um <= max(a, b):
            if a == b:
                t = 0.0
            elif min(a, b) > 0:     # ID is near exponential in VGS: interpolate its logarithm
                t = (np.log(id_a_per_um) - np.log(a)) / (np.log(b) - np.log(a))
            else:
                t = (id_a_per_um - a) / (b - a)
            vgs = float(table.vgs_v[j] + t * (table.vgs_v[j + 1] - table.vgs_v[j]))
            return at_vgs(table, l, vds_v, vsb, vgs)
    raise TableError(f"ID/W = {id_a_per_um:g} A/um not reached")


def _blend(q: str, a, b, t: float):
    """(1 - t) a + t b, or its geometric form for id, gm, gds and gmb where both ends are positive."""
    linear = (1 - t) * a + t * b
    if q not in LOG_QUANTITIES:
        return linear
    both = (a > 0) & (b > 0)
    ratio = np.where(both, b, 1.0) / np.where(both, a, 1.0)
    return np.where(both, a * ratio ** t, linear)


def log_curves(table: Table, l_um: float, vds_v: float, vsb_v: float,
               quantities: tuple[str, ...] = QUANTITIES, rows: slice = slice(None)) -> tuple[float, dict]:
    """Quantities against VGS (the rows asked for) at the nearest L, interpolated in VSB and then
    in VDS. Between VDS = 0 and the first step a triode device's ID is near proportional to VDS,
    so that interval is read linearly."""
    il = nearest(table.l_um, l_um, "L (um)")
    if len(table.vsb_v) > 1:
        k, u = _bracket(table.vsb_v, vsb_v, "VSB (V)")
    else:
        k, u = nearest(table.vsb_v, vsb_v, "VSB (V)"), 0.0
    i, t = _bracket(table.vds_v, vds_v, "VDS (V)")
    out = {}
    for q in quantities:
        block = table.data[q][il, k:k + 2, rows, i:i + 2]
        plane = _blend(q, block[0], block[1], u) if len(block) > 1 else block[0]
        out[q] = _blend(q if table.vds_v[i] > 0 else "", plane[:, 0], plane[:, 1], t)
    return float(table.l_um[il]), out


def at_bias(table: Table, l_um: float, vds_v: float, vsb_v: float, vgs_v: float) -> Point:
    """The point at a gate voltage, read as log_curves reads."""
    j, t = _bracket(table.vgs_v, vgs_v, "VGS (V)")
    l, c = log_curves(table, l_um, vds_v, vsb_v, rows=slice(j, j + 2))
    vals = {q: float(_blend(q, c[q][0], c[q][1], t)) for q in QUANTITIES}
    return Point(l, vsb_v, vds_v, vgs_v, **vals)


def carrying(table: Table, l_um: float, vds_v: float, vsb_v: float, id_a_per_um: float) -> Point:
    """The point that carries id_a_per_um, read as log_curves reads (ID is monotonic in VGS)."""
    l, c = log_curves(table, l_um, vds_v, vsb_v, ("id_a_per_um",))
    ids = c["id_a_per_um"]
    lo, hi = float(ids.min()), float(ids.max())
    if not lo <= id_a_per_um <= hi or id_a_per_um <= ID_FLOOR_A_PER_UM:
        raise TableError(f"ID/W = {id_a_per_um:g} A/um is outside the table ({max(lo, ID_FLOOR_A_PER_UM):.3g} "
                         f"to {hi:.3g}) at L = {l:g} um, VDS = {vds_v:.4g} V, VSB = {vsb_v:.4g} V")
    j = int(np.clip(np.searchsorted(ids, id_a_per_um) - 1, 0, len(ids) - 2))
    a, b = ids[j], ids[j + 1]
    if not (a <= id_a_per_um <= b and a < b):
        raise TableError(f"ID/W = {id_a_per_um:g} A/um: ID does not rise with VGS at L = {l:g} um in {table.path}")
    t = float(np.log(id_a_per_um / a) / np.log(b / a)) if a > 0 else (id_a_per_um - a) / (b - a)
    return at_bias(table, l, vds_v, vsb_v, float(table.vgs_v[j] + t * (table.vgs_v[j + 1] - table.vgs_v[j])))
