"""The typed design description: devices and matched pairs that render SPICE with each kit's
device names. The topology is kit-free; sizes come from a sizes file (first estimates until the
sizing tool writes them).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(ValueError):
    """A description or sizes file the tool refuses; the message names the key."""


DEVICE_NAMES = {
    "sky130": {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"},
    "sg13g2": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
}


def _fmt(x: float) -> str:
    return f"{x:.6g}"


@dataclass(frozen=True)
class Mos:
    name: str       # instance name without the leading X, e.g. "MP"
    kind: str       # "nmos" or "pmos"
    d: str
    g: str
    s: str
    b: str
    w_um: float     # total width over all fingers
    l_um: float
    nf: int

    def __post_init__(self) -> None:
        if self.kind not in ("nmos", "pmos"):
            raise DesignError(f"{self.name}: kind {self.kind!r} is neither nmos nor pmos")
        for key in ("w_um", "l_um"):
            v = getattr(self, key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise DesignError(f"{self.name}: {key} = {v!r} is not a positive size")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise DesignError(f"{self.name}: nf = {self.nf!r} is not a whole number of fingers")

    def spice(self, kit: str) -> str:
        try:
            model = DEVICE_NAMES[kit][self.kind]
        except KeyError:
            raise DesignError(f"kit '{kit}' has no device names in Hoglet") from None
        nodes = f"{self.d} {self.g} {self.s} {self.b}"
        if kit == "sky130":
            return f"X{self.name} {nodes} {model} W={_fmt(self.w_um)} L={_fmt(self.l_um)} nf={self.nf}"
        return f"X{self.name} {nodes} {model} w={_fmt(self.w_um)}u l={_fmt(self.l_um)}u ng={self.nf}"


@dataclass(frozen=True)
class Pair:
    """Two matched devices drawn as one common-centroid array: `a` the output device, `b` its
    bias twin. They share gate and body, and nothing else."""
    cell: str
    a: Mos
    b: Mos
    ports: tuple[str, ...]
    rows: int
    note: str

    def __post_init__(self) -> None:
        a, b = self.a, self.b
        if (a.kind, a.w_um, a.l_um, a.nf) != (b.kind, b.w_um, b.l_um, b.nf):
            raise DesignError(f"{self.cell}: {a.name} and {b.name} are not the same device")
        if a.g != b.g or a.b != b.b:
            raise DesignError(f"{self.cell}: {a.name} and {b.name} do not share gate and body")
        if a.nf % 2:
            raise DesignError(f"{self.cell}: nf = {a.nf} is odd; units are two fingers about a shared drain")
        nets = {a.d, a.g, a.s, a.b, b.d, b.s}
        if set(self.ports) != nets:
            raise DesignError(f"{self.cell}: ports {self.ports} are not the nets {sorted(nets)}")

    @property
    def units_per_device(self) -> int:
        return self.a.nf // 2

    def spice(self, kit: str, generator: str, notes: tuple[str, ...] = ()) -> str:
        lines = [f"* {self.cell}: written by {generator}; do not edit",
                 *(f"* {line}" for line in self.note.strip().splitlines()),
                 *(f"* {line}" for line in notes),
                 f".subckt {self.cell} {' '.join(self.ports)}",
                 self.a.spice(kit), self.b.spice(kit), f".ends {self.cell}", ""]
        return "\n".join(lines)


@dataclass(frozen=True)
class PairSize:
    w_um: float
    l_um: float
    nf: int
    rows: int


SIZE_KEYS = {"w_um": float, "l_um": float, "nf": int, "rows": int}


def read_sizes(path: Path, cells: tuple[str, ...]) -> dict[str, PairSize]:
    """Sizes of each pair cell from a TOML file; a missing, unknown or garbled key stops with its name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"sizes file {path} is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise DesignError(f"sizes file {path} is garbled: {e}") from None
    for key in data:
        if key not in cells:
            raise DesignError(f"{path}: unknown cell [{key}]")
    sizes = {}
    for cell in cells:
        if cell not in data:
            raise DesignError(f"{path}: cell [{cell}] is missing")
        entry = data[cell]
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: {cell} = {entry!r} is not a table of sizes")
        for key in entry:
            if key not in SIZE_KEYS:
                raise DesignError(f"{path}: unknown key {cell}.{key}")
        values = {}
        for key, kind in SIZE_KEYS.items():
            if key not in entry:
                raise DesignError(f"{path}: key {cell}.{key} is missing")
            v = entry[key]
            ok = (isinstance(v, int) and not isinstance(v, bool)) if kind is int else (
                isinstance(v, (int, float)) and not isinstance(v, bool))
            if not ok or v <= 0 or (kind is float and not math.isfinite(v)):
                raise DesignError(f"{path}: key {cell}.{key} = {v!r} is not a positive {kind.__name__}")
            values[key] = kind(v)
        sizes[cell] = PairSize(**values)
    return sizes


PSRC_NOTE = """\
MP, the up current source, and MPR, its bias twin (the source device of the PMOS replica stack).
Gates VBP; sources PS (drain of the source switch SP) and PSR (drain of the replica's always-on
switch copy); drains A and AR (the replica node held at A_on). Body VDD (n-well, n-tap ring).
Sizes are first estimates for 10 uA at L = 2 um, replaced by the sizing tool later.
Node A capacitance is the pump's central budget (design review O2, B1). At these sizes the drain
junction of MP is 22.2 fF at 0 V, tt, 27 C (ngspice .op of the kit model with the drawn AD and PD,
tests/cases/drain_junction.sp) against 22.5 fF by hand (cj AD + cjsw PD + cjswg W from the kit's
tt parameters); 15 fF of it is the gate-edge sidewall of 64 um of gate. That alone is four times
the 5.5 fF that C_A + C_B may total uncancelled: the turn-on charge must be cancelled."""

NSRC_NOTE = """\
MN, the down current source, and MNR, its bias twin (the source device of the NMOS replica stack).
Gates VBN; sources NS (drain of the source switch SN) and NSR (drain of the replica's switch copy);
drains B and BR (the replica node held at B_on). Body VSS (p-tap ring).
Sizes are first estimates for 10 uA at L = 2 um, replaced by the sizing tool later.
At these sizes the drain junction of MN (node B) is 13.9 fF at 0 V, tt, 27 C (ngspice .op,
tests/cases/drain_junction.sp) against 14.0 fF by hand; 7.6 fF of it is the gate-edge sidewall."""


def source_pairs(sizes: dict[str, PairSize]) -> dict[str, Pair]:
    """cp_psrc and cp_nsrc from their sizes."""
    p, n = sizes["cp_psrc"], sizes["cp_nsrc"]
    return {
        "cp_psrc": Pair(
            "cp_psrc",
            Mos("MP", "pmos", "A", "VBP", "PS", "VDD", p.w_um, p.l_um, p.nf),
            Mos("MPR", "pmos", "AR", "VBP", "PSR", "VDD", p.w_um, p.l_um, p.nf),
            ("VDD", "VBP", "PS", "A", "PSR", "AR"), p.rows, PSRC_NOTE),
        "cp_nsrc": Pair(
            "cp_nsrc",
            Mos("MN", "nmos", "B", "VBN", "NS", "VSS", n.w_um, n.l_um, n.nf),
            Mos("MNR", "nmos", "BR", "VBN", "NSR", "VSS", n.w_um, n.l_um, n.nf),
            ("VSS", "VBN", "NS", "B", "NSR", "BR"), n.rows, NSRC_NOTE),
    }
