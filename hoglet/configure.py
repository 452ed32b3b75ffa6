"""A pump's own sign-off configuration, written from its specification: the kit's limits with the
pump's current, window and comparison frequency, and the project's benches and rows."""
from __future__ import annotations

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoglet.design import DesignError
from hoglet.spec import Spec

ROOT = Path(__file__).resolve().parent.parent
SCALED_UNITS = ("uA", "fC")     # rows that follow the pump current
FIRST_LINE = "# Written by hoglet configure"
WRITES = ("signoff.toml", "limits.toml")


@dataclass(frozen=True)
class Template:
    limits: dict        # the kit's limits file
    project: dict       # the project's configuration for the kit (signoff/chargepump_KIT.toml)
    iref_a: float       # the current the template's rows hold at
    window: tuple[float, float]


def project_config(kit: str) -> Path:
    return ROOT / "signoff" / f"chargepump_{kit}.toml"


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise DesignError(f"{path} is garbled: {e}") from None


def template(limits_path: Path, project_path: Path) -> Template:
    limits, project = read_toml(limits_path), read_toml(project_path)
    try:
        params = [c["params"] for c in limits["corner"]]
        irefs = {float(p["iref"]) for p in params}
        windows = {(float(p["vlo"]), float(p["vhi"])) for p in params}
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{limits_path}: a corner has no iref, vlo or vhi") from None
    if len(irefs) != 1 or len(windows) != 1:
        raise DesignError(f"{limits_path}: its corners hold more than one current or window")
    return Template(limits, project, irefs.pop(), windows.pop())


def scaled_row(row: dict, ratio: float, words: dict[str, str]) -> dict:
    out = dict(row)
    if out.get("unit") in SCALED_UNITS:
        for bound in ("min", "max"):
            if bound in out:
                out[bound] = round(out[bound] * ratio, 6)
    if "about" in out:
        for old, new in words.items():
            out["about"] = out["about"].replace(old, new)
    return out


def kept_corners(row: dict, kept: list[str]) -> dict:
    if "corners" not in row:
        return row
    inside = [c for c in row["corners"] if c in kept]
    return {**row, "corners": inside or kept}


def own_limits(t: Template, spec: Spec, kit: str, corners: tuple[str, ...] | None) -> dict:
    """The kit's limits at the specification's current, window and comparison frequency; rows in
    uA and fC scaled by its current over the template's."""
    k = spec.kit(kit)
    current_a = spec.pump_current_ua * 1e-6
    ratio = current_a / t.iref_a
    names = [c["name"] for c in t.limits["corner"]]
    kept = list(corners) if corners else names
    unknown = [c for c in kept if c not in names]
    if unknown:
        raise DesignError(f"corner {', '.join(unknown)} is not one of the limits' ({', '.join(names)})")
    words = {f"{t.iref_a * 1e6:g} uA": f"{spec.pump_current_ua:g} uA",
             f"{t.window[0]:g}-{t.window[1]:g} V": f"{k.window_lo_v:g}-{k.window_hi_v:g} V"}
    out = {key: value for key, value in t.limits.items() if key not in ("corner", "spec", "goal")}
    out["corner"] = [{**c, "params": {**c["params"], "vlo": k.window_lo_v, "vhi": k.window_hi_v,
                                      "iref": float(f"{current_a:.6g}"), "fref": spec.fref_hz}}
                     for c in t.limits["corner"] if c["name"] in kept]
    out["spec"] = [kept_corners(scaled_row(r, ratio, words), kept) for r in t.limits.get("spec", [])]
    return out


def design_path(path: str, kit: str, design: str) -> str:
    """A path of the project's configuration moved to the design folder."""
    for committed in (f"designs/{kit}/", f"build/{kit}/"):
        if path.startswith(committed):
            return design + "/" + path[len(committed):]
    return path


def own_config(t: Template, spec: Spec, kit: str, design: Path, tpulse_s: float,
               corners: tuple[str, ...] | None) -> dict:
    """The project's cells, benches and own rows, pointed at the design folder; no fault or rebuilt
    check, which concern the committed design."""
    rel = os.path.relpath(Path(design).resolve(), ROOT)
    current_a = spec.pump_current_ua * 1e-6
    ratio = current_a / t.iref_a
    p = t.project
    words = {f"{t.iref_a * 1e6:g} uA": f"{spec.pump_current_ua:g} uA"}
    out: dict = {"include": f"{rel}/limits.toml", "name": f"{spec.name}_{kit}"}
    out["cell"] = [{key: design_path(v, kit, rel) if key in ("layout", "schematic", "lef") else v for key, v in c.items()}
                   for c in p.get("cell", [])]
    out["spice"] = {**p.get("spice", {}),
                    "include": [design_path(v, kit, rel) for v in p.get("spice", {}).get("include", [])]}
    out["bench"] = p.get("bench", [])
    kept = list(corners) if corners else [c["name"] for c in t.limits["corner"]]
    out["spec"] = [kept_corners(scaled_row(r, ratio, words), kept) for r in p.get("spec", [])]
    # three sigma of iref x tpulse, fC per percent of mismatch sigma
    per_pct_fc = 3 * current_a * tpulse_s / 100 * 1e15
    goals = []
    for g in p.get("goal", []):
        value, n = re.subn(r"\+ [0-9.]+ \* spec\.mismatch_sigma", f"+ {per_pct_fc:.4g} * spec.mismatch_sigma",
                           g["value"])
        if n != 1:
            raise DesignError(f"the goal {g['figure']} of the project's configuration has no mismatch term")
        goals.append({**g, "value": value, "max": round(g["max"] * ratio, 6)})
    out["goal"] = goals
    return out


def value_text(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        if isinstance(v, float) and not math.isfinite(v):
            raise DesignError(f"{v} cannot be written to TOML")
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(value_text(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {value_text(x)}" for k, x in v.items()) + "}"
    raise DesignError(f"{v!r} cannot be written to TOML")


def toml_text(data: dict, header: str) -> str:
    """TOML of plain keys, one level of tables and arrays of tables, values inline."""
    lines = [header]
    data = {k: v for k, v in data.items() if v != []}
    plain = {k: v for k, v in data.items() if not isinstance(v, (dict, list)) or
             (isinstance(v, list) and not any(isinstance(x, dict) for x in v))}
    lines += [f"{k} = {value_text(v)}" for k, v in plain.items()]
    for key, v in data.items():
        if key in plain:
            continue
        if isinstance(v, dict):
            lines += ["", f"[{key}]"] + [f"{k} = {value_text(x)}" for k, x in v.items()]
        else:
            for item in v:
                lines += ["", f"[[{key}]]"] + [f"{k} = {value_text(x)}" for k, x in item.items()]
    return "\n".join(lines) + "\n"


def write(spec_path: Path, spec: Spec, kit: str, design: Path, corners: tuple[str, ...] | None) -> list[Path]:
    """signoff.toml and limits.toml in the design folder, after the checks: the folder holds a
    sizing of this specification for this kit, and no file of those names that this did not write."""
    sizing_path = Path(design) / "sizing.json"
    try:
        record = json.loads(sizing_path.read_text())
        sized_spec, sized_kit, tpulse_s = record["spec"], record["kit"], float(record["tpulse_s"])
    except FileNotFoundError:
        raise DesignError(f"{design} holds no sizing.json: run hoglet size first") from None
    except (ValueError, KeyError, TypeError):
        raise DesignError(f"{sizing_path} is garbled") from None
    if (sized_spec, sized_kit) != (spec.name, kit):
        raise DesignError(f"{design} holds {sized_spec} sized for {sized_kit}, not {spec.name} for {kit}")
    for name in WRITES:
        path = Path(design) / name
        if path.exists() and not path.read_text(errors="replace").startswith(FIRST_LINE):
            raise DesignError(f"{path} was not written by hoglet configure; move it first")
    t = template(spec.kit(kit).limits, project_config(kit))
    generator = f"{FIRST_LINE} {spec_path} --kit {kit} --design {design}" + (
        f" --corners {','.join(corners)}" if corners else "")
    limits = toml_text(own_limits(t, spec, kit, corners),
                       f"{generator}; do not edit\n# The rows of {os.path.relpath(spec.kit(kit).limits.resolve(), ROOT)} at this pump's current, "
                       f"window and comparison frequency;\n# rows in uA and fC scale with the current "
                       f"({spec.pump_current_ua:g} uA against {t.iref_a * 1e6:g} uA).")
    config = toml_text(own_config(t, spec, kit, design, tpulse_s, corners),
                       f"{generator}; do not edit\n# Run from the project's root: signoff run "
                       f"{os.path.relpath(Path(design).resolve(), ROOT)}/signoff.toml")
    files = {Path(design) / "limits.toml": limits, Path(design) / "signoff.toml": config}
    for path, text in files.items():
        path.write_text(text)
    return list(files)
