"""The sweep half of the sizing tool's tables: one ngspice deck per kit, device and temperature, in
which every gate length L and source-body voltage VSB is its own instance of one reference width,
swept over VGS x VDS by one nested DC sweep; the per-um operating-point figures go to
build/tables/KIT/DEVICE_TEMP.npz. The lookup half reads these files; this module never imports it.

| kit    | W ref  | L (um)                                   | VSB (V)             | VGS, VDS         |
|--------|--------|------------------------------------------|---------------------|------------------|
| sky130 | 5 um   | 0.15 0.18 0.25 0.5 1 2 3 4 6 8 12 16     | 0, 0.2, 0.4, 0.8    | 0 to 1.8, 25 mV  |
| sg13g2 | 5 um   | 0.13 0.18 0.25 0.5 1 2 3 4 6 8 12 16     | 0, 0.15, 0.3, 0.6   | 0 to 1.2, 25 mV  |

The predictions also sweep the sized pump's own devices, each at its drawn finger width and length
(`drawn`, tt, 27 C, the same VSB rows and grid), into build/tables/KIT/drawn/; those files go with
the kit's tables and are swept again only when the tables are.

Method. All instances share one gate and one drain source; each (L, VSB) has its own body source.
The sources are connected so that the swept values are magnitudes: for the PMOS the source is at
0 V, gate and drain go negative and the body sits VSB above the source (VSG, VSD, VBS = body above
source), so both devices fill the same table. One finger, W = 5 um on both kits: SKY130's
nfet_01v8 and pfet_01v8 bins run from wmin up to wmax with W edges 3, 5 and 7 um, and ngspice puts
W = 5 um in the 5-7 um bins (`show` names nshort_model.12, L 1-2 um by W 5-7 um, for L = 1 um);
every L above is a bin's lower edge (0.18 um is the added L, the bin between 0.15 and 0.25 um).
SG13G2's PSP model is one scalable card, valid for W 0.15-10 um and L 0.13-10 um. The
drain is drawn as the project's layout draws it, the gate edge left out: AD = W x 0.29 um,
PD = 2 x 0.29 um on SKY130, AD = W x 0.34 um, PD = 2 x 0.34 um on SG13G2; the source the same.
Both models read PD as the perimeter with the gate edge in it (BSIM4 with permod = 1; PSP's JUNCAP2
with swjunexp = 0) and take the gate edge's sidewall from W themselves; given PD < W they count no
STI-edge sidewall, so the two drawn ends (2 x 0.29 um, 2 x 0.34 um) are left out of cdb, about 1 %
of it at 0 V on both kits (one op of each while this was written). tests/cases/drain_junction.sp
passes PD the same way.

The figures are read from the device's operating-point variables at every sweep point and written
per um of width as magnitudes:
- SKY130 (BSIM4 m.xNAME.msky130_fd_pr__*fet_01v8): id, gm, gds, gmbs, vgs, vds, cgg, cgs, cgd,
  cgso, cgdo, cgbo, capbd, vth. BSIM4 computes its charges in a DC sweep, so the capacitances come
  from the same sweep. Its figures are those of the intrinsic device between the internal source
  and drain nodes; the kit's default series resistance (nrs = nrd = 0.14/W squares) sits outside
  it. The tables hold terminal figures: Rs and Rd are read per instance from the point of highest
  current (Rs = (VGS - vgs)/id, Rd = (VDS - vds)/id - Rs), and with D = 1 + (gm + gmbs + gds) Rs +
  gds Rd, gm = gm/D, gds = gds/D, gmb = gmbs/D, cgg = Cgg + (Cgd Rd - Cgs Rs) gm, cgd = Cgd (1 - Rd gds) +
  Cgs Rs gds, where Cgg = cgg + cgso + cgdo + cgbo, Cgd = -cgd + cgdo, Cgs = -cgs + cgso (the
  overlap capacitances are not in BSIM4's cgg). cdb is capbd, the drain junction.
- SG13G2 (PSP103 OSDI instance n.xNAME.nsg13_lv_nmos, found with `show` on a one-device deck):
  ids, gm, gds, gmb, cgg, cgd, cgsol, cgdol, cjd, vth. The OSDI model gives every operating-point
  variable, charges included, in a DC sweep. PSP's gm, gds and gmb are terminal figures (no external
  resistance, nrs = nrd = 0); its cgg and cgd leave the overlaps out, so cgg = cgg + cgsol + cgdol
  and cgd = cgd + cgdol. cdb is cjd, the drain junction.
Neither kit gives zero capacitances in a DC sweep, so no separate op-point loop is needed. When
the tables were first built, id, gm, gds, cgg and cgd were held against one device in a deck of its
own (PMOS source at the rail): an .op for id, +-1 mV differences for gm and gds, an AC analysis at
100 kHz (imaginary part of the gate current) for cgg and cgd, at eight bias points, two per kit and
device, over the three temperatures and VSB from 0 to 0.8 V; all agreed within 0.1 %. cdb was not
held against a second figure here (AC sees all of cdd); tests/test_drain_junction.py holds SKY130's
capbd against a hand calculation. tests/test_tables.py holds gm/ID and ID/W against a one-device
deck on each kit.

A run that fails, a raw file without an expected vector, a sweep that is not the expected grid or
a figure that is not finite raises, and nothing is written; the tables of a kit are written only
when all its runs have finished. Runs go in parallel, one ngspice thread each, each in its own
folder under OUT/work/DEVICE_TEMP/.
"""
from __future__ import annotations

import argparse
import math
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from hoglet.kits import KitError, kit_path
from hoglet.ngspice import Models, SimError, run


@dataclass(frozen=True)
class KitSweep:
    kit: str
    vdd_v: float
    models: dict[str, str]          # device -> the kit's subcircuit name
    w_ref_um: float
    drain_um: float                 # drain diffusion length from the gate edge, as drawn
    l_um: tuple[float, ...]
    vsb_v: tuple[float, ...]


SWEEPS: dict[str, KitSweep] = {
    "sky130": KitSweep("sky130", 1.8,
                       {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"},
                       5.0, 0.29, (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0), (0.0, 0.2, 0.4, 0.8)),
    "sg13g2": KitSweep("sg13g2", 1.2, {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
                       5.0, 0.34, (0.13, 0.18, 0.25, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0), (0.0, 0.15, 0.3, 0.6)),
}
DEVICES = ("nmos", "pmos")
TEMPS_C = (27.0, 85.0, -40.0)
STEP_V = 0.025

# Operating-point variables read per instance.
OPVARS = {
    "sky130": ("id", "gm", "gds", "gmbs", "vgs", "vds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo",
               "capbd", "vth"),
    "sg13g2": ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cgsol", "cgdol", "cjd", "vth"),
}
SHORT = {"id": "id_a_per_um", "gm": "gm_s_per_um", "gds": "gds_s_per_um", "gmb": "gmb_s_per_um",
         "cgg": "cgg_f_per_um", "cgd": "cgd_f_per_um", "cdb": "cdb_f_per_um", "vth": "vth_v"}
FIGURES = tuple(SHORT.values())


@dataclass(frozen=True, eq=False)
class Table:
    """One kit, device and temperature. Axes ascending; figures [nl, nv, ng, nd], per um of
    width, magnitudes."""
    l_um: np.ndarray
    vsb_v: np.ndarray
    vgs_v: np.ndarray
    vds_v: np.ndarray
    id_a_per_um: np.ndarray
    gm_s_per_um: np.ndarray
    gds_s_per_um: np.ndarray
    gmb_s_per_um: np.ndarray
    cgg_f_per_um: np.ndarray
    cgd_f_per_um: np.ndarray
    cdb_f_per_um: np.ndarray
    vth_v: np.ndarray
    kit: str
    device: str
    model: str
    temp_c: float
    w_ref_um: float
    process: str


AXES = ("l_um", "vsb_v", "vgs_v", "vds_v")
SCALARS = ("kit", "device", "model", "temp_c", "w_ref_um", "process")
KEYS = AXES + FIGURES + SCALARS


def temp_tag(temp_c: float) -> str:
    """27 -> '27', -40 -> 'm40'."""
    t = int(round(temp_c))
    if t != temp_c:
        raise ValueError(f"temperature {temp_c} C is not a whole number of degrees")
    return f"m{-t}" if t < 0 else f"{t}"


def table_path(out: Path, device: str, temp_c: float) -> Path:
    return out / f"{device}_{temp_tag(temp_c)}.npz"


def bias_grid(vdd_v: float, step_v: float) -> np.ndarray:
    n = round(vdd_v / step_v)
    if abs(n * step_v - vdd_v) > 1e-9:
        raise ValueError(f"step {step_v} V does not divide VDD = {vdd_v} V")
    return np.round(np.arange(n + 1) * step_v, 9)


def _inst(il: int, iv: int) -> str:
    return f"xl{il}v{iv}"


def device_path(kit: str, device: str, inst: str) -> str:
    """The MOSFET inside the kit's subcircuit, as ngspice names it."""
    model = SWEEPS[kit].models[device]
    return f"m.{inst}.m{model}" if kit == "sky130" else f"n.{inst}.n{model}"


def _num(x: float) -> str:
    return f"{x:.6g}"


def instance_line(kit: str, device: str, inst: str, d: str, g: str, s: str, b: str,
                  l_um: float, w_um: float | None = None) -> str:
    """One finger of the reference width (or w_um), drain and source drawn as the layout draws them."""
    k = SWEEPS[kit]
    w, ext = k.w_ref_um if w_um is None else w_um, k.drain_um
    ad, pd = w * ext, 2 * ext
    model = k.models[device]
    if kit == "sky130":  # the kit's library sets scale = 1e-6: lengths in um, areas in um2
        return (f"{inst} {d} {g} {s} {b} {model} w={_num(w)} l={_num(l_um)} nf=1 "
                f"ad={_num(ad)} pd={_num(pd)} as={_num(ad)} ps={_num(pd)}")
    return (f"{inst} {d} {g} {s} {b} {model} w={_num(w)}u l={_num(l_um)}u ng=1 "
            f"ad={_num(ad)}p pd={_num(pd)}u as={_num(ad)}p ps={_num(pd)}u")


def deck(kit: str, device: str, temp_c: float, models: Models, l_um: tuple[float, ...],
         vsb_v: tuple[float, ...], step_v: float, w_um: tuple[float, ...] | None = None) -> str:
    """The sweep deck: sources give magnitudes (PMOS gate and drain below the source, body above).
    Instance il has length l_um[il] and width w_um[il], the reference width without w_um."""
    k = SWEEPS[kit]
    p = device == "pmos"
    widths = w_um or (k.w_ref_um,) * len(l_um)
    shown = f"W = {k.w_ref_um:g} um" if w_um is None else "W = " + " ".join(f"{w:g}" for w in widths) + " um"
    lines = [f"* hoglet tables: {kit} {device} {k.models[device]}, {models.process}, {temp_c:g} C, "
             f"{shown}, {len(l_um)} L x {len(vsb_v)} VSB",
             models.header().rstrip(),
             f".temp {temp_c:g}",
             # vg and vd read as VSG and VSD for the PMOS: the source is at 0 V, gate and drain below
             "vg 0 g dc 0" if p else "vg g 0 dc 0",
             "vd 0 d dc 0" if p else "vd d 0 dc 0"]
    for iv, vsb in enumerate(vsb_v):
        lines.append(f"vb{iv} b{iv} 0 dc {_num(vsb)}" if p else f"vb{iv} 0 b{iv} dc {_num(vsb)}")
    for il, l in enumerate(l_um):
        for iv in range(len(vsb_v)):
            lines.append(instance_line(kit, device, _inst(il, iv), "d", "g", "0", f"b{iv}", l, widths[il]))
    lines += [".control", "save v(g) v(d)"]
    for il in range(len(l_um)):
        for iv in range(len(vsb_v)):
            dev = device_path(kit, device, _inst(il, iv))
            lines.append("save " + " ".join(f"@{dev}[{v}]" for v in OPVARS[kit]))
    top = _num(k.vdd_v)
    lines += [f"dc vd 0 {top} {_num(step_v)} vg 0 {top} {_num(step_v)}",
              "set filetype=binary",
              "write sweep.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _plain(name: str) -> str:
    """A raw file's vector name as saved: ngspice writes some device vectors as i(@...) or v(@...)."""
    name = name.lower()
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of an ngspice binary raw file of one real plot, by lower-case name."""
    try:
        data = path.read_bytes()
    except OSError as e:
        raise SimError(f"{path}: no raw file ({e.strerror})") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimError(f"{path}: no 'Binary:' section")
    head = data[:mark].decode("ascii", "replace").splitlines()
    meta: dict[str, str] = {}
    names: list[str] = []
    in_vars = False
    for line in head:
        if in_vars and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise SimError(f"{path}: unreadable variable line {line!r}")
            names.append(_plain(parts[1]))
            continue
        in_vars = False
        key, _, value = line.partition(":")
        meta[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_vars = True
    try:
        nvar, npts = int(meta["No. Variables"]), int(meta["No. Points"])
    except (KeyError, ValueError):
        raise SimError(f"{path}: no variable or point count in the header") from None
    if meta.get("Flags", "").lower() != "real" or len(names) != nvar:
        raise SimError(f"{path}: expected {nvar} real variables, found {len(names)} "
                       f"(flags {meta.get('Flags')!r})")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise SimError(f"{path}: {len(body)} data bytes, expected {8 * nvar * npts}")
    values = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def _column(raw: dict[str, np.ndarray], name: str, path: Path) -> np.ndarray:
    if name not in raw:
        raise SimError(f"{path}: no vector {name}")
    return raw[name]


def _figures(kit: str, device: str, raw: dict[str, np.ndarray], path: Path, inst: str,
             vgs: np.ndarray, vds: np.ndarray) -> dict[str, np.ndarray]:
    """The eight figures of one instance at every point, whole device (not per um), [ng, nd]."""
    dev = device_path(kit, device, inst)
    shape = (len(vgs), len(vds))
    op = {v: _column(raw, f"@{dev}[{v}]", path).reshape(shape) for v in OPVARS[kit]}
    if kit == "sg13g2":
        return {"id": np.abs(op["ids"]), "gm": np.abs(op["gm"]), "gds": np.abs(op["gds"]),
                "gmb": np.abs(op["gmb"]), "cgg": op["cgg"] + op["cgsol"] + op["cgdol"], "cgd": op["cgd"] + op["cgdol"],
                "cdb": op["cjd"], "vth": np.abs(op["vth"])}
    # BSIM4 reports the PMOS in magnitudes as well (id, vgs, vds positive in the on state).
    i_d, gm, gds, gmb = (np.abs(op[v]) for v in ("id", "gm", "gds", "gmbs"))
    top = np.unravel_index(np.argmax(i_d), shape)
    vg_top, vd_top = vgs[top[0]], vds[top[1]]
    rs = (vg_top - abs(op["vgs"][top])) / i_d[top]
    rd = (vd_top - abs(op["vds"][top])) / i_d[top] - rs
    if not (np.isfinite(rs) and np.isfinite(rd) and -1e-3 < rs < 1e4 and -1e-3 < rd < 1e4):
        raise SimError(f"{path}: {inst} series resistance Rs = {rs:g}, Rd = {rd:g} ohm is not "
                       "a plausible figure")
    rs, rd = max(rs, 0.0), max(rd, 0.0)
    den = 1 + (gm + gmb + gds) * rs + gds * rd
    gm_t, gds_t = gm / den, gds / den
    c_gg = op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]
    c_gd = -op["cgd"] + op["cgdo"]
    c_gs = -op["cgs"] + op["cgso"]
    return {"id": i_d, "gm": gm_t, "gds": gds_t, "gmb": gmb / den,
            "cgg": c_gg + (c_gd * rd - c_gs * rs) * gm_t,
            "cgd": c_gd * (1 - rd * gds_t) + c_gs * rs * gds_t,
            "cdb": op["capbd"], "vth": np.abs(op["vth"])}


NOISE_FLOOR = 0.01    # of a figure's median magnitude


def checked(arr: np.ndarray, name: str, path: Path) -> np.ndarray:
    """Every figure finite and none below zero. A figure that vanishes can read a hair below zero
    through the terminal correction (cgd in deep saturation at L 0.15 um: 38 of 63948 points, at
    most 0.0004 fF/um against a median of 0.07); those under NOISE_FLOOR of the median are read as
    zero. A larger negative is a sign convention read wrongly, and stops."""
    if not np.all(np.isfinite(arr)):
        raise SimError(f"{path}: {name} has {np.count_nonzero(~np.isfinite(arr))} figures that are not finite")
    floor = NOISE_FLOOR * float(np.median(np.abs(arr)))
    wrong = arr < -floor
    if np.any(wrong):
        raise SimError(f"{path}: {name} has {np.count_nonzero(wrong)} negative figures")
    return np.where(arr < 0, 0.0, arr)


def assemble(kit: str, device: str, temp_c: float, process: str, raw: dict[str, np.ndarray],
             path: Path, l_um: tuple[float, ...], vsb_v: tuple[float, ...],
             step_v: float, w_um: tuple[float, ...] | None = None) -> Table:
    """The table from one run's raw vectors; checks the sweep is the expected grid. With w_um
    (one width an instance, as in the deck) each instance is per um of its own width, and the
    table's w_ref_um is the first."""
    k = SWEEPS[kit]
    vgs, vds = bias_grid(k.vdd_v, step_v), bias_grid(k.vdd_v, step_v)
    sign = -1.0 if device == "pmos" else 1.0
    g, d = sign * _column(raw, "v(g)", path), sign * _column(raw, "v(d)", path)
    want_g = np.repeat(vgs, len(vds))      # vd is the inner sweep
    want_d = np.tile(vds, len(vgs))
    if (g.shape != want_g.shape or np.max(np.abs(g - want_g)) > 1e-6
            or np.max(np.abs(d - want_d)) > 1e-6):
        raise SimError(f"{path}: the sweep is not the {len(vgs)} x {len(vds)} grid of "
                       f"{step_v:g} V steps ({g.size} points)")
    widths = w_um or (k.w_ref_um,) * len(l_um)
    out = {name: np.empty((len(l_um), len(vsb_v), len(vgs), len(vds))) for name in FIGURES}
    for il in range(len(l_um)):
        for iv in range(len(vsb_v)):
            fig = _figures(kit, device, raw, path, _inst(il, iv), vgs, vds)
            for short, name in SHORT.items():
                scale = 1.0 if name == "vth_v" else 1.0 / widths[il]
                out[name][il, iv] = fig[short] * scale
    out = {name: checked(arr, name, path) for name, arr in out.items()}
    return Table(l_um=np.array(l_um, float), vsb_v=np.array(vsb_v, float), vgs_v=vgs, vds_v=vds,
                 **out, kit=kit, device=device, model=k.models[device], temp_c=float(temp_c),
                 w_ref_um=widths[0], process=process)


def sweep(kit: str, device: str, temp_c: float, work: Path, process: str = "tt",
          l_um: tuple[float, ...] | None = None, vsb_v: tuple[float, ...] | None = None,
          step_v: float = STEP_V, w_um: tuple[float, ...] | None = None,
          folder: str | None = None) -> Table:
    """One run: write the deck into its own folder, run ngspice, read the raw file. With w_um the
    instances keep the order given (one width for each length)."""
    k = SWEEPS[kit]
    l_um = k.l_um if l_um is None else tuple(l_um) if w_um else tuple(sorted(l_um))
    vsb_v = k.vsb_v if vsb_v is None else tuple(sorted(vsb_v))
    if w_um is not None and len(w_um) != len(l_um):
        raise ValueError(f"{len(w_um)} widths for {len(l_um)} lengths")
    models = Models(kit, process)
    folder_path = work / (folder or f"{device}_{temp_tag(temp_c)}")
    raw_path = folder_path / "sweep.raw"
    if raw_path.exists():
        raw_path.unlink()
    run(models, deck(kit, device, temp_c, models, l_um, vsb_v, step_v, w_um), folder_path, name="sweep")
    table = assemble(kit, device, temp_c, process, read_raw(raw_path), raw_path, l_um, vsb_v,
                     step_v, w_um)
    raw_path.unlink()  # the table holds it all; the deck and ngspice's log stay beside it
    return table


def drawn_path(out: Path, device: str, w_um: float, l_um: float) -> Path:
    return out / f"{device}_w{w_um:g}_l{l_um:g}.npz"


def drawn(kit: str, device: str, shapes: tuple[tuple[float, float], ...], out: Path,
          process: str = "tt") -> tuple[Path, ...]:
    """Tables of single fingers of the given (W, L) in um, at 27 C and the kit's VSB rows, one
    file each (drawn_path); shapes already swept are read from their files. One run for the rest."""
    if kit not in SWEEPS:
        raise KitError(f"kit '{kit}' has no sweep in Hoglet")
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is neither nmos nor pmos")
    shapes = tuple(dict.fromkeys((round(w, 4), round(l, 4)) for w, l in shapes))
    for w, l in shapes:
        if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
            raise ValueError(f"{device} finger W = {w} um, L = {l} um is not a size")
    paths = tuple(drawn_path(out, device, w, l) for w, l in shapes)
    todo = [shape for shape, path in zip(shapes, paths) if not path.is_file()]
    if todo:
        table = sweep(kit, device, 27.0, out / "work", process, tuple(l for _, l in todo),
                      w_um=tuple(w for w, _ in todo), folder=device)
        for i, (w, l) in enumerate(todo):
            one = {name: getattr(table, name)[i:i + 1] for name in FIGURES}
            part = Table(l_um=np.array([l]), vsb_v=table.vsb_v, vgs_v=table.vgs_v, vds_v=table.vds_v, **one,
                         kit=kit, device=device, model=table.model, temp_c=27.0, w_ref_um=w, process=process)
            save(part, drawn_path(out, device, w, l), out / "work")
    return paths


def save(table: Table, path: Path, tmp_dir: Path) -> None:
    """numpy.savez, first into tmp_dir, then moved into place: a table is whole or absent."""
    tmp_dir.mkdir(parents=True, exist_ok=True)
    tmp = tmp_dir / (path.stem + ".part.npz")
    np.savez(tmp, **{f.name: np.asarray(getattr(table, f.name)) for f in fields(table)})
    os.replace(tmp, path)


@dataclass(frozen=True)
class Built:
    paths: tuple[Path, ...]
    cpu_s: float      # user + sys of the ngspice runs
    wall_s: float


def build(kit: str, out: Path, process: str = "tt", devices: tuple[str, ...] = DEVICES,
          temps_c: tuple[float, ...] = TEMPS_C, l_um: tuple[float, ...] | None = None,
          vsb_v: tuple[float, ...] | None = None, step_v: float = STEP_V,
          workers: int | None = None) -> Built:
    """Every run of a kit in parallel (one ngspice thread each, up to the core count); the tables
    are written only when all runs have finished."""
    kit_path(kit)
    if kit not in SWEEPS:
        raise KitError(f"kit '{kit}' has no sweep in Hoglet")
    Models(kit, process)
    for dev in devices:
        if dev not in DEVICES:
            raise ValueError(f"device {dev!r} is neither nmos nor pmos")
    jobs = [(dev, t) for dev in devices for t in temps_c]
    work = out / "work"
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    n = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    with ThreadPoolExecutor(max_workers=n) as pool:
        futures = [pool.submit(sweep, kit, dev, t, work, process, l_um, vsb_v, step_v)
                   for dev, t in jobs]
        tables = [f.result() for f in futures]
    wall = time.monotonic() - start
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    shutil.rmtree(out / "drawn", ignore_errors=True)     # swept on the old tables
    paths = []
    for (dev, t), table in zip(jobs, tables):
        path = table_path(out, dev, t)
        save(table, path, work)
        paths.append(path)
    return Built(tuple(paths), cpu, wall)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m hoglet.tables",
                                 description="Sweep a kit's devices into gm/ID tables.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--process", default="tt")
    ap.add_argument("--jobs", type=int, default=None, help="runs at once (default: the core count)")
    args = ap.parse_args(argv)
    try:
        built = build(args.kit, args.out, args.process, workers=args.jobs)
    except (KitError, SimError, ValueError) as e:
        print(f"hoglet.tables: {e}", file=sys.stderr)
        return 1
    for path in built.paths:
        print(f"wrote {path}")
    print(f"{args.kit}_runs = {len(built.paths)}")
    print(f"{args.kit}_cpu_s = {built.cpu_s:.1f}")
    print(f"{args.kit}_wall_s = {built.wall_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
