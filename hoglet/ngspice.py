"""Running ngspice on a kit: the model header of a corner, the .spiceinit each kit needs, and one
batch run of a deck in its own folder, one thread. A run that fails, or prints an error, raises."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hoglet.kits import KitError, kit_path, pdk_root


class SimError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


# Sections of the kits' model libraries: SKY130 libs.tech/combined/sky130.lib.spice (tt, ss, ff,
# sf, fs; tt_mm and the like with mismatch); SG13G2 libs.tech/ngspice/models/cornerMOSlv.lib
# (mos_tt, mos_ss, ...; mos_tt_mismatch and the like with mismatch).
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Models:
    kit: str
    process: str
    mismatch: bool = False

    def __post_init__(self) -> None:
        kit_path(self.kit)
        if self.process not in PROCESSES:
            raise KitError(f"process corner {self.process!r} is none of {', '.join(PROCESSES)}")

    def header(self) -> str:
        """The corner's section of the kit's library, written out: ngspice took about 6 s to read a
        SKY130 `.lib` line and 0.7 s to read the same section's files by `.include`."""
        root = pdk_root()
        if self.kit == "sky130":
            section = self.process + ("_mm" if self.mismatch else "")
            return lib_section(root / "sky130A/libs.tech/combined/sky130.lib.spice", section)
        section = f"mos_{self.process}" + ("_mismatch" if self.mismatch else "")
        return lib_section(root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", section)

    def spiceinit(self) -> str:
        """The .spiceinit a deck of this kit needs beside it; always one thread."""
        root = pdk_root()
        if self.kit == "sky130":
            lines = ["set ngbehavior=hsa", "set ng_nomodcheck"]
        else:
            osdi = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
            lines = [f"osdi '{osdi}/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        return "\n".join(lines + ["set num_threads=1", ""])


_LIB = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
_ENDL = re.compile(r"^\s*\.endl\b", re.I)
_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)$", re.I)


def lib_section(path: Path, name: str) -> str:
    """The lines between `.lib NAME` and `.endl` in a model library, with relative .include and
    .lib paths made absolute, as ngspice would read `.lib PATH NAME`. A missing file or section
    raises."""
    if not path.is_file():
        raise KitError(f"no model library {path}")
    lines, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        m = _LIB.match(line)
        if not inside:
            inside = bool(m and m.group(1).lower() == name.lower())
            continue
        if _ENDL.match(line):
            return "\n".join(lines) + "\n"
        inc = _INCLUDE.match(line)
        if inc and not Path(inc.group(3)).is_absolute():
            line = f"{inc.group(1)}{path.parent / inc.group(3)}{inc.group(4)}"
        lines.append(line)
    raise KitError(f"{path} has no complete section {name}")


ERROR = re.compile(r"^(error|fatal)|could not find|no such|undefined (parameter|subcircuit)|"
                   r"simulation\(s\) aborted|cannot compute", re.I | re.M)


def run(models: Models | None, deck: str, folder: Path, name: str = "deck") -> str:
    """Write deck to folder/name.sp beside its .spiceinit, run ngspice in batch mode there and
    return what it printed. The folder is the caller's own (one folder per worker). models None
    is a deck of no kit (the benches' own tests on an ideal pump)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(models.spiceinit() if models else "set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(pdk_root()))
    done = subprocess.run([exe, "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    if done.returncode != 0:
        raise SimError(f"ngspice exited {done.returncode} on {path}: {_tail(text)}")
    bad = ERROR.search(text)
    if bad:
        raise SimError(f"ngspice reported '{bad.group(0)}' on {path}: {_tail(text)}")
    return text


def _tail(text: str, n: int = 6) -> str:
    return " | ".join(line for line in text.strip().splitlines()[-n:])


def figures(text: str) -> dict[str, float]:
    """Every `name = number` line ngspice printed."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out
